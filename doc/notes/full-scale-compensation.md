# Full scale: from isolated comparators (way b) to input-sampled compensation units (way a)

**Seen.** The first cut followed Architecture §5's way (b): comparator gate nodes isolated by a
transmission-gate join while tracking and joined after sampling (cells/cmp_join.sp). The
comparator bench (benches/comparator.sp, first cut) measured join_settle_mid_ns = 0.80 at tt and
1.66 at ss_cold with top plates near mid-supply, against 0.3 ns, and at ss_cold the comparator
took no decision on 1 mV through the join (doc/notes/cmp_join-mid-range.md).

**Cause.** At 1.08 V and -40 C a transmission gate passing 0.45-0.75 V has both devices near
threshold (design review R7). A bootstrapped join would need its own boost network per top plate.

**Fix.** Way (a): the comparators sit on the top plates; elements 20 and 30 of each DAC (5 units)
sample with their bottom plates on their own side's input through nmos switches whose gate is the
existing bootstrap's boosted node, and their drivers stay off (hz) while tracking. The input then
sees 58 Cu + Ct + Cp and the termination Ct = 6 Cu - Cp makes the full scale 2 Vppd (doc/design.md
"Full scale"). The comparators' idle capacitance now is a top-plate parasitic again, so its
variation over the input range is distortion: it is printed by the comparator bench (cin_var_pct).
