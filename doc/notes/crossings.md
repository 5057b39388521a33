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

A first run (05:53 to 06:18 UTC on 2026-12-21) met the capture bench's setup at none of the slow
crossings and its hold at slow_cold_high, and ran while the driver was being resized. The table
below is the second run, on the blocks of commit f4d1483 (`scripts/crossings.sh`, 08:44 to 09:03
UTC on 2026-12-21, one core a run, two at a time, nothing else running), after the comparators were
made to wait for the outcome, the capture was given its copies of the outcome and the drivers were
resized. A run of the same script during CI, at the lowest priority, timed out in eight benches
and is not counted.

| crossing | bench | figures | verdict |
|---|---|---|---|
| slow_cold_low | comparator | kick 1.19 mV, t_1mv 0.694 ns, 0.57 pJ | met |
| slow_cold_low | offset | max_pair 6.20 mV | met |
| slow_cold_low | driver | t_loop_s 0.779 ns | met |
| slow_cold_low | track | tau 0.492 ns, vgs_max 1.07 V | met |
| slow_cold_low | capture | cand_margin 61 ps, cand_hold 828 ps | met |
| fast_hot_low | comparator | kick 0.51 mV, t_1mv 0.400 ns | met |
| fast_hot_low | offset | max_pair 7.96 mV (one seed of ten) | missed |
| fast_hot_low | driver | t_loop_s 0.394 ns, shoot_ref 18.1 uA | met |
| fast_hot_low | track | tau 0.369 ns, vgs_max 1.02 V | met |
| fast_hot_low | capture | cand_margin 303 ps, cand_hold 864 ps | met |
| slow_cold_high | comparator | kick 1.76 mV, t_1mv 0.472 ns | met |
| slow_cold_high | offset | max_pair 5.11 mV | met |
| slow_cold_high | driver | t_loop_s 0.771 ns | met |
| slow_cold_high | track | tau 0.374 ns, vgs_max 1.265 V | met |
| slow_cold_high | capture | cand_margin 1127 ps, cand_hold 85 ps | met |
| typical_cap_best | comparator | kick 1.12 mV, t_1mv 0.422 ns | met |
| typical_cap_best | offset | max_pair 5.67 mV | met |
| typical_cap_best | driver | t_loop_s 0.534 ns | met |
| typical_cap_best | track | tau 0.342 ns, vgs_max 1.14 V | met |
| typical_cap_best | capture | cand_margin 812 ps, cand_hold 376 ps | met |
| typical_cap_worst | comparator | kick 1.03 mV, t_1mv 0.424 ns | met |
| typical_cap_worst | offset | max_pair 5.67 mV | met |
| typical_cap_worst | driver | t_loop_s 0.562 ns | met |
| typical_cap_worst | track | tau 0.400 ns, vgs_max 1.15 V | met |
| typical_cap_worst | capture | cand_margin 803 ps, cand_hold 370 ps | met |

The offset miss at fast_hot_low is one seed of ten, 0.16 mV over. It is the same weakness as the
locked ff_hot corner's, where 40 seeds reach 9.21 mV, and it stays with the offset row in
signoff/pending (doc/notes/strongarm-offset-sources.md).

The driver's vref overlap (shoot_ref_ua) is 18 uA at its peak at fast_hot_low, against 0.3 to
1.8 uA at the locked corners: the vref switch of an element turns on a little before the vss
switch of the other side is fully off when the fast devices see only 1.08 V. It is a short peak
against milliamps of switch current, and no budget names a number for it, but it is the place to
look if the break-before-make is revisited.

The capture bench takes the sequencer's delays from the kit's Liberty by supply alone, so at
slow_cold_high it uses the fast -40 C library with slow comparators, and at fast_hot_low the slow
library with fast comparators. One die cannot have both, and the kit has no library for slow
transistors at 1.32 V, so those two capture figures stand only until the flow times the sequencer
at the process of its comparators.
