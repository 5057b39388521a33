# rovlane-sar

rovlane-sar is a 7-bit, 80 MS/s SAR ADC slice on IHP SG13G2 that resolves two bits per cycle with
pre-charge-free switching. A conversion is one MSB cycle and three 2-bit cycles on two
differential cap_cmim DACs (A and B), sampled by bootstrapped top-plate switches and read by three
StrongARM comparators, the middle one interpolating between A and B. The MSB transition and the
threshold set-up are merged, only one unit ever goes to the negative reference, and elements
moving back toward zero return to common mode. The slice serves the DSP receiver of an
optical-link chip, alone on slow lanes and later as the unit of an eight-way time-interleaved
array. Its input is 2 Vppd differential at 0.6 V common mode from 100 ohm, with vref 1.0 V, vcm
0.5 V, a supply of 1.08 to 1.32 V and -40 to 85 C. doc/design.md is its reference manual.

```
 clk_s 80 MHz ─► phase_gen ─► trk, trkb ─────────┐    clk_b 480 MHz ─► phase_gen ─► clkc
 vinp ─[bootstrap p]═╤═ tap ─┬─ cmpA (A, A) ─┐ dp, dn
                     ╘═ tbp ─┼─ cmpM (A, B) ─┼─► phase_gen: outcome s0..s3 ─► 18 drivers
 vinn ─[bootstrap n]═╤═ tan ─┤   cmpB (B, B) ─┘   qa, qm, qb, sel ─► sequencer (SV, d_cosim)
                     ╘═ tbn ─┘                                 │ candidates of the next decision
   dac_array: A, B × p, n; 63 units + termination each,        │ for all four outcomes
   drawn common-centroid with a dummy ring ◄── dac_driver ×18 ◄┘        code[6:0], valid
   elements 20 and 30 of each DAC sample on the input (full-scale compensation)
```

## Results

Every figure below was made by a run of `.ci/run` (`make check`) on a clean clone of the code as
it stands, and comes from the transistor schematic with junction areas and estimated wire loads,
in ngspice with the sequencer in d_cosim. The DAC unit array is drawn and extracted, but the slice
benches do not simulate the extraction yet, and no figure comes from a model, which does not exist
yet. The limits are the specification's, the budgets the plan's.

| figure | tt | ss_cold | ss_hot | ff_hot | limit | bench |
|---|---|---|---|---|---|---|
| bad codes of the 16-level staircase at code centres | 0 | 0 | 0 | 0 | 0 | function |
| conversion periods from reset release to right codes | 1 | 1 | 1 | 1 | 2 | function |
| code-centre inputs on a neighbouring code (own full-scale line) | 4 | 10 | 0 | 6 | 0, project row: **not met** | function |
| settling bound before a firing (mV) | 0.35 | 23.7 | 33.8 | 0.23 | 1.8, project row: **not met** | function |
| full scale, positive / negative side (Vppd) | 2.000 / 1.999 | 2.028 / 2.068 | 2.011 / 2.015 | 1.989 / 1.989 | 2 within 1.5 %, project row: **not met** | function |
| SNDR, 38.75 MHz, -1 dBFS, 64 points (dB) | 43.75 | 41.93 | 41.78 | 43.73 | 40 at tt, 38 at every corner | sine |
| power: analog supplies, vref and vcm (mW) | 1.58 | 1.27 | 1.30 | 1.98 | 0.9 at tt: **not met** | sine |
| of which comparators / drivers / phase_gen and bootstraps (mW) | 0.61 / 0.57 / 0.29 | 0.44 / 0.48 / 0.23 | 0.48 / 0.47 / 0.23 | 0.79 / 0.72 / 0.37 | | sine |
| of which vref / vcm (mW) | 0.15 / -0.03 | 0.15 / -0.03 | 0.15 / -0.03 | 0.14 / -0.04 | | sine |
| comparator offsets, largest pairwise difference, 40 seeds (mV) | 7.28 | 6.14 | 7.83 | 9.33 | 7.8: **not met** | offset |
| trip-point shift from a neighbour's decision (mV) | 3.49 | 3.47 | 2.76 | 3.58 | 1.8, project row: **not met** | comparator |
| comparator energy a firing (pJ) | 0.72 | 0.50 | 0.57 | 1.08 | 0.5 (budget) | comparator |
| comparator idle input capacitance, one top plate (fF) | 120.7 | 119.7 | 119.8 | 121.7 | | comparator |

vcm's power is negative because the drivers return more charge to vcm than they draw from it; a
vcm buffer would have to sink it. The ideal-capacitor vref charge of the element table is 22.73 Cu·V
a conversion (`make rtl-test`, model/charge_count.py); the conventional sequence is not counted
yet. That CI run took 37.8 minutes on this machine's 8 cores and about 178 core-minutes (a function
run 6.7 to 7.5 minutes and a sine run 22 to 27 minutes at each corner, eight at a time).

The DAC unit array on its own (`signoff run signoff/dac_array.toml`, extracted layout): DRC and LVS
clean, a top-plate match of 0.051 % at tt (0.046 to 0.056 % at the other corners, limit 0.5 %), 149 x 177 um, and about 137 fF of wiring on each top plate and 15 to 126 fF on each bottom-plate net, several times the schematic's estimates (doc/notes/dac_array-layout.md); its missing-via fault fails LVS as it must.

A revision of the slice is in the project's history: the array extracted with four compensation
elements, a 38-device driver on a fixed 1.30 V boost rail, a cascoded comparator that meets the
kick budget, cmpM alone in the MSB cycle and a capture on the outcome line. It meets every locked
row at tt, ss_hot and ff_hot on the extracted array but gives 34.4 dB at ss_cold, so it is not the
slice yet (doc/notes/slice-revision-ss_cold.md). The rows not met, and the parts not built, are
in signoff/pending, which CI prints.

## Set-up and the two commands

The machine needs the EDA tools of an IHP SG13G2 open flow on PATH (ngspice 45 with d_cosim,
Verilator, Icarus, KLayout, Magic, Netgen, the kit under $PDK_ROOT) and **signoff**, the project's
sign-off tool. Each command below does the rest of the set-up itself (Debian and Python packages,
builds):

    make sine     # the main job: the slice converts a -1 dBFS sine near Nyquist at typical,
                  # and prints sndr_db, power_mw and the power of each supply group
    make check    # passes the tests: builds, runs the project's tests, then `signoff run` on
                  # signoff/rovlane_sar.toml and signoff/dac_array.toml, and prints signoff/pending

`make check` is what CI runs (.ci/run). The last line of each `signoff run` is its verdict, and
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failure is a row of
signoff/pending, the state of a design that is still being built.

## Layout of the repository

- `cells/` one block a file, hand-written SPICE subcircuits on sg13_lv devices and cap_cmim:
  bootstrap, dac_array (written by cells/dac_array.py), dac_driver, strongarm, phase_gen, and the
  analog top sar_analog.
- `layout/` the DAC unit array drawn with klayout.db (`make layout` writes build/layout/), its
  picture and the top-plate bench of signoff/dac_array.toml.
- `rtl/` the sequencer (sar_sequencer.sv), its element table (sar_table.sv), the d_cosim wrapper
  (sar_cosim.sv) and its bridges (sar_seq.sp); `make rtl` builds build/rtl/sar_cosim.so.
- `benches/` plain ngspice decks and their measurement scripts (function, sine, offset,
  comparator, capture, driver, track).
- `signoff/` the configurations (rovlane_sar.toml for the slice, dac_array.toml for the drawn
  array), an equal copy of the locked limits, and the pending list.
- `tests/` tests of the project's measurement scripts, element table, sequencer, cells and
  layout; `tests/cases/` inputs they use; `tests/faults/` planted faults.
- `model/` the vref charge count on ideal capacitors that chose the element table.
- `doc/design.md` the slice's reference manual, `doc/design_review.rst` the design-review findings
  with the runs that cover them, `doc/notes/` one note per design failure with its cause and fix.
