# driver bench: a node named eq voids the table

Seen: benches/driver.sp at tt and ss_cold (`signoff sim signoff/rovlane_sar.toml driver --corner
tt`) printed no figure: "error: syntax error in line segment ... v(eq) v(join) ..." in run.log,
then driver_settle.py found no driver.dat and exited 1.

Cause: `eq` is a comparison operator in ngspice's control language, so `wrdata ... v(eq)` does
not parse and no table is written.

Fix: the bench connects phase_gen's eq, eqb, join, joinb ports to nodes n_eq, n_eqb, n_join,
n_joinb. The script's refusal to print figures without its table is what showed it.

Second round: phase_gen has no eq, eqb, join, joinb any more (the comparators sit straight on the
top plates); the bench's n_eq / n_join nodes and the figures t_trk_join_ps, t_eq_join_ps and
t_join_eq_ps went with them.
