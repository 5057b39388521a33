# cmp_join: plain transmission gates too slow near mid-supply at ss_cold

**Seen.** benches/comparator.sp, join_settle_ns (top plates 1.05/0.15 V, gates from 0.6 V):
0.42 ns at tt, 0.46 ns at ss_cold against 0.3 ns; join_settle_mid_ns (top plates 0.75/0.45 V):
0.80 ns at tt, 1.66 ns at ss_cold. At ss_cold the same weakness stops the t_1mv_ns section: a
1.24 mV change of the top plates reached the gates only as 0.13 mV within the 1 ns reset phase, and
no decision was taken (run voided its t_1mv_ns). Sizes tried (scratch, ss_cold, 0.15 pF load):
nmos/pmos 4/8, 8/16, 10/20, 12/24 um: the extremes settle in 0.25-0.41 ns, the 0.75 V case in
1.0-2.0 ns; larger devices add sampled junction (cjoin_tp_ff = 23.5 fF at 10/20 um, about 1% of
the 2.45 pF top plate) and little speed.

**Cause.** At 1.08 V and -40 C a transmission gate passing 0.45-0.75 V has both devices near
threshold (Design review R7 measured 3.3 kohm for a 10/0.13 nmos passing 0.5 V at ss_cold). The
join stays closed through the conversion, so every DAC move also reaches the comparator gates
through this resistance.

**Fix (not done yet).** A bootstrapped nmos join (gate at tp + ~0.85 vdda through a 0.15 pF
cap_cmim), kept in parallel with a small transmission gate that closes first so that the boosted
gate never sees more than 1.32 V against the gate-node side (the gate node starts at 0.6 V after
equalisation, up to 0.45 V away from the top plate); with a delay of two inverters the gate node
has moved 55% of the way at ff_hot before the boost. About 20 more devices per cmp_join.

**Status.** cells/cmp_join.sp was removed: the comparators now sit straight on the DAC top plates
and the top-plate parasitic is compensated in the DAC (Design review, finding R2, fix (a);
Architecture §5, "Full scale and Cp", way (a)). This note stays as the record of why fix (b) was
left: a plain transmission-gate join cannot settle near mid-supply at ss_cold.
