# Comparator join: plain transmission gates too slow near mid-supply at ss_cold

The first cut isolated the comparator inputs from the top plates while tracking and joined them
after the sampling edge through transmission gates (cells/cmp_join.sp). The comparator bench
measured how long the gate nodes took to follow top plates at 1.05 V and 0.15 V (join_settle_ns):
0.42 ns at tt and 0.46 ns at ss_cold, against 0.3 ns. With the top plates at 0.75 V and 0.45 V
(join_settle_mid_ns) it took 0.80 ns at tt and 1.66 ns at ss_cold. At ss_cold a change of 1.24 mV
on the top plates reached the gates as only 0.13 mV within the 1 ns reset phase, so the comparator
took no decision and that run's t_1mv_ns was void.

Sizes from 4/8 um to 12/24 um (nmos/pmos) were tried in scratch runs at ss_cold with a 0.15 pF
load. The extreme levels settled in 0.25 to 0.41 ns, but the 0.75 V case still took 1.0 to 2.0 ns,
and the larger devices added sampled junction capacitance (23.5 fF at 10/20 um, about 1% of the
2.45 pF top plate) for little speed.

The cause is the gate drive. At 1.08 V and -40 C a transmission gate passing 0.45 to 0.75 V has
both devices near threshold, and because the join stays closed through the conversion, every DAC
move also reaches the comparator gates through that resistance.

A bootstrapped nmos join in parallel with a small transmission gate would cure it, at about 20
more devices per join. It was not built. cells/cmp_join.sp was removed instead, the comparators now
sit straight on the top plates, and the top-plate parasitic is compensated in the DAC
(doc/notes/full-scale-compensation.md).
