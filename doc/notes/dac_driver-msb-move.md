# dac_driver: the MSB move from the outcome line

The slice's `settle` row missed at ss_hot (settle_err_mv 2.32 against 1.8) on the MSB move of a
small input, where three S1 elements of one DAC (48 units) leave MID for their references after a
late decision. So the time that counts is the one from the outcome line s_k to a settled residue on
the top plates, and the driver bench now prints it. t_res_msb_ns is measured on DAC B of the bench,
whose three S1 elements are the only ones it drives, from s3 of the MSB decision to the residue
tbp - tbn entering 1.8 mV (1/8 LSB at the comparators) around its final value for good.
t_res_s_ns is the worst of the same figure over every decision and both DACs. In the slice's
function run at ss_hot the residue of that move came within 1.1 mV only 1.26 ns after cmpM's
outcome line, so the aim here is about 0.75 ns at ss_hot and ss_cold.

All figures are from the schematic. Full bench runs are
`signoff sim signoff/rovlane_sar.toml driver --corner C`; split runs are the same deck run by hand
in ngspice with the driver's internal nodes saved.

## Where the time went

Split run at ss_hot on the cell as it stood (times after s3 crossing vdda/2, S1 element):

| event | time (ps) |
|---|---|
| storage node nu at vdda/2 (1u selection gates) | 103 |
| am below 0.95 V (vcm switches off) | 257 |
| vref pmos gate below 0.55 V | 324 |
| vss nmos gate at vdda/2 | 474 |
| p plate through 0.75 V | 519 |
| n plate through 0.25 V | 565 |
| DAC B's residue within 1.8 mV | 941 |

The n plate started 150 ps after the p plate, because the vss gate's inverter had a 1.5u pmos and
switched only once the vref gate was nearly low. The tail then had a time constant of about 65 ps
on both plates, with about a third of the p plate's error in the vref node's droop through rref
(six S1 elements charge through it at once in the bench).

## Attempts

Attempts 1 to 4 were split runs at ss_hot (and ss_cold where given). Attempt 5 is the full bench
through signoff, and attempts 6 and 7 are the full bench deck run by hand on a changed copy of the
cell.

1. Vss switch 10u and its gate's pmos 5u alone. No gain (DAC B 0.943 ns at ss_hot), because the
   larger vss gate slowed the vref gate that drives it.
2. With it, S1 selection gates of 2u, the vref gate's nmos 2.5u and am's pull-downs 6u. The storage
   write fell from 103 to 54 ps and every later stage followed, so DAC B came to 0.765 ns at ss_hot
   and 0.755 ns at ss_cold.
3. With it, the S1 vref pmos 36u and its gate's nmos 3u: 0.701 ns at ss_hot and 0.693 ns at
   ss_cold on DAC B, but DAC A, which also moves an S2 and an S3 element, took 0.789 ns.
4. With it, S2's vref pmos 12u, its gate's nmos 0.9u and its vss nmos 3u: DAC A 0.705 ns at
   ss_hot. In the full bench this cell gave shoot_ref_ua 5.9 at ff_hot, against about 1.2 before,
   from S2 and S1 moving away from MID, where the faster vref gate now nearly caught up with am.
5. am's pull-downs 7u at S1 and 2u at S2 restored the order (shoot_ref_ua 1.8 at ff_hot) for about
   12 ps of t_res_msb_ns. This is the cell that is kept.
6. On top of it, am's pull-up stack at S1 went from 8u to 12u, to bring the returns to MID in
   earlier. DAC B's returns fell from 0.82 to 0.70 ns at ss_cold, but the MSB move rose to 0.718 ns
   (the stack's gate loads the storage node), DAC A's returns rose to 0.845 ns and shoot_ua, the
   vss-to-vcm overlap, went from 155 to 658 uA, since am now rose before the vss gate fell. Not
   kept.
7. On the kept cell, the stack's top pmos (gated by hz, which is static in every S1 element) 16u at
   S1 and the vss gate's nmos 5u, so that the stack's gates on the storage nodes stay as they are.
   DAC B's returns fell to 0.73 and 0.75 ns at ss_cold, but DAC A's rose to 0.84 ns, t_loop_s_ns
   to 0.854 ns and shoot_ua to 288 uA. Not kept.

## Figures of the kept cell

| corner | t_res_msb_ns | t_res_s_ns | t_loop_s_ns | shoot_ref_ua | shoot_ua | p_move_mw |
|---|---|---|---|---|---|---|
| ss_hot | 0.702 | 0.773 | 0.697 | 0.83 | 173 | 0.154 |
| ss_cold | 0.695 | 0.824 | 0.778 | 0.008 | 155 | 0.154 |
| tt | 0.543 | 0.613 | 0.548 | 0.36 | 72 | 0.172 |
| ff_hot | 0.432 | 0.467 | 0.403 | 1.83 | 76 | 0.197 |

The cell as it stood, in the same bench deck run by hand, gave t_res_msb_ns 0.942 at ss_hot and
0.912 at ss_cold, with t_loop_s_ns 0.860 and 0.843. The S1 energy per move at tt is now 168 fJ, and
phase_gen's energy per decision rose from 753 to 790 fJ at ss_hot with the wider S1 selection
gates on the outcome lines. The device count stays 38.

## What is left

The returns to MID are now the slowest moves of the bench and set t_res_s_ns. They did not change
on DAC B (0.80 and 0.82 ns at ss_cold before, 0.81 and 0.82 after), while DAC A's rose by about
40 ps with the wider S2 switches. Their vcm switches turn on only once am has climbed through its
three-pmos stack, about 0.34 ns after s_k at ss_cold, and the plates then follow the vcm node,
which the twelve S1 plates move by up to 80 mV through rcm (doc/notes/dac_driver-array-loads.md).
Attempts 6 and 7 show that an earlier am costs the vss-to-vcm order and moves the vcm node under
DAC A's S2 elements, so a cure needs an am pull-up that waits for the vss gate without loading the
storage node, and a look at the S2 returns, which set DAC A's figure.

The energy per S1 move rose from 127 to 151 fJ at ss_hot with the wider switches and gates.
