# phase_gen: sel delay and the eq / join gap

## sel

With sel made as a NOR3 of three NOR2 (one per strobe pair) and two inverters, where the second
inverter drove sel into the 18 drivers' write enables and selb hung behind it, the driver bench at
tt gave t_sel_ps of 313 to 410, and selb came 120 ps after sel at ss_hot. The causes were three
inverting stages before the large buffer, the slow rise of the NOR3's three-high pmos stack, and a
selb inverter driven from the heavily loaded sel node.

sel was then taken from one OAI222 of the six strobes (cmpM's pair nearest the output, 4 um nmos,
about 9 fF on each strobe) and one inverter, with selb inverted from sel. t_sel_ps went to 177 at
tt, 281 at ss_hot and 231 at ss_cold, and to 152 at tt once the large pmos were split into fingers.
selb still lagged sel by one large inverter.

Later the drivers selected on phase_gen's decoded outcome lines (doc/notes/phase_gen-decode.md),
so sel only told the sequencer to capture and selb was removed. With a 1u OAI222 and a 1u / 2u
inverter into about 30 fF, t_sel_ps was 144 at tt and 226 to 231 at the slow corners. sel has since
been replaced by dec, which the outcome lines raise (doc/design.md, Decision capture).

## eq / join gap

eq = trk AND NOT join and join = NOT trk AND NOT eq were first built as NOR2 gates, each followed by
two inverters and each reading the other's final output. The driver bench at tt gave t_trk_join_ps
of 537 (907 at ss_cold) against the 100 to 200 ps wanted, because clk_s passed seven stages on its
way to join.

With eqb = NAND(trk, joinb), joinb = NAND(trkb, eqb), eq = NOT eqb and join = NOT joinb, three
stages lie between trk and join. t_trk_join_ps became 293 at tt and 494 at ss_cold, still over
200 ps because trkb came late from its own NOR2 and a 100 fF inverter. t_eq_join_ps was 88 and 145
and t_join_eq_ps 80 and 133 at tt and ss_cold, both positive, so the switches broke before they
made. The join and its eq and join signals were later removed with cells/cmp_join.sp
(doc/notes/cmp_join-mid-range.md).
