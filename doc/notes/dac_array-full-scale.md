# Full scale on the drawn array

With the array drawn and extracted, each top plate carries about 137 fF of wiring instead of the
30 fF that the schematic estimated, and about 89 fF of it does not move with the elements (coupling
to the other top plates, the substrate and the dummy ring). Added to the comparators' idle inputs
(120 fF a plate) and the pass device (about 15 fF), the fixed top-plate parasitic Cp came to about
224 fF, or 5.9 units. The compensation of the first circuit (elements 20 and 30, 5 units, sampling
on the input, and a 6.75 um termination trimmed against a Cp of 3.1 units) then gave a full scale of
1.934 / 1.913 Vppd at tt, 1.952 / 1.946 at ss_hot and 1.915 / 1.892 at ff_hot (positive and
negative side; `signoff sim signoff/rovlane_sar.toml function`, extracted array, first circuit's
comparator and driver). Near the ends of the range that is 2 to 3 LSB, and the function row failed
with 6 to 10 bad codes at every corner.

The input sees 64 Cu exactly when the termination Ct plus Cp equals one unit more than the units
that sample on the input. Elements 31 and 32 now sample on the input too (7 units, switches in
cells/bootstrap.sp and hz on their drivers), and the termination is 5.6 um square (48 fF). With the
new comparator and driver the function bench then gave 2.011 / 1.990 Vppd at tt (0.55 %), 2.032 /
2.017 at ss_cold (1.57 %), 2.031 / 2.015 at ss_hot (1.55 %) and 1.991 / 1.967 at ff_hot (1.67 %).

Two parts remain. The MIM varies by about 10 % from the wcs to the bcs corner while Cp does not, so
the full scale moves by about 1 % each way from tt. The positive and negative full scales also
differ by about 1 %, because they come from different S1 elements, whose bottom-plate wiring
couples to their own top plate differently. The spread of 3.2 % between ss_cold's positive and
ff_hot's negative side is over the budget's 3 %, and the project row fullscale stays in
signoff/pending. Less fixed parasitic on the top plates (shorter spines, comparators with less
idle input capacitance) is the lever, and no termination trim at one corner can close it.

## The reading of the full scale

The function judge reads the full scale from DAC A's residue before and after the MSB move, a
48-unit move of three S1 elements for a positive input and a 16-unit move for a negative one. In
the function run at ss_hot with the comparators reset once decided, that reading gave 2.031 Vppd on
the positive side, yet the four highest positive levels converted to the ideal line's codes (100,
109, 118, 127), each of which that full scale places 0.06 to 0.47 LSB lower; those four are the
row off_centre's misses there. Read instead from both DACs' residues just before the last firing,
with the units in place that the code implies, the full scale came to 2.026-2.028 Vppd on both
signs at ss_hot, 1.984-1.987 at ff_hot and 2.002-2.009 at tt, with no difference between the signs.
So part of the sign difference, and of the off-centre count, belongs to the reading of the S1
elements alone rather than to the conversion. The judge has not been changed; a reading that uses
the elements in place at the last firing, with its own tests, is the next step, and the rows
fullscale and off_centre stay open until then.
