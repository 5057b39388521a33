# Full scale: from isolated comparators to input-sampled compensation units

The first cut kept the top-plate parasitic out of the sampled charge by isolating the comparator
gate nodes while tracking and joining them after the sampling edge (cells/cmp_join.sp). The
comparator bench showed the join too slow near mid-supply at ss_cold, where the comparator took no
decision on 1 mV through it (doc/notes/cmp_join-mid-range.md). Both devices of a transmission gate
are near threshold there, and a bootstrapped join would need its own boost network per top plate.

The comparators now sit on the top plates, and elements 20 and 30 of each DAC (5 units) sample
with their bottom plates on their own side's input. Their switches take their gate from the
bootstrap's existing boosted node, and their drivers stay off (hz) while tracking. The input then
sees 58 Cu + Ct + Cp, and a termination Ct = 6 Cu - Cp gives a full scale of 2 Vppd (doc/design.md,
Full-scale compensation). The comparators' idle capacitance is again a top-plate parasitic, so its
variation over the input range is distortion, which the comparator bench prints as cin_var_pct.

The termination was trimmed at tt, and the function bench of the first circuit then gave 2.000 /
1.999 Vppd at tt but 2.028 / 2.068 Vppd at ss_cold (`signoff sim signoff/rovlane_sar.toml function
--corner ss_cold`, schematic), 3.4% off against the 1.5% allowed. The compensation has to hold at
every corner, not only where it was trimmed, and that is still open.
