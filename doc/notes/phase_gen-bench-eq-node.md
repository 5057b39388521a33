# Driver bench: a node named eq voids the table

The driver bench (`signoff sim signoff/rovlane_sar.toml driver --corner tt`, and the same at
ss_cold) printed no figure. Its run.log held "error: syntax error in line segment ... v(eq) v(join)
...", and driver_settle.py then found no driver.dat and exited 1.

The cause is that `eq` is a comparison operator in ngspice's control language, so `wrdata ...
v(eq)` does not parse and no table is written. The bench was changed to connect phase_gen's eq,
eqb, join and joinb ports to nodes named n_eq, n_eqb, n_join and n_joinb. The script's refusal to
print figures without its table is what showed the fault.

phase_gen has since lost those ports, because the comparators sit straight on the top plates. The
bench's n_eq and n_join nodes went with them, and so did the figures t_trk_join_ps, t_eq_join_ps
and t_join_eq_ps.
