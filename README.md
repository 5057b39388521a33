# rovlane-sar

A 7-bit, 80 MS/s SAR ADC slice on IHP SG13G2 that resolves two bits per cycle with
pre-charge-free switching: one MSB cycle and three 2-bit cycles, two differential cap_cmim DACs
(A and B) sampled by bootstrapped top-plate switches, three StrongARM comparators (the middle one
interpolating between A and B), and a SystemVerilog sequencer. It serves the DSP receiver of an
optical-link chip, converting alone on slow lanes and, later, as the unit of an eight-way
time-interleaved array. Input 2 Vppd differential at 0.6 V common mode from 100 ohm; vref 1.0 V,
vcm 0.5 V; supply 1.08-1.32 V, -40 to 85 C. The requirements are the project's specification; the
plan is its architecture; the names and timing shared by the blocks are in doc/design.md.

```
 clk_s 80 MHz ──► phase_gen ──► trk ─────────────┐        clk_b 480 MHz ──► phase_gen ──► clkc
 vinp ──[bootstrap p]══╤══ tap ─┬─ cmpA (A, A) ──┐ dp/dn
                       ╘══ tbp ─┼─ cmpM (A, B) ──┼──► phase_gen: outcome s0..s3 ──► 18 drivers
 vinn ──[bootstrap n]══╤══ tan ─┤   cmpB (B, B) ──┘ q, sel ──► sequencer (SV, d_cosim)
                       ╘══ tbn ─┘                                │ precomputed next states cand
   dac_array: A, B × p, n; 63 units + termination each (cap_cmim) ◄── dac_driver ×18 ◄┘ (4 per element)
   elements 20, 30 of each DAC sample on the input (full-scale compensation)          code[6:0], valid
```

## Results

Every figure names the run that made it and its source. "schematic" means the transistor
schematic with junction areas and estimated wire loads, in ngspice with the sequencer in d_cosim
(no block is drawn yet); nothing here comes from an extracted layout or from the model, which do
not exist yet. The design-review findings and the runs that cover them are in doc/design_review.rst.

| figure | tt | ss_cold | ss_hot | ff_hot | limit | run | source |
|---|---|---|---|---|---|---|---|
| function: bad codes, 16-level staircase at code centres | 0 | 0 | 0 | 0 | 0 | bench function (a) | schematic |
| startup: conversion periods after reset release | 1 | 1 | 1 | 1 | 2 | bench function (a) | schematic |
| full scale (Vppd, +/-) | 2.000 / 1.999 | 2.028 / 2.068 | 2.011 / 2.015 | 1.990 / 1.989 | 2 within 1.5% (budget) | bench function (a) | schematic |
| SNDR, 38.75 MHz, -1 dBFS, 64 points (dB) | 43.75 | 43.17 | 42.45 | 44.01 | 40 at tt, 38 every corner | bench sine (b) | schematic |
| power: vdda + vref + vcm over the sine (mW) | 1.59 | 1.27 | 1.30 | 1.98 | 0.9 at tt: **not met** | bench sine (b) | schematic |
| comparator offsets: largest pairwise difference, 40 seeds (mV) | 7.20 | 6.18 (2 seeds flagged) | 7.42 | 9.12 | 7.8: **not met** | bench offset (c) | schematic |
| comparator: 1 mV decided in (ns) | 0.44 | 0.68 | 0.68 | 0.36 | 0.8 (budget) | bench comparator (d) | schematic |
| comparator: energy a firing (pJ) | 0.89 | 0.64 | 0.70 | 1.29 | 0.4 (budget): not met | bench comparator (d) | schematic |
| driver loop: strobe to plates settled to 1/8 LSB (ns) | 1.01 | 1.95 | 1.57 | 0.80 | 0.85 (budget): not met | bench driver (d) | schematic |
| tracking time constant with the 50 ohm source (ns) | 0.37 | 0.49 | 0.50 | 0.32 | 0.6 (budget) | bench track (d) | schematic |
| vref charge per conversion, chosen table (Cu·V) | 22.73 | | | | ratio to conventional 0.6 (model, not built) | `make rtl-test` (e) | ideal capacitors |

Runs: (a) `signoff sim signoff/rovlane_sar.toml function --corner tt,ss_cold,ss_hot,ff_hot -j 4`
on the committed cells, tt repeated with the final solver settings (7.8 minutes, same codes,
full scale 2.0003 / 1.9993); (b) `signoff sim ... sine` at each corner; (c) `signoff sim ...
offset --corner tt,ss_cold,ss_hot,ff_hot --samples 40` (two ss_cold seeds ran out of the cmpM
search's reach and are flagged, doc/notes/offset-search-reach.md); (d) `make review`; (e) the
ideal-capacitor charge count of model/charge_count.py. `signoff run` in CI makes the rows'
figures anew on every landing. The budgets are the architecture's (Architecture §3, §5); the
limits are the specification's.

Rows not met, and parts of the specification not built yet, are listed in signoff/pending, which CI
prints.

## Set-up and the two commands

The machine needs the EDA tools of an IHP SG13G2 open flow on PATH (ngspice 45 with d_cosim,
Verilator, Icarus, the kit under $PDK_ROOT) and **signoff**, the project's sign-off tool. Each
command below does the rest of the set-up itself (Debian and Python packages, builds):

    make sine     # the main job: the slice converts a -1 dBFS sine near Nyquist at typical,
                  # and prints sndr_db and power_mw
    make check    # passes the tests: builds, runs the project's tests, then `signoff run`
                  # on signoff/rovlane_sar.toml, and prints signoff/pending

`make check` is what CI runs (.ci/run). Its last line is signoff's verdict: only **SIGNOFF PASS**
is signed off. SIGNOFF OPEN means every failure is a row on the pending list, which is the state
of a design still being built.

## Layout of the repository

- `cells/` one block a file, hand-written SPICE subcircuits on sg13_lv devices and cap_cmim:
  bootstrap, dac_array (written by cells/dac_array.py), dac_driver, strongarm, phase_gen, and the
  analog top sar_analog.
- `rtl/` the sequencer (sar_sequencer.sv), its element table (sar_table.sv), the d_cosim wrapper
  (sar_cosim.sv) and its bridges (sar_seq.sp); `make rtl` builds build/rtl/sar_cosim.so.
- `benches/` plain ngspice decks and their measurement scripts (function, sine, offset,
  comparator, driver, track).
- `signoff/` the configuration (rovlane_sar.toml), an equal copy of the locked limits, and the
  pending list.
- `tests/` tests of the project's own measurement code, element table, sequencer and cells;
  `tests/cases/` inputs they use; `tests/faults/` planted faults.
- `model/` the vref charge count on ideal capacitors that chose the element table.
- `doc/design.md` names, ports and timing; `doc/design_review.rst` the design-review findings and the
  runs that cover them; `doc/notes/` one note per design failure, with its cause and fix.
