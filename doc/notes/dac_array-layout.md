# DAC unit array: layout

The four DAC halves (A and B, p and n) are drawn by `layout/dac_array.py` with klayout.db into
`build/layout/dac_array.gds` (`make layout`). Every unit is the kit's cmim geometry (MIM, Metal5
bottom plate, Vmim array and TopMetal1), drawn by the script and compared shape by shape with the
kit's PCell in `tests/test_layout_dac_array.py`. The unit stays 5 x 5 um and the termination 6.75 x
6.75 um, as in the schematic, and DRC forced no change.

![array](../../layout/dac_array.png)

The picture is made by `make layout-png` (`python3 layout/picture.py build/layout/dac_array.gds
layout/dac_array.png`, KLayout in batch mode, Metal3 to TopMetal2 shown).

## Floorplan

The 256 units sit on a 16 x 16 grid of 8.4 um pitch, wide enough for the termination in an ordinary
slot. Each row belongs to one half, and its TopMetal1 strip covers all its units. The rows of a half
have their centroid on the array's centre, and no row lies beside a row of its own half, so every
strip has two foreign neighbours (or the dummy ring) and the four halves see the same wiring. From
the bottom, the rows are ap an bn bp bn bp an bp ap an ap bn ap bn an bp.

Each S1 element takes four whole columns, chosen so that the second moments of the three elements
about the centre differ least. An S2 element has one unit in each of its half's rows, alternating
between two mirrored columns, so every S1 and S2 element has its centroid on the array's centre. B's
columns and tracks are the mirror image of A's about the vertical centre line. A ring of 68 dummy
units surrounds the array, with both plates on vss. LVS drops them as shorted devices, so the
schematic does not list them.

| elements | columns |
|---|---|
| 10 | 0, 7, 8, 15 |
| 11 | 1, 4, 11, 14 |
| 12 | 2, 3, 12, 13 |
| 20, 21, 22, 30, 31, 32, termination | 5, 6, 9, 10 |

Top plates reach the top edge on four TopMetal2 spines over the central column gaps (ap, an, bn, bp
from left to right), each landing on its own rows through TopVia2. Bottom plates reach Metal4 tracks
under their own column through a Metal5 tab and two Via4 below the plate (Via4 stays 0.81 um from
the MIM), run down to a field of Metal3 buses below the array and leave at the bottom edge, one
Metal4 pin a net, toward the drivers. The block is 149 x 177 um (26,373 um²).

| port | layer | edge |
|---|---|---|
| tap, tan, tbp, tbn | TopMetal2 | top |
| bap10 ... bbn32 (36 nets), vcm | Metal4 | bottom |
| vss | Metal5 (dummy ring) | lower left corner |

## Checks

`signoff run signoff/dac_array.toml` ends SIGNOFF PASS: the kit's KLayout DRC decks (one thread,
density off as for any block that is not a finished tile), LVS by Magic and netgen, extraction
(capacitance only), the row tp_match, and the fault below. The whole run takes 13 to 31 s of wall
time.

The kit's own KLayout LVS deck runs by `make layout-lvs-klayout` and reports "Comparison mode: PASS
(netlists match)". Its reader takes a MIM only as a C element, so the target gives it a copy of the
schematic in that form (`build/layout/dac_array.cdl`). Given the schematic as written (X calls of
cap_cmim), it reads an empty schematic and reports "Comparison mode: FAIL (netlists do not match)",
and run_lvs.py still exits 0, so the target reads its summary line.

The fault `tests/faults/layout_missing_via.patch` leaves out the Vmim array of one unit of ap
(element 10, row 8, column 7). signoff catches it in LVS ("cap_cmim: 41 in the layout, 40 in the
schematic; unmatched nets of the layout: 1 cap_cmim top plate"). The kit's KLayout LVS deck, run on
the patched layout outside signoff, reports FAIL as well.

## Extracted capacitances

Figures from the extracted layout, Magic capacitance only, as written by `signoff run
signoff/dac_array.toml` into `build/signoff/dac_array/netlists/dac_array.spice`. The total
capacitance of each top plate, with every other net at ac ground, comes from the bench
`layout/top_plate.sp` in that run. The schematic alone gives 2482.3 fF at tt (`signoff sim
signoff/dac_array.toml top_plate --corner tt --schematic`).

| corner | tap (fF) | tan (fF) | tbp (fF) | tbn (fF) | tp_match_pct |
|---|---|---|---|---|---|
| tt | 2619.79 | 2619.05 | 2618.46 | 2619.52 | 0.051 |
| ss_cold | 2862.24 | 2861.51 | 2860.91 | 2861.97 | 0.046 |
| ss_hot | 2863.46 | 2862.73 | 2862.13 | 2863.19 | 0.046 |
| ff_hot | 2377.19 | 2376.45 | 2375.86 | 2376.92 | 0.056 |

Each top plate carries about 137 fF of wiring capacitance, against the 30 fF that the schematic
estimated. About 48 fF of it couples to the half's own bottom plates (0.69 to 0.89 fF a unit), so it
moves with the elements. 56 to 62 fF couples to the other three top plates (tap to tan 25 fF, tap to
tbn 21 fF, tap to tbp 10 fF, and the same pattern for B), about 14 fF goes to the substrate, 2.5 to
8.8 fF to the dummy ring and 1.3 fF to vcm. Between 7.5 and 8.9 fF couples to the bottom plates of
the other halves, 0.8 fF or less to any one net.

| half | wiring on top plate (fF) | to own bottoms | to other top plates | to other bottoms | to substrate | to vss | to vcm |
|---|---|---|---|---|---|---|---|
| ap | 137.5 | 48.3 | 56.2 | 8.9 | 14.0 | 8.7 | 1.3 |
| an | 136.7 | 48.5 | 62.1 | 8.3 | 14.1 | 2.5 | 1.3 |
| bp | 136.1 | 48.3 | 56.2 | 7.5 | 14.1 | 8.8 | 1.2 |
| bn | 137.2 | 48.5 | 62.1 | 8.6 | 14.1 | 2.5 | 1.4 |

Wiring capacitance of each bottom-plate net (fF, to every other net, its own top plate's fringe
included):

| element | units | ap | an | bp | bn |
|---|---|---|---|---|---|
| 10 | 16 | 115 | 118 | 123 | 116 |
| 11 | 16 | 117 | 120 | 126 | 119 |
| 12 | 16 | 112 | 115 | 121 | 114 |
| 20 | 4 | 63 | 67 | 62 | 72 |
| 21 | 4 | 78 | 88 | 80 | 96 |
| 22 | 4 | 70 | 62 | 66 | 65 |
| 30 | 1 | 15 | 18 | 26 | 22 |
| 31 | 1 | 41 | 35 | 32 | 29 |
| 32 | 1 | 39 | 23 | 35 | 25 |

The schematic estimated 30, 10 and 4 fF for S1, S2 and S3. Most of the difference is coupling
between the Metal4 tracks that share a column and between the tracks and the plates above them
(bap10 to bbp10 27 fF, ban10 to bbn10 30 fF). The drivers see that as load, and an S3 driver carries
up to twice its unit, so the driver bench should be rerun with these loads.

The extracted netlist holds 324 cap_cmim (the 256 units and the 68 dummies, whose two terminals are
both vss), 867 capacitors and two resistors that tie the substrate node to ground, against 257
cap_cmim and 40 capacitors in the schematic before it lost its estimated loads.
