# phase_gen: sel delay

Seen: benches/driver.sp at tt, t_sel_ps 313-410 with sel = NOR3 of three NOR2 (one per strobe
pair) and two inverters, where the second inverter drove sel (18 drivers' write enables) and
selb hung behind it (selb 120 ps after sel at ss_hot).

Cause: three inverting stages of logic before the big buffer, the NOR3's three-high pmos stack
rising slowly, and the selb inverter driven by the heavily loaded sel node.

Fix: selb_i = OAI222 of the six strobes (one gate, cmpM's pair nearest the output, 4u nmos,
about 9 fF on each strobe), sel = inverter from it, selb = inverter from sel. t_sel_ps went to
177 (tt), 281 (ss_hot), 231 (ss_cold) and 152 at tt once the big pmos were split into fingers.
Still open: selb lags sel by one big inverter, and the drivers' pmos writes wait for it.

# phase_gen: eq / join gap too long

Seen: benches/driver.sp at tt, t_trk_join_ps 537 (ss_cold 907) against the 100-200 ps asked for,
with eq = trk AND NOT join and join = NOT trk AND NOT eq as NOR2 gates each followed by two
inverters (eqb, eq and joinb, join), each NOR reading the other's final output.

Cause: seven stages from clk_s to join (trkb, NOR, two inverters, NOR, two inverters).

Fix: eqb = NAND(trk, joinb), joinb = NAND(trkb, eqb), eq = NOT eqb, join = NOT joinb: three
stages from trk to join; join still closes one NAND delay after eq opens, and eq closes one NAND
delay after join opens. After the fix: t_trk_join_ps 293 at tt, 494 at ss_cold (still over 200: trkb,
from its own NOR2 and a 100 fF inverter, is the late input); t_eq_join_ps 88 / 145 and
t_join_eq_ps 80 / 133, both positive (break before make).

Second round: the drivers no longer wait for sel (they select on phase_gen's decoded s_k, doc/
notes/phase_gen-decode.md); sel only tells the sequencer to capture, and selb is gone. t_sel_ps
(last of the three strobes to sel) 144 at tt, 226-231 at the slow corners, with a 1u OAI222 and
a 1u / 2u inverter into ~30 fF.
