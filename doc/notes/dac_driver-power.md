# dac_driver: supply energy against the drivers' power budget

First round: benches/driver.sp printed e_move_s1_fj 629, e_move_s2_fj 391, e_move_s3_fj 354 at tt,
most of it in a selection stage that toggled in every driver at every decision.

Second round (decode once in phase_gen, 50-device driver), same bench at tt (`signoff sim
signoff/rovlane_sar.toml driver --corner tt`): e_move_s1_fj 468, e_move_s2_fj 177, e_move_s3_fj 71
(ss_cold 399 / 149 / 59, ss_hot 377 / 142 / 57, ff_hot 578 / 221 / 89). A driver whose state does
not change at a decision now draws next to nothing from its vdda (its storage node is rewritten
with the same level; the selection gates' charge is phase_gen's, e_dec_pg_fj 790 at tt per
decision with clkc and sel included).

What dominates (estimate from the structure, not split by a run): at S1 the two vcm nmos gates
(~175 fF, ~0.25 pJ per leave-and-return at 1.2 V), the one-stage fight between am's pull-down and
its 10u pull-up each time the element leaves MID (~1.7 mA for ~80 ps, ~0.16 pJ), then the vref
pmos gates (~25 fF a side). S3's 71 fJ is mostly the fixed gates (keeper, NAND3, inverters).

Against the budget (Architecture §5: drivers 0.10 mW at typical, 1.25 pJ a conversion): with
about eight moves of each class per conversion (A and B together) the drivers take ~5.7 pJ, about
0.46 mW. Still over; the vcm nmos width that R7 asks for is the largest item, which a boosted
gate would cut.

## Third round (boost rail, 38 transistors)

The drivers' budget is 0.18 mW at typical, which is 2.25 pJ a conversion at 80 MS/s. The element
table moves, on average over its 128 codes, 9.5 S1, 7.625 S2 and 6.5 S3 elements a conversion
(both DACs, leaving and returning to MID alike). An allowance of 160, 60 and 30 fJ a move for S1,
S2 and S3 uses 2.17 pJ. The driver bench prints e_move_sN_fj (vdda and the boost rail together) and
p_move_mw, the same move counts at the measured energies. The figures are from the schematic,
`signoff sim signoff/rovlane_sar.toml driver --corner C`:

| corner | e_move s1 / s2 / s3 (fJ) | of it from vbst (fJ) | p_move_mw |
|---|---|---|---|
| tt | 114 / 35 / 13 | 61 / 19 / 7 | 0.115 |
| ss_cold | 101 / 31 / 12 | 59 / 18 / 7 | 0.102 |
| ss_hot | 101 / 31 / 12 | 59 / 18 / 7 | 0.101 |
| ff_hot | 132 / 40 / 16 | 64 / 19 / 7 | 0.133 |

Half of an S1 move is now the two vcm nmos gates (16u each at S1), charged from the 1.3 V rail.
The MID control has no pull-up fight, because am is a plain NOR on the rail. These are bench
estimates. The sine bench's own power split was not run with this cell.
