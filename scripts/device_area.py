#!/usr/bin/env python3
"""Device area of sar_analog's blocks from ngspice's expanded listing.

MOS area is the gate (W L) plus both diffusions (as + ad) as the schematic gives them; MIM area is
the cap_cmim core (w l, in um). The array is left out, because its drawn area comes from the
layout. This is device area, not layout area: wiring, wells and spacing are not in it.
"""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = (("xbp", "bootstrap"), ("xbn", "bootstrap"), ("xcmp", "strongarm"), ("xpg", "phase_gen"),
          ("xd", "dac_driver"), ("xarr", "dac_array"), ("xbst", "boost"))
MOS = re.compile(r"^\s*\d+\s*:\s*n\.xtop\.(\S+)\s.*?\bw=\s*(\S+)\s+l=\s*(\S+)\s+as=\s*(\S+)\s+"
                 r"ad=\s*(\S+)")
MULT = re.compile(r"\bmult=\s*(\S+)")
MIM = re.compile(r"^\s*\d+\s*:\s*c\.xtop\.(\S+)\s+\S+\s+\S+\s+cmim_core\s+l=\s*(\S+)\s+w=\s*(\S+)")


class ListingError(Exception):
    pass


def block_of(path):
    for prefix, name in BLOCKS:
        if path.startswith(prefix):
            return name
    raise ListingError("device %s is in no known block" % path)


def areas(listing):
    """Device area in um² per block, from the text of `listing e`."""
    total = {}
    devices = 0
    for line in listing.splitlines():
        mos = MOS.match(line)
        mim = MIM.match(line)
        if mos:
            path = mos.group(1)
            try:
                w, l, src, drn = (float(x) for x in mos.group(2, 3, 4, 5))
            except ValueError:
                raise ListingError("unreadable device line: %s" % line.strip())
            area = (w * l + src + drn) * 1e12
            mult = MULT.search(line)
            if mult:
                try:
                    area *= float(mult.group(1))
                except ValueError:
                    raise ListingError("unreadable multiplier: %s" % line.strip())
        elif mim:
            path = mim.group(1)
            try:
                l, w = (float(x) for x in mim.group(2, 3))
            except ValueError:
                raise ListingError("unreadable capacitor line: %s" % line.strip())
            area = l * w
        else:
            continue
        if area <= 0:
            raise ListingError("device %s has no area" % path)
        name = block_of(path)
        total[name] = total.get(name, 0.0) + area
        devices += 1
    if devices == 0:
        raise ListingError("the listing holds no device")
    return total


def listing_of_slice():
    cells = ["bootstrap", "dac_driver", "boost", "strongarm", "phase_gen", "dac_array", "sar_analog"]
    text = (ROOT / "cells/sar_analog.sp").read_text()
    head = re.search(r"^\.subckt sar_analog(.*?)^(?!\+)", text, re.M | re.S)
    ports = " ".join(head.group(1).replace("\n+", " ").split())
    models = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
    deck = ["device area",
            ".lib %s/cornerMOSlv.lib mos_tt" % models,
            ".lib %s/cornerCAP.lib cap_typ" % models,
            ".lib %s/cornerRES.lib res_typ" % models,
            ".param vdd=1.2 vref=1.0 vcm=0.5 rref=10 rcm=50 rsrc=50"]
    deck += [".include %s" % (ROOT / "cells" / (c + ".sp")) for c in cells]
    deck += ["XTOP %s sar_analog" % ports, ".control", "listing e", ".endc", ".end"]
    with tempfile.TemporaryDirectory() as work:
        Path(work, "area.sp").write_text("\n".join(deck) + "\n")
        init = Path(work, ".spiceinit")
        init.write_text(Path(os.environ["PDK_ROOT"],
                             "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
                        + "\nset num_threads=1\n")
        env = dict(os.environ, HOME=work, PDK="ihp-sg13g2")
        run = subprocess.run(["ngspice", "-b", "area.sp"], cwd=work, env=env,
                             capture_output=True, text=True, timeout=600)
    return run.stdout


def main():
    result = areas(listing_of_slice())
    result.pop("dac_array", None)
    for name in sorted(result):
        print("area_%s_um2 = %.0f" % (name, result[name]))
    print("area_devices_um2 = %.0f" % sum(result.values()))


if __name__ == "__main__":
    try:
        main()
    except (ListingError, KeyError, OSError, subprocess.SubprocessError) as error:
        sys.exit("device_area: %s" % error)
