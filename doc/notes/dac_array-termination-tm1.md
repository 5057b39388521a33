# DAC unit array: TopMetal1 over the termination

The first layout widened TopMetal1 over each termination unit to cover its whole MIM, as the
kit's cmim PCell does for the 5 um unit. Two terminations then sat in vertically adjacent rows of
column 6 (bn at row 13, bp at row 14), 1.61 um apart, and the kit's DRC reported TM1.b (minimum
TopMetal1 space 1.64 um) at (50.4, 113.4) (`signoff run signoff/dac_array.toml --only drc`).

The termination now keeps the PCell's own TopMetal1, which lies 0.225 um inside its MIM, and the
row's strip crosses the MIM edge to reach it, as any connection to a MIM top plate does. The DRC
is clean, and the later row order no longer puts two terminations in adjacent rows.
