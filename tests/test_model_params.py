import math
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import params  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2


def write_table(columns, folder=None, name="table.dat"):
    """An ngspice wrdata table (wr_singlescale, wr_vecnames) from {name: values}, time first."""
    path = Path(folder or tempfile.mkdtemp()) / name
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.12e}" for value in row) + "\n"
                                                        for row in rows))
    return path


def edge(time_axis, at, low, high, width=20e-12):
    """A linear edge from low to high centred on at."""
    share = numpy.clip((time_axis - at) / width + 0.5, 0, 1)
    return low + (high - low) * share


class Tables(unittest.TestCase):
    def test_reads_and_interpolates(self):
        time_axis = numpy.linspace(0, 1e-9, 11)
        path = write_table({"time": time_axis, "v(a)": 2 * time_axis / 1e-9})
        columns = params.read_table(path, ["v(a)"])
        self.assertAlmostEqual(params.value_at(columns, "v(a)", 0.25e-9), 0.5, places=9)
        self.assertAlmostEqual(params.crossing(columns, "v(a)", 1.5, 0, 1e-9, True), 0.75e-9, places=18)
        with self.assertRaises(params.ParamsError):
            params.crossing(columns, "v(a)", 1.5, 0, 1e-9, False)
        with self.assertRaises(params.ParamsError):
            params.value_at(columns, "v(a)", 2e-9)

    def test_bad_tables_fail(self):
        folder = Path(tempfile.mkdtemp())
        (folder / "back.dat").write_text("time v(a)\n0 1\n2e-9 1\n1e-9 1\n")
        (folder / "short.dat").write_text("time v(a)\n0 1\n")
        for path, needed in ((CASES / "no_such_file.dat", ["v(a)"]), (CASES / "model_table_garbled.dat", ["v(a)"]),
                             (CASES / "model_table_garbled.dat", ["v(b)"]), (folder / "back.dat", ["v(a)"]),
                             (folder / "short.dat", ["v(a)"])):
            with self.assertRaises(params.ParamsError, msg=str(path)):
                params.read_table(path, needed)


def array_table(capacitance, skew=None):
    """The q nodes of the array deck for a capacitance matrix, each port stepped in its slot."""
    ports = params.ARRAY_PORTS
    time_axis = numpy.unique(numpy.concatenate([numpy.linspace(*params.slot(k), 9) for k in range(len(ports))]))
    columns = {"time": time_axis}
    for j, port in enumerate(ports):
        charge = numpy.zeros_like(time_axis)
        for k in range(len(ports)):
            start, stop = params.slot(k)
            step = numpy.clip((time_axis - start) / (0.3 * (stop - start)), 0, 1)
            value = capacitance[j][k] * params.ARRAY_STEP * (-1 if j == k else 1)
            if skew and (j, k) == skew[0]:
                value += skew[1] * params.ARRAY_STEP
            charge = charge + value * step
        columns[f"v(q_{port})"] = charge / 1e-12
    return columns


def known_array():
    """Elements, terminations, bottom-plate and top-plate capacitances, and their matrix."""
    ports = params.ARRAY_PORTS
    index = {port: number for number, port in enumerate(ports)}
    size = len(ports)
    matrix = [[0.0] * size for _ in range(size)]
    expected = {}
    for number, top in enumerate(params.TOPS):
        row = index[f"t{top}"]
        for offset, element in enumerate(params.ELEMENTS):
            column = index[f"b{top}{element}"]
            element_c = (600 + 10 * number + offset) * 1e-15
            bottom_c = (100 + offset) * 1e-15
            matrix[row][column] = matrix[column][row] = element_c
            matrix[column][column] = element_c + bottom_c
            expected[f"c_{top}_{element}"] = element_c
            expected[f"cb_{top}_{element}"] = bottom_c
        term = (48 + number) * 1e-15
        matrix[row][index["vcm"]] = matrix[index["vcm"]][row] = term
        expected[f"c_{top}_t"] = term
        expected[f"ctop_{top}"] = (220 + number) * 1e-15
        matrix[row][row] = sum(matrix[row][index[f"b{top}{element}"]] for element in params.ELEMENTS) \
            + term + expected[f"ctop_{top}"]
    matrix[index["vcm"]][index["vcm"]] = sum(expected[f"c_{top}_t"] for top in params.TOPS) + 10e-15
    return matrix, expected


class Array(unittest.TestCase):
    def test_known_capacitances(self):
        matrix, expected = known_array()
        found = params.array_parameters(array_table(matrix))
        self.assertEqual(set(found), set(expected))
        for name, value in expected.items():
            self.assertAlmostEqual(found[name] / value, 1.0, places=6, msg=name)

    def test_unsettled_pair_fails(self):
        matrix, _ = known_array()
        index = {port: number for number, port in enumerate(params.ARRAY_PORTS)}
        with self.assertRaises(params.ParamsError):
            params.array_parameters(array_table(matrix, skew=((index["tap"], index["bap10"]), 1e-15)))


# driver deck: three elements through six moves, each with its own delay, time constant and charge
STATE_LEVELS = {"mid": (0.5, 0.5), "up": (1.0, 0.0), "down": (0.0, 1.0)}


def driver_table(delays, constants, charges, stuck=None):
    time_axis = numpy.arange(0, params.FIRST_MOVE + 6 * params.MOVE, 2e-12)
    columns = {"time": time_axis, "v(vdda_drv)": numpy.full_like(time_axis, VDD),
               "v(s3)": numpy.zeros_like(time_axis)}
    for move in range(6):
        nominal = params.FIRST_MOVE + move * params.MOVE
        columns["v(s3)"] += edge(time_axis, nominal, 0, VDD) - edge(time_axis, nominal + 0.7e-9, 0, VDD)
    for name, (positive, negative, charge) in params.DRIVEN.items():
        plates = {positive: numpy.full_like(time_axis, 0.5), negative: numpy.full_like(time_axis, 0.5)}
        drawn = numpy.zeros_like(time_axis)
        for move in range(6):
            nominal = params.FIRST_MOVE + move * params.MOVE
            half = nominal + delays[name][move]
            tau = constants[name][move]
            target = STATE_LEVELS[params.MOVE_STATES[move + 1]]
            ramp = numpy.clip((time_axis - (half - 40e-12)) / 80e-12, 0, 0.5)
            share = numpy.where(time_axis < half, ramp, 1 - 0.5 * numpy.exp(-(time_axis - half) / tau))
            share = numpy.where(time_axis < nominal, 0.0, share)
            if stuck == (name, move):
                share = numpy.zeros_like(share)
            for plate, level in zip((positive, negative), target):
                start = plates[plate][numpy.searchsorted(time_axis, nominal) - 1]
                moving = time_axis >= nominal
                plates[plate][moving] = start + (level - start) * share[moving]
            drawn += charges[name][move] * numpy.clip((time_axis - nominal) / 0.5e-9, 0, 1)
        columns[positive], columns[negative] = plates[positive], plates[negative]
        columns[charge] = -drawn / 1e-12
    return columns


class Driver(unittest.TestCase):
    delays = {"s1": [300e-12, 250e-12, 260e-12, 240e-12, 230e-12, 220e-12],
              "s2": [200e-12, 210e-12, 220e-12, 230e-12, 240e-12, 310e-12],
              "s3": [250e-12] * 6}
    constants = {"s1": [60e-12, 50e-12, 52e-12, 51e-12, 50e-12, 49e-12],
                 "s2": [40e-12, 41e-12, 42e-12, 43e-12, 44e-12, 70e-12],
                 "s3": [90e-12] * 6}
    charges = {"s1": [470e-15, 840e-15, -24e-15, 475e-15, 836e-15, -24.5e-15],
               "s2": [144e-15, 255e-15, -8e-15, 146e-15, 251e-15, -8.5e-15],
               "s3": [37e-15, 68e-15, -1.5e-15, 38e-15, 65e-15, -1.6e-15]}

    def test_known_moves(self):
        found = params.driver_parameters(driver_table(self.delays, self.constants, self.charges))
        self.assertAlmostEqual(found["tdel_s1"], 300e-12, delta=0.5e-12)  # largest in the first move
        self.assertAlmostEqual(found["tdel_s2"], 310e-12, delta=0.5e-12)  # largest in the last move
        self.assertAlmostEqual(found["tau_s1"], 60e-12, delta=0.5e-12)
        self.assertAlmostEqual(found["tau_s2"], 70e-12, delta=0.5e-12)
        self.assertAlmostEqual(found["tau_s3"], 90e-12, delta=0.5e-12)
        self.assertAlmostEqual(found["qref_s1_mid_up"], 470e-15, delta=1e-18)
        self.assertAlmostEqual(found["qref_s1_up_down"], 840e-15, delta=1e-18)
        self.assertAlmostEqual(found["qref_s1_up_mid"], -24.5e-15, delta=1e-18)
        self.assertAlmostEqual(found["qref_s3_down_up"], 65e-15, delta=1e-18)
        self.assertAlmostEqual(found["lvl_s2_up_p"], 1.0, delta=1e-4)
        self.assertAlmostEqual(found["lvl_s2_up_n"], 0.0, delta=1e-4)
        self.assertAlmostEqual(found["lvl_s3_down_n"], 1.0, delta=1e-4)
        self.assertAlmostEqual(found["lvl_s1_mid_p"], 0.5, delta=1e-4)

    def test_stuck_or_slow_element_fails(self):
        with self.assertRaises(params.ParamsError):
            params.driver_parameters(driver_table(self.delays, self.constants, self.charges, stuck=("s2", 3)))
        slow = dict(self.constants, s3=[90e-12, 90e-12, 500e-12, 90e-12, 90e-12, 90e-12])
        with self.assertRaises(params.ParamsError):
            params.driver_parameters(driver_table(self.delays, slow, self.charges))


def phase_gen_table(fall, decode, rise, ron=(42.0, 42.0), lead=70e-12):
    time_axis = numpy.arange(0, 12e-9, 2e-12)
    sample, strobe, slot_edge = 0.3e-9, 1.76e-9, 0.3e-9 + 4 * params.BIT
    track = slot_edge + rise
    current = numpy.where(time_axis < track + 2.0e-9, 0.01 / ron[0], 0.01 / ron[1])
    return {"time": time_axis, "v(vdda_clk)": numpy.full_like(time_axis, VDD),
            "v(clk_s)": edge(time_axis, sample, 0, VDD) - edge(time_axis, sample + 6.25e-9, 0, VDD),
            "v(trk)": VDD - edge(time_axis, sample + fall, 0, VDD) + edge(time_axis, track, 0, VDD),
            "v(dpa)": edge(time_axis, strobe, 0, VDD) - edge(time_axis, 2.5e-9, 0, VDD),
            "v(s3)": edge(time_axis, strobe + decode, 0, VDD) - edge(time_axis, 2.6e-9, 0, VDD),
            "v(sb3)": VDD - edge(time_axis, strobe + decode - lead, 0, VDD) + edge(time_axis, 2.6e-9, 0, VDD),
            "v(seq)": VDD - edge(time_axis, 2.4e-9, 0, VDD) + edge(time_axis, slot_edge, 0, VDD),
            "v(vinp)": numpy.full_like(time_axis, 0.6), "v(topa)": numpy.full_like(time_axis, 0.61),
            "i(vta)": numpy.where(time_axis > track + 0.5e-9, -current, 0.0)}


class PhaseGen(unittest.TestCase):
    def test_known_delays(self):
        found = params.phase_gen_parameters(phase_gen_table(45e-12, 128e-12, 620e-12))
        self.assertAlmostEqual(found["decode"], 128e-12, delta=0.1e-12)
        self.assertAlmostEqual(found["lead"], 70e-12, delta=0.1e-12)
        late = params.phase_gen_parameters(phase_gen_table(45e-12, 128e-12, 620e-12, lead=-30e-12))
        self.assertAlmostEqual(late["lead"], -30e-12, delta=0.1e-12)
        self.assertAlmostEqual(found["t_trk"], 12.5e-9 + 45e-12 - 4 * params.BIT - 620e-12, delta=0.1e-12)
        self.assertAlmostEqual(found["ron_trk"], 42.0, places=6)

    def test_later_fall_lengthens_and_later_rise_shortens_tracking(self):
        base = params.phase_gen_parameters(phase_gen_table(45e-12, 128e-12, 620e-12))["t_trk"]
        later_fall = params.phase_gen_parameters(phase_gen_table(145e-12, 128e-12, 620e-12))["t_trk"]
        later_rise = params.phase_gen_parameters(phase_gen_table(45e-12, 128e-12, 720e-12))["t_trk"]
        self.assertAlmostEqual(later_fall - base, 100e-12, delta=0.1e-12)
        self.assertAlmostEqual(later_rise - base, -100e-12, delta=0.1e-12)

    def test_resistance_still_moving_fails(self):
        with self.assertRaises(params.ParamsError):
            params.phase_gen_parameters(phase_gen_table(45e-12, 128e-12, 620e-12, ron=(60.0, 42.0)))


class Regeneration(unittest.TestCase):
    @staticmethod
    def points(first, tau, levels):
        return [(level, 1 if level > 0 else -1, first - tau * math.log(abs(level))) for level in levels]

    def test_known_fit(self):
        levels = [-7.1, 0.57, 2.9, -1.17, 0.66, 6.2, 2.8, -1.04, 15.6, -14.2, 0.2, 60.0]
        first, tau = params.fit_regeneration(self.points(410e-12, 25e-12, levels), "a")
        self.assertAlmostEqual(first, 410e-12, delta=1e-16)
        self.assertAlmostEqual(tau, 25e-12, delta=1e-16)

    def test_wrong_sign_or_too_few_fail(self):
        points = self.points(410e-12, 25e-12, [-7.1, 0.57, 2.9, -1.17, 0.66, 6.2])
        points[2] = (2.9, -1, points[2][2])
        with self.assertRaises(params.ParamsError):
            params.fit_regeneration(points, "a")
        with self.assertRaises(params.ParamsError):
            params.fit_regeneration(self.points(410e-12, 25e-12, [1.0, 1.2, -1.1, 1.5, 0.3, 90.0]), "m")

    def test_slowest_comparator_in_either_order(self):
        for fits in ({"a": (400e-12, 24e-12), "b": (410e-12, 26e-12), "m": (440e-12, 25e-12)},
                     {"a": (440e-12, 26e-12), "b": (410e-12, 25e-12), "m": (400e-12, 24e-12)}):
            first, tau = params.comparator_timing(fits, 130e-12)
            self.assertAlmostEqual(first, 570e-12, delta=1e-18)
            self.assertAlmostEqual(tau, 26e-12, delta=1e-18)


def search_table(levels, decisions, which="a"):
    """gate_a, gate_b and held decisions at each firing of a search deck (mV levels)."""
    firings = len(levels)
    time_axis = numpy.linspace(0, params.T0 + firings * params.TPER + 2e-9, 20 * firings + 41)
    gate_values = numpy.zeros_like(time_axis)
    held = numpy.zeros_like(time_axis)
    for firing, (level, decision) in enumerate(zip(levels, decisions)):
        fire = params.T0 + firing * params.TPER
        gate_values[time_axis >= fire - 1.0e-9] = level / 1000
        held[time_axis >= fire + 0.5e-9] = VDD if decision else 0.0
    other = "b" if which == "a" else "a"
    return {"time": time_axis, "v(vdda)": numpy.full_like(time_axis, VDD), f"gate_{which}": gate_values,
            f"gate_{other}": numpy.zeros_like(time_axis), f"v(q{which})": held,
            f"v(q{other})": numpy.zeros_like(time_axis)}


class Searches(unittest.TestCase):
    def test_last_firing_moved_by_its_step_against_its_decision(self):
        columns = search_table([0.0, 6.4, 3.2, 1.6, 2.4, 2.0, 1.8], [False, True, False, False, True, True, False])
        found = params.search_result(columns, 0, 6, "a", "v(qa)", params.OFFSET_LAST_STEP)
        self.assertAlmostEqual(found, 1.8 + 0.1 * params.ATT, places=9)
        columns = search_table([0.0, 6.4, 3.2, 1.6, 2.4, 2.0, 1.8], [False, True, False, False, True, True, True])
        found = params.search_result(columns, 0, 6, "a", "v(qa)", params.OFFSET_LAST_STEP)
        self.assertAlmostEqual(found, 1.8 - 0.1 * params.ATT, places=9)

    def test_search_at_the_edge_fails(self):
        columns = search_table([0.0, 6.4, 9.6, 11.2, 12.0, 12.4, 12.6], [False] * 7)
        with self.assertRaises(params.ParamsError):
            params.search_result(columns, 0, 6, "a", "v(qa)", params.OFFSET_LAST_STEP)

    def test_kick_is_the_shift_from_the_offset(self):
        up = search_table([0.65, 2.25, 1.45, 1.05, 0, 0, 0, 0], [False, True, True, False] + [False] * 4, "a")
        down = search_table([0, 0, 0, 0, 0.14, -1.46, -0.66, -1.06], [False] * 4 + [False, True, False, True], "b")
        columns = dict(up, gate_b=down["gate_b"], **{"v(qb)": down["v(qb)"]})
        found = params.kick_parameters(columns, {"a": 0.65, "b": 0.14})
        self.assertAlmostEqual(found["up"], 1.05 + 0.2 * params.ATT - 0.65, places=9)
        self.assertAlmostEqual(found["down"], -1.06 - 0.2 * params.ATT - 0.14, places=9)

    def test_trip_point_follows_the_spacing(self):
        found = {name: float(number) for number, name in enumerate(params.SEARCHES)}
        self.assertEqual(params.firing_trip(found, "a", 30), found["a"])
        self.assertIsNone(params.firing_trip(found, "m", 3))
        self.assertEqual(params.firing_trip(found, "m", 16), found["m_p2"])
        self.assertEqual(params.firing_trip(found, "m", 34), found["m_m32"])


class ParameterFile(unittest.TestCase):
    def documented_names(self):
        """Every key that model/params.md's table names, its patterns expanded."""
        text = (ROOT / "model" / "params.md").read_text()
        table = text.split("## Keys", 1)[1].split("\n\n", 2)[1]
        states = ("mid", "up", "down")
        names = set()
        for row in table.splitlines()[2:]:
            for pattern in re.findall(r"`([^`]+)`", row.split("|")[1]):
                expanded = [pattern]
                for placeholder, choices in (("<d>", "ab"), ("<s>", "pn"), ("<e>", params.ELEMENTS),
                                             ("<c>", params.CLASSES), ("<state>", states)):
                    expanded = [name.replace(placeholder, choice, 1) for name in expanded for choice in choices
                                ] if any(placeholder in name for name in expanded) else expanded
                if "<from>_<to>" in pattern:
                    expanded = [name.replace("<from>_<to>", f"{a}_{b}") for name in expanded
                                for a in states for b in states if a != b]
                names.update(expanded)
        return names

    def test_list_in_step_with_the_document(self):
        self.assertEqual(set(params.parameter_names()), self.documented_names())
        self.assertEqual(len(params.parameter_names()), len(set(params.parameter_names())))

    def test_write_and_read_back(self):
        names = params.parameter_names()
        values = {name: (number + 1) * 1e-15 for number, name in enumerate(names)}
        path = Path(tempfile.mkdtemp()) / "params.txt"
        params.write_parameters(path, values, ["a comment"])
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
        self.assertEqual([line.split()[0] for line in lines], names)
        for line in lines:
            self.assertAlmostEqual(float(line.split()[1]) / values[line.split()[0]], 1.0, places=8)

    def test_missing_unknown_or_not_finite_fails(self):
        names = params.parameter_names()
        values = {name: 1.0 for name in names}
        folder = Path(tempfile.mkdtemp())
        for bad in ({key: value for key, value in values.items() if key != "kick_up"}, dict(values, kick_sideways=1.0),
                    dict(values, tau_s2=math.nan)):
            with self.assertRaises(params.ParamsError):
                params.write_parameters(folder / "params.txt", bad, [])
        self.assertFalse((folder / "params.txt").exists())

    def test_bench_values(self):
        environment = {f"SIGNOFF_{key.upper()}": "1.5" for key in params.BENCH_KEYS}
        self.assertEqual(params.bench_values(environment)["rcm"], 1.5)
        self.assertEqual(params.bench_values(environment)["vin_cm"], 0.6)
        without = {key: value for key, value in environment.items() if key != "SIGNOFF_RREF"}
        for broken in (without, dict(environment, SIGNOFF_VDD="x")):
            with self.assertRaises(params.ParamsError):
                params.bench_values(broken)


class Decks(unittest.TestCase):
    def test_comparator_decks_are_the_offset_bench(self):
        bench = (ROOT / "benches" / "offset.sp").read_text().splitlines()
        circuit = bench[next(i for i, line in enumerate(bench) if line.startswith(".param tper")):
                        next(i for i, line in enumerate(bench) if line.startswith("* read-out"))]
        deck = (ROOT / "model" / "decks" / "comparator.sp").read_text().splitlines()
        start = deck.index(circuit[0])
        self.assertEqual(deck[start:start + len(circuit)], circuit)
        devices = bench[bench.index(next(line for line in bench if line.startswith("Vdd vdda"))):
                        next(i for i, line in enumerate(bench) if line.startswith("* search (bench only)"))]
        kick = (ROOT / "model" / "decks" / "kick.sp").read_text().splitlines()
        start = kick.index(devices[0])
        self.assertEqual(kick[start:start + len(devices)], devices)

    def test_deck_timing_matches_the_script(self):
        scale = {"p": 1e-12, "n": 1e-9, "m": 1e-3, "": 1.0}

        def parameters(name):
            found = {}
            for line in (ROOT / "model" / "decks" / name).read_text().splitlines():
                if line.startswith(".param"):
                    for key, number, suffix in re.findall(r"(\w+)=([0-9.]+)([pnm]?)\b", line):
                        found[key] = float(number) * scale[suffix]
            return found

        pairs = [(parameters("array.sp"), {"tslot": params.TOP_SLOT, "bslot": params.BOTTOM_SLOT,
                                          "step": params.ARRAY_STEP}),
                 (parameters("driver.sp"), {"tfirst": params.FIRST_MOVE, "tmove": params.MOVE}),
                 (parameters("phase_gen.sp"), {"tbit": params.BIT})]
        pairs += [(parameters(deck), {"t0": params.T0, "tper": params.TPER, "att": params.ATT})
                  for deck in ("comparator.sp", "kick.sp")]
        for found, expected in pairs:
            for key, value in expected.items():
                self.assertAlmostEqual(found[key] / value, 1.0, places=5, msg=key)

    def test_render(self):
        self.assertEqual(params.render(".include $SIGNOFF_HEADER\nR1 a b 1 $ size\n", {"SIGNOFF_HEADER": "/h"}),
                         ".include /h\nR1 a b 1 $ size\n")
        with self.assertRaises(params.ParamsError):
            params.render(".param a=$VOS_A\n", {"SIGNOFF_HEADER": "/h"})

    def test_sequencer_models(self):
        cards = params.sequencer_models((ROOT / "rtl" / "sar_seq.sp").read_text()).splitlines()
        self.assertEqual([line.split()[1] for line in cards if line.startswith(".model")],
                         ["seq_in", "seq_ff", "seq_out_ff"])
        self.assertTrue(any("rise_delay" in line for line in cards))
        with self.assertRaises(params.ParamsError):
            params.sequencer_models(".model seq_in adc_bridge(in_low=0.6)\n")

    def test_every_deck_token_is_supplied(self):
        tokens = {"SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SEQUENCER_MODELS", "VOS_A", "VOS_B", "SB_LEAD"}
        for deck in (ROOT / "model" / "decks").glob("*.sp"):
            self.assertLessEqual(set(re.findall(r"\$([A-Z][A-Z0-9_]*)", deck.read_text())), tokens, deck)


class Runs(unittest.TestCase):
    def fake_ngspice(self, body):
        folder = Path(tempfile.mkdtemp())
        script = folder / "ngspice"
        script.write_text("#!/bin/sh\n" + body)
        script.chmod(0o755)
        return folder

    def run_with(self, body):
        tools = self.fake_ngspice(body)
        work = Path(tempfile.mkdtemp())
        saved = os.environ["PATH"]
        os.environ["PATH"] = f"{tools}:{saved}"
        try:
            return params.run_deck("array", work, {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}, "array.dat")
        finally:
            os.environ["PATH"] = saved

    def test_failed_or_complaining_runs_fail(self):
        for body in ("exit 1\n", "echo 'Error: no such vector v(x)'\nexit 0\n",
                     "echo 'doAnalyses: TRAN:  Timestep too small'\nexit 0\n"):
            with self.assertRaises(params.ParamsError, msg=body):
                self.run_with(body)

    def test_clean_run_returns_its_table(self):
        table, elapsed = self.run_with("echo 'time v(a)' > array.dat\necho ok\n")
        self.assertTrue(table.exists())
        self.assertGreaterEqual(elapsed, 0)

    def test_script_without_its_corner_fails(self):
        folder = Path(tempfile.mkdtemp())
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        environment["SIGNOFF_DIR"] = str(folder)
        done = subprocess.run([sys.executable, str(ROOT / "model" / "params.py")], env=environment,
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertFalse((folder / "params.txt").exists())


if __name__ == "__main__":
    unittest.main()


class ComplaintTest(unittest.TestCase):
    LOG = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
           "Note: Starting source stepping\n")

    def test_source_stepping_rescues_gmin(self):
        self.assertEqual(params.complaints_of(self.LOG + "Note: Source stepping completed\n"), [])

    def test_failed_source_stepping_voids(self):
        found = params.complaints_of(self.LOG + "Warning: source stepping failed\n")
        self.assertEqual(len(found), 3)

    def test_timestep_too_small_voids_even_after_stepping(self):
        found = params.complaints_of(self.LOG + "Note: Source stepping completed\n"
                                     "Error: timestep too small; time = 1e-9\n")
        self.assertEqual(found, ["Error: timestep too small; time = 1e-9"])
