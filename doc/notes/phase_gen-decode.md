# phase_gen: outcome decode delay (s_k, sb_k for 18 drivers)

Seen: benches/driver.sp at tt (`signoff sim signoff/rovlane_sar.toml driver --corner tt`), first
sizes (sb_k = NAND2 with a 4u nmos stack; s_k = NAND2 1.5u -> inverter 3u / 6u): t_s_ps 124.8, the
later deciding strobe crossing vdda/2 at 2.512 ns, sb3 at 2.589 and s3 at 2.636 ns, each line
carrying ~95 fF in the bench (85 fF for the 14 absent drivers and wire, plus the four drivers).

Cause: the two-high nmos stack of the NAND2 into ~100 fF, and a small first NAND2 driving the
inverter that drives the line.

Fix: sb_k NAND2 8u / 3u, s_k NAND2 3u / 1.5u into an inverter 5u / 14u: t_s_ps 89.8 at tt, 136.6 at
ss_cold, 138.9 at ss_hot, 67.4 at ff_hot (the four-corner run of the same bench). Strobe load
about 22 fF (cmpA, cmpB) and 42 fF (cmpM) plus wire, against the 150 fF the comparators are
designed for. Energy: e_dec_pg_fj 790 at tt per decision (clkc's 160 fF, one s_k / sb_k pair,
sel, trk and the NAND internals).
