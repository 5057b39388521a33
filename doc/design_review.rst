# rovlane-sar: review table

Each finding of the design review of the plan (R1-R9), and each case of its second review (C1-C3),
with the run or test that covers it in this project, its result, and the run that made the
result. "schematic" = transistor schematic with junction areas and estimated wire loads; no block
is drawn and no model exists yet. `make review` runs the block benches (track, driver, comparator)
through `signoff sim` at every corner into build/review/; the figures below marked "make review"
are from that run on the cells as committed. The whole-slice figures are from `signoff run` (CI).

| id | finding | covered by | result | run |
|---|---|---|---|---|
| R1 | DAC moved with the sign | element table moves thresholds against the sign; exhaustive 128-code test from the top-plate charge equation (centre and both edges of every code) | all 128 codes right, every transition at its ideal threshold | `make rtl-test` (tests/rtl/tb_table.sv, Icarus) |
| R1 | (same) | function bench, both sides of zero (codes 0 9 18 27 36 45 54 63 64 73 82 91 100 109 118 127) | every code right at tt, ss_cold, ss_hot, ff_hot (bad_codes 0) | `signoff sim ... function --corner tt,ss_cold,ss_hot,ff_hot`; `signoff run` |
| R2 | top-plate parasitic is a gain error | elements 20 and 30 sample on the input, termination trimmed (doc/design.md "Full scale"); function bench prints the full scale as the comparators see it | full scale 2.000 Vppd at tt (0.03 %), 0.75 % ss_hot, 0.54 % ff_hot; **3.4 % at ss_cold** (budget 1.5 %): the compensation elements' return to vcm through the weak ss_cold transmission gate (R7) has not settled when the comparators fire; codes still right | bench function, every corner |
| R3 | no frame reference after reset | sequencer realigns its slot counter to clk_s every conversion; reset released at each of the six phases | first strobe within 2 sampling periods at every phase | `make rtl-test` (tests/rtl/tb_sequencer.sv) |
| R3 | (same) | function bench releases reset 2.5 bit cycles off the clk_s phase after a supply ramp from 0 V; startup_conversions | 1 conversion period at every corner (row startup, at most 2) | bench function, every corner |
| R4 | flip-flop in the comparator-to-DAC loop | outcome decoded once in phase_gen from the comparators' strobes, selection and storage in each driver; the sequencer only presents precomputed next states and captures on sel's fall | decision-to-settled (strobe to plates in their 1/8-LSB band): 1.01 ns tt, 1.95 ss_cold, 1.57 ss_hot, 0.80 ff_hot, budget 0.85 ns at the slow corners: **missed** | `make review`: bench driver, t_loop_ns, four corners |
| R4 | (same) | the sequencer's next states after capture (Liberty delays in the bridges) | 0.98 ns after clk_b rises at 1.2 V, 1.41 ns at 1.08 V: at the slow corners a decision faster than 0.37 ns first selects the previous cycle's next state, then the right one (a transient wrong move, settled within the cycle) | `make rtl-test` (tests/rtl/cosim_seq.sp) |
| R5 | offset budget, per spacing | offset bench: cmpA, cmpB and cmpM at A-B spacings 0, ±2, ±8, ±32 LSB (nine offsets, all in max_pair_mv) | no mismatch: max_pair_mv 0.17-0.20 mV at the four corners; tt with mismatch, 3 seeds: 2.1, 4.8, 4.0 mV; sigma about 1.5-1.7 mV against 1.2 planned (doc/notes/strongarm-offset-energy.md) | `signoff sim ... offset --samples 0` at four corners and `--samples 3` at tt; the 40-seed row in `signoff run` |
| R6 | offset area breaks Cp, Cu and tracking | comparator bench: idle input capacitance per gate node, tail precharged high in reset | cin_idle_ff 120.7 tt, 119.7 ss_cold, 120.4 ss_hot, 121.7 ff_hot; its change over 0.15-1.05 V 1.9-4.2 %; t_1mv_ns 0.44 tt, 0.68 ss_cold, 0.68 ss_hot, 0.36 ff_hot (budget 0.8) | `make review`: bench comparator, four corners |
| R6 | (same) | track bench: tracking time constant with the 50 ohm source, both sides | tau_track_ns 0.37 tt, 0.49 ss_cold, 0.50 ss_hot, 0.32 ff_hot (budget 0.6); largest gate-source or gate-drain 1.25 V at ff_hot (limit 1.32) | `make review`: bench track, four corners |
| R7 | transmission gate to vcm at ss_cold | driver bench: settle time of each element class, every corner | t_mid s1/s2/s3: 1.01/0.83/0.64 ns tt, 1.93/1.74/1.62 ss_cold, 1.56/1.33/1.10 ss_hot, 0.80/0.64/0.49 ff_hot: **missed** at the slow corners (no gate boost yet, doc/notes/dac_driver-tg-ss_cold.md) | `make review`: bench driver, four corners |
| R8 | faults catchable, CI time | the bootstrap fault (capacitor's lower plate on vss while tracking) fails spec:function_tt | patched copy at tt: 16 bad codes of 16 (full scale read as 3.3 Vppd); the faults check of `signoff run` applies it on every landing. CI time: function 7.8 min at tt alone, sine about 40 min or more: over the 30-minute aim (signoff/pending, run_budgets) | `signoff sim ... function --corner tt` on a patched clone; `signoff run` |
| R9 | slow corner only cold | corner ss_hot in the locked corners; every all-corner row runs at tt, ss_cold, ss_hot, ff_hot | function and startup met at all four; SNDR 43.75 tt, 43.17 ss_cold, 42.45 ss_hot, 44.01 ff_hot dB (38 every corner) | `signoff sim ... sine` at each corner; `signoff run` |
| C1 | no clock edge captures a decision in time | each decision is held once, in the comparator's SR latch; the drivers write through the decoded strobes as they come; the sequencer captures the SR latches on sel's fall (after all three have decided) and only a multiplexer follows | late decisions (950 ps after firing) convert right for all 128 codes in the sequencer's test; the slice benches at ss_cold and ss_hot show it on transistors | `make rtl-test`; bench function at the slow corners |
| C2 | offset bench tests cmpM at half spacing, one sign | cmpM measured at A-B spacings 0, ±2, ±8, ±32 LSB, every result in max_pair_mv; the model's offsets per cycle and sign come with the model (not built yet) | built; with 40 seeds max_pair_mv 7.20 tt, 7.42 ss_hot, 9.12 ff_hot (row unmet, signoff/pending) | bench offset, `--samples 40` |
| C3 | driver and sequencer can read different signs | one decode, k = M ? (A ? 3 : 2) : (B ? 1 : 0), sign = M, in phase_gen (transistors) and in the sequencer; for a negative input DAC A holds the lower threshold and B the upper, so the same tree is a thermometer decode for both signs | all eight patterns have a defined outcome; the table test checks code = {sign, k1, k2, k3}; the logic bench's test of the eight MSB patterns around the model is not built yet (signoff/pending, logic_bench) | `make rtl-test` |
