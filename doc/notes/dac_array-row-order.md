# DAC unit array: row order and top-plate match

The first floorplan mirrored the rows about the centre line (ap bp bn an an bn bp ap, twice), so
that every half had its centroid on the centre. It left rows of one half side by side (ap at rows 7
and 8, an at 3 and 4 and at 11 and 12). A TopMetal1 strip beside its own half couples to nothing,
so those halves carried less wiring capacitance: the extracted top plates had 123.6 (ap), 112.6
(an), 135.4 (bp) and 135.6 fF (bn) of wiring, about 0.9% of a half's 2.6 pF, against the 0.5%
limit of the row tp_match (`signoff run signoff/dac_array.toml --only lvs,pex`, extracted
netlist summed by net).

The rows now follow an order found by search (ap an bn bp bn bp an bp ap an ap bn ap bn an bp) in
which every half keeps its centroid on the centre, no row touches its own half, and the couplings
of A and B are alike (ap to an as often as bp to bn, ap to bn as often as an to bp). The wiring
on the four top plates is now 136.1 to 137.5 fF and tp_match_pct is 0.046 to 0.056 at tt,
ss_cold, ss_hot and ff_hot (`signoff run signoff/dac_array.toml`, extracted layout).

With that order the rows of a half no longer pair up symmetrically about the centre, so an S2
element in two rows would sit off centre. Each S2 element takes one unit in each of its half's
four rows instead, alternating between two mirrored columns.
