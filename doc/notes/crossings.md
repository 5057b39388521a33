# Crossings of the blocks' shortest benches

The blocks' benches (comparator, offset, driver, track, capture) ran once outside CI at the
crossings that the supply and temperature ranges allow, through `scripts/crossings.sh build/crossings`,
which calls `signoff sim` on each bench with one core and two runs at once. All figures here are
from the schematic. The whole-slice benches function and sine were not run.

Each crossing is reached without touching the locked corners. Slow transistors at -40 C and 1.08 V
with worst-case passives is the locked corner ss_cold itself (`--corner ss_cold`). Fast and hot at
low supply is `--corner ff_hot --at vdd=1.08`, which keeps ff_hot's best-case passives. Slow at
1.32 V and -40 C is `--corner ss_cold --at vdd=1.32`, with worst-case passives. The command line has
no switch for the passives, since `--at cap=wcs` only sets a deck parameter named cap, and signoff refuses
it because no deck uses one. The two passives crossings therefore use the configuration
benches/crossings.toml, which includes the slice's configuration and adds the corners
tt_cap_bcs and tt_cap_wcs (typical transistors, resistors and bipolars, cap_cmim at bcs or wcs).
The decks of those runs load mos_tt with cap_bcs or cap_wcs, and the track bench's time constant
moves from 0.342 to 0.400 ns between them, as a larger MIM should make it.

The offset bench ran 10 samples at each crossing (signoff's fixed seeds 1 to 10, `--samples 10`).
Each line of the table is judged against the row of the configuration or the plan's budget that
the script names: kick 1.8 mV, offset 7.8 mV, cand_setup and cand_hold 0 ps, a 1 mV decision in
0.7 ns, the drivers and DAC settled 1.0 ns after s_k, a tracking time constant of 0.6 ns and no
gate voltage above 1.32 V.

The run began at 05:53:45 UTC and ended at 06:18:17 UTC on 2026-12-21. The comparator, the
bootstrap and phase_gen were the same in every run (strongarm, bootstrap and phase_gen as in the
worktree at 05:48). The driver cell was being revised during the run, so the driver benches saw
three versions of dac_driver, one at slow_cold_low, one at typical_cap_worst and a third at the
other three crossings. build/crossings/versions.txt names the version of each cell that every run
simulated, and state.before and state.after hold the files' digests at both ends.

| crossing | bench | figures | verdict |
|---|---|---|---|
| slow_cold_low | comparator | kick 1.19 mV, t_1mv 0.694 ns (6 ps inside) | met |
| slow_cold_low | offset | max_pair 6.20 mV | met |
| slow_cold_low | driver | t_loop_s 0.843 ns | met |
| slow_cold_low | track | tau 0.492 ns, vgs_max 1.07 V | met |
| slow_cold_low | capture | cand_margin -82 ps, cand_hold 134 ps | missed setup |
| fast_hot_low | comparator | kick 0.51 mV, t_1mv 0.400 ns | met |
| fast_hot_low | offset | max_pair 7.96 mV (sample 8, the other nine under 7.8) | missed |
| fast_hot_low | driver | t_loop_s 0.385 ns | met |
| fast_hot_low | track | tau 0.369 ns, vgs_max 1.02 V | met |
| fast_hot_low | capture | cand_margin 154 ps, cand_hold 332 ps | met |
| slow_cold_high | comparator | kick 1.76 mV, t_1mv 0.472 ns | met |
| slow_cold_high | offset | max_pair 5.11 mV | met |
| slow_cold_high | driver | t_loop_s 0.741 ns | met |
| slow_cold_high | track | tau 0.374 ns, vgs_max 1.265 V | met |
| slow_cold_high | capture | cand_margin 1052 ps, cand_hold -85 ps | missed hold |
| typical_cap_best | comparator | kick 1.12 mV, t_1mv 0.422 ns | met |
| typical_cap_best | offset | max_pair 5.66 mV | met |
| typical_cap_best | driver | t_loop_s 0.513 ns | met |
| typical_cap_best | track | tau 0.342 ns, vgs_max 1.14 V | met |
| typical_cap_best | capture | cand_margin 705 ps, cand_hold 72 ps | met |
| typical_cap_worst | comparator | kick 1.03 mV, t_1mv 0.424 ns | met |
| typical_cap_worst | offset | max_pair 5.67 mV | met |
| typical_cap_worst | driver | t_loop_s 0.562 ns | met |
| typical_cap_worst | track | tau 0.400 ns, vgs_max 1.15 V | met |
| typical_cap_worst | capture | cand_margin 697 ps, cand_hold 61 ps | met |

The setup miss at slow_cold_low is the locked corner ss_cold, already listed as unmet. A 1 mV
decision at ss_cold raises dec about 1.3 ns after the firing, and its candidates still pass the
capture flip-flop, the fan-out, the mux and the latch before the next firing's fastest outcome line
(doc/notes/sequencer-capture-timing.md).

The offset miss at fast_hot_low is one seed of ten, 0.16 mV over. It is the same weakness as the
locked ff_hot corner's, where 40 seeds reach 9.21 mV. The comparators' offset sigma at fast and hot
corners is above the 1.5 mV the plan allows, mostly through the latch pmos and the reset devices
(doc/notes/strongarm-offset-sources.md).

The hold miss at slow_cold_high is partly the bench's stand-in for the logic. The capture bench
takes the sequencer's delays from the kit's Liberty by supply alone, so at 1.32 V it uses the fast
-40 C library, while the slow cold comparators end their outcome lines late. One die cannot have
fast logic with slow comparators, and the kit has no library for slow transistors at 1.32 V, so
the true margin is larger than -85 ps but is not shown here. The same choice gives fast_hot_low
the slow 1.08 V library, which makes its 332 ps of hold margin optimistic. Both need the latch
path timed with the logic at the same process as the comparators before they count.
