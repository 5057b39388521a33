# phase_gen: outcome decode delay

The first sizes of the outcome decode made sb_k with a NAND2 of a 4 um nmos stack, and s_k with a
1.5 um NAND2 into a 3u / 6u inverter. The driver bench at tt (`signoff sim
signoff/rovlane_sar.toml driver --corner tt`) gave t_s_ps = 124.8. The later deciding strobe
crossed vdda/2 at 2.512 ns, sb3 at 2.589 ns and s3 at 2.636 ns, with each line carrying about 95 fF
in the bench (the four drivers, plus 85 fF for the 14 absent drivers and the wire).

The delay came from the two-high nmos stack of the NAND2 driving about 100 fF, and from a small
first NAND2 driving the inverter that drives the line.

sb_k became a NAND2 of 8u / 3u, and s_k a NAND2 of 3u / 1.5u into an inverter of 5u / 14u. The same
bench at four corners then gave t_s_ps = 89.8 at tt, 136.6 at ss_cold, 138.9 at ss_hot and 67.4 at
ff_hot. The strobe load is about 22 fF for cmpA and cmpB and 42 fF for cmpM, plus wire, against the
150 fF that the comparators were designed for. The energy e_dec_pg_fj was 790 fJ per decision at
tt, most of it in clkc's 160 fF, one s_k / sb_k pair, sel, trk and the NAND internals.
