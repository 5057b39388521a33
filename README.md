# rovlane-sar

rovlane-sar is a 7-bit, 80 MS/s SAR ADC slice on IHP SG13G2 that resolves two bits per cycle with
pre-charge-free switching. A conversion is one MSB cycle and three 2-bit cycles on two
differential cap_cmim DACs (A and B), sampled by bootstrapped top-plate switches and read by three
StrongARM comparators, the middle one interpolating between A and B. The MSB transition and the
threshold set-up are merged, only one unit ever goes to the negative reference, and elements
moving back toward zero return to common mode. The slice serves the DSP receiver of an
optical-link chip, alone on slow lanes and later as the unit of an eight-way time-interleaved
array. Its input is 2 Vppd differential at 0.6 V common mode from 100 ohm, with vref 1.0 V, vcm
0.5 V, a supply of 1.08 to 1.32 V and -40 to 85 C. A timed real-number SystemVerilog model,
whose parameters come from block simulations at each corner and seed, carries the records that
are too long for transistors. doc/design.md is the slice's reference manual and
doc/datasheet.rst its datasheet.

```
 clk_s 80 MHz ─► phase_gen ─► trk, trkb ─────────┐    clk_b 480 MHz ─► phase_gen ─► clkc_m, clkc_ab
 vinp ─[bootstrap p]═╤═ tap ─┬─ cmpA (A, A) ─┐ dp, dn
                     ╘═ tbp ─┼─ cmpM (A, B) ─┼─► phase_gen: outcome s0..s3 ─► 18 drivers
 vinn ─[bootstrap n]═╤═ tan ─┤   cmpB (B, B) ─┘   dec, k1, k0 ─► sequencer (SV, d_cosim)
                     ╘═ tbn ─┘                      ▲ msb, rdy       │ candidates of the next decision
   dac_array: A, B × p, n; 63 units + termination each,              │ for all four outcomes
   drawn common-centroid with a dummy ring ◄── dac_driver ×18 ◄──────┘        code[6:0], valid
   elements 20, 30, 31 and 32 of each DAC sample on the input (full-scale compensation)
   boost: vbst from vdda_drv, clocked by clk_b ─► gates of the drivers' vcm transmission gates
```

## Results

Every figure below comes from one run of `.ci/run` (`make check`) on a clean clone of commit
d17b99e. The slice benches (function, sine) run in ngspice with the sequencer in d_cosim, its
bridges carrying the routed design's delays, the candidates' from dec through their flip-flops to
the latest candidate pin included. They simulate the bootstrap, comparators, phase_gen, drivers and boost
cell from their transistor schematics with junction areas and estimated wire loads, and the
DAC unit array from its drawn layout, extracted (capacitance only). The comparator, offset and
capture benches are schematic. The model figures come from the real-number model with every
block's parameters simulated at the same corner and seed (capacitances from the extracted array,
the rest from the schematics). The logic figures come from the sequencer's RTL around the model
and from its routed design at the flow's slow and fast Liberty. The limits are the
specification's, the budgets the plan's, and the rows marked "project" are the project's own.
doc/datasheet.rst lists every row with its source.

| figure | tt | ss_cold | ss_hot | ff_hot | limit | bench |
|---|---|---|---|---|---|---|
| bad codes: 16 code centres and 11 levels within 1 mV of a threshold | 0 | 0 | 0 | 0 | 0 | function |
| conversion periods from reset release to right codes | 1 | 1 | 1 | 1 | 2 | function |
| SNDR, 38.75 MHz, -1 dBFS, 64 points (dB) | 42.84 | 42.34 | 42.35 | 43.64 | 40 at tt, 38 at every corner | sine |
| power: analog supplies, vref and vcm (mW) | 1.965 | 1.573 | 1.628 | 2.154 | 0.9 at tt: **not met** | sine |
| of which comparators / vdda_drv (drivers and boost cell) / phase_gen and bootstraps (mW) | 0.589 / 0.555 / 0.682 | 0.443 / 0.458 / 0.523 | 0.474 / 0.478 / 0.528 | 0.739 / 0.404 / 0.876 | | sine |
| of which vref / vcm (mW) | 0.168 / -0.028 | 0.169 / -0.020 | 0.170 / -0.022 | 0.166 / -0.031 | | sine |
| comparator offsets, largest pairwise difference, 40 seeds (mV) | 7.05 | 6.63 | 7.31 | 9.21 | 7.8: **not met** at ff_hot | offset |
| DNL, code density, worst of 40 seeds (LSB) | 0.49 | 0.47 | 0.44 | 0.56 | 0.8 | model |
| INL, worst of 40 seeds (LSB) | 0.48 | 0.43 | 0.40 | 0.52 | 0.5, stretch: not met at ff_hot | model |
| vref charge, pre-charge-free over conventional | 0.482 | 0.474 | 0.474 | 0.490 | 0.6 | model |
| SNDR on the sine bench's conditions, 64 / 4096 points (dB) | 42.52 / 42.47 | 40.58 / 42.32 | 41.38 / 42.55 | 42.29 / 42.89 | within 1.5 dB of the transistors at tt | model |
| settling bound before a firing (mV) | 0.34 | 0.98 | 0.50 | 0.19 | 1.8, project | function |
| trip-point shift from a neighbour's decision (mV) | 1.13 | 1.19 | 0.69 | 0.82 | 1.8, project | comparator |
| after a 1 mV MSB decision, an S2 driver follows its next candidate before the next window closes, routed paths (ps) | 495 | 705 | 701 | 347 | 0, project | capture |
| the same after a decision as late as still lets the next firing come (ps) | 503 | 515 | 626 | 342 | 0, project | capture |
| candidates held until the write window has closed, routed paths (ps) | 159 | 330 | 322 | 98 | 0, project | capture |
| code-centre inputs on a neighbouring code (own full-scale line) | 0 | 3 | 4 | 3 | 0, project: **not met** | function |
| full scale, positive / negative side (Vppd) | 2.010 / 1.990 | 2.032 / 2.018 | 2.032 / 2.018 | 1.989 / 1.967 | 2 within 1.5 %, project: **not met** | function |
| boost rail, highest / lowest (V) | 1.296 / 1.248 | 1.294 / 1.223 | 1.285 / 1.219 | 1.302 / 1.256 | 1.32 / 1.15, project | boost |
| boost rail start-up after the supply ramp (ns) | 4.4 | 23.7 | 24.1 | 0 | 25, project | boost |
| boost rail dip on a move or return to MID (mV) | 36.5 | 35.3 | 35.8 | 38.2 | 50, project | boost |
| largest gate voltage of the boost's switches (V) | 1.3163 | 1.3176 | 1.3095 | 1.32005 | 1.32, project: **not met** at ff_hot | boost |

The sequencer, from its own benches (no corners):

| figure | value | limit | bench |
|---|---|---|---|
| mismatching codes and strobes of the RTL around the model | 0 | 0 | logic |
| outputs unknown after reset, routed netlist in Icarus | 0 | 0 | logic |
| route DRC markers and antenna violations | 0 | 0 | flow |
| worst setup slack, slow and fast Liberty, 5 % derate (ns) | -0.029 | 0: **not met** | flow |
| worst hold slack, slow and fast Liberty, 5 % derate (ns) | 0.099 | 0 | flow |
| power of the routed design at 80 MS/s, typical (uW) | 3110 | reported | flow |

The sine run at ff_hot ran through in this run; earlier runs of other phase_gen versions stopped
there on a time step too small, whose cause was not found (doc/notes/phase_gen-late-candidates-window.md
says what changed). vcm's power is
negative because the drivers return more charge to vcm than they draw from it; a vcm buffer would
have to sink it. The model's SNDR at tt is 0.32 dB below the transistors' (goal
1.5 dB). The model's vref charge under the sine's conditions is 0.152 mW
at tt against the transistors' 0.168 mW (doc/notes/model-reference-charge.md). The setup miss is on
k1 and k0 into the sequencer's candidate flip-flops after a 700 mV decision: they lead dec by
0.41 ns at the slow corners and the routed path with the 5 % derate needs 0.029 ns more (0.010 ns
at the fast Liberty); making dec later moved the miss to the candidate pins
(doc/notes/flow-candidate-setup.md). A candidate that reaches the drivers after the next outcome
line has risen is still taken: phase_gen closes that line's write window only after the next
capture, which waits for the sequencer's rdy, so the move comes later but right, and DC levels
0.05 mV from the MSB threshold and within 1 mV of a threshold convert right at every corner
(doc/notes/phase_gen-late-candidates-window.md).

The DAC unit array on its own (`signoff run signoff/dac_array.toml`) was not reached in that run,
which stopped after the slice's verdict (below); in the CI run of 324a7e5, with the same array: SIGNOFF
PASS, DRC and LVS clean, a top-plate match of 0.052 % at tt (0.048 to 0.058 % at the other corners,
limit 0.5 %), 149 x 177 um (26,373 um²), about 137 fF of wiring on each top plate and 15 to 126 fF
on each bottom-plate net (doc/notes/dac_array-layout.md). The three planted faults of the slice
are caught in the run of d17b99e (faults: 3 of 3): the bootstrap fault fails the typical function
row, the driver fault (vcm switches on vss) fails charge_ratio, and the element-table swap fails
the logic bench; the missing via fails the array's LVS (run of 324a7e5).

That CI run took 87 minutes on this machine's 8 cores and about 495 core-minutes (user and system
time; its last 27 minutes beside another CI run), against an aim of 180, and ended SIGNOFF FAIL for
the slice for one reason only: signoff/pending still listed the SNDR at ff_hot, which that run
measured (43.64 dB), and a pending row under which nothing fails is an error. Every other failure
was on signoff/pending. The row is gone in 259b9cc, whose CI run was started and had not ended
when this was written (doc/notes/slice-simulation-time.md, signoff/pending run_budgets).

The blocks' shortest benches (comparator, offset with 10 seeds, capture, driver, track) ran once
outside CI at five crossings of supply, temperature and passives (`make crossings`, schematic, on
the blocks before the flow's delays and before phase_gen waited for rdy, so not on the present
phase_gen): 24 of 25 met, and the offset reached 7.96 mV in one seed of ten with fast devices at
85 C and 1.08 V (doc/notes/crossings.md). The rows not met, and the parts
not built, are in signoff/pending, which CI prints.

## Set-up and the two commands

The machine needs the EDA tools of an IHP SG13G2 open flow on PATH (ngspice 45 with d_cosim,
Verilator, Icarus, Yosys, OpenROAD with the stock flow under $FLOW_HOME, KLayout, Magic, Netgen,
the kit under $PDK_ROOT) and **signoff**, the project's
sign-off tool. Each command below does the rest of the set-up itself (Debian and Python packages,
builds):

    make sine     # the main job: the slice converts a -1 dBFS sine near Nyquist at typical,
                  # and prints sndr_db, power_mw and the power of each supply group
    make check    # passes the tests: builds, runs the project's tests, takes the sequencer
                  # through the flow, then `signoff run` on signoff/rovlane_sar.toml and
                  # signoff/dac_array.toml, and prints signoff/pending

`make check` is what CI runs (.ci/run). The last line of each `signoff run` is its verdict, and
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failure is a row of
signoff/pending, the state of a design that is still being built.

## Layout of the repository

- `cells/` one block a file, hand-written SPICE subcircuits on sg13_lv devices, cap_cmim and rhigh:
  bootstrap, dac_array (written by cells/dac_array.py), dac_driver, boost (the drivers' gate rail),
  strongarm, phase_gen, and the analog top sar_analog.
- `layout/` the DAC unit array drawn with klayout.db (`make layout` writes build/layout/), its
  picture and the top-plate bench of signoff/dac_array.toml.
- `rtl/` the sequencer (sar_sequencer.sv), its element table (sar_table.sv), the d_cosim wrapper
  (sar_cosim.sv) and its bridges (sar_seq.sp); `make rtl` builds build/rtl/sar_cosim.so.
- `benches/` plain ngspice decks and their measurement scripts (function, sine, offset,
  comparator, capture, driver, boost, track), and crossings.toml, the typical corners with the MIM at
  either end that `make crossings` adds (scripts/crossings.sh runs each block's shortest bench at
  the crossings, outside CI).
- `signoff/` the configurations (rovlane_sar.toml for the slice, dac_array.toml for the drawn
  array), an equal copy of the locked limits, and the pending list.
- `tests/` tests of the project's measurement scripts, element table, sequencer, model, cells and
  layout; `tests/logic/` the logic bench of the sequencer around the model; `tests/rtl/` the
  sequencer's own tests and the reset test of its routed netlist; `tests/cases/` inputs they use;
  `tests/faults/` planted faults.
- `model/` the real-number model (sar_model.sv) and its bench top (tb_model.sv); params.py
  simulates the blocks at the corner and seed (decks in model/decks/, keys in params.md) and
  measure.py gives DNL, INL, SNDR and the charge ratio; bench.sh is the model bench; and
  charge_count.py, the vref charge count on ideal capacitors that chose the element table.
- `flow/` the sequencer through the kit's stock OpenROAD flow (run.sh, config.mk, the SDC, the
  timing script), its figures (figures.py) and the generator of the bridges' delays
  (bridge_delays.py).
- `doc/design.md` the slice's reference manual, `doc/datasheet.rst` the datasheet (its tables
  written by doc/datasheet_figures.py from a sign-off run, its plots by doc/plots.py), `doc/design_review.rst` the design-review findings
  with the runs that cover them, `doc/notes/` one note per design failure with its cause and fix.
