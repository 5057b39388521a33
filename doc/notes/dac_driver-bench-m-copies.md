# Driver bench: m on a dac_driver instance does not multiply its transistors

To shorten the driver bench, the five S1 drivers that only load the shared references were tried
as two instances with m = 2 and m = 3 on plates of 32 and 48 units. The run took 43 s instead of
79 s, but t_up_s1_ns rose from 0.82 to 0.92 ns at ss_cold
(`signoff sim signoff/rovlane_sar.toml driver --corner ss_cold`).

Probes in ngspice showed the cause. m on a subcircuit that holds the kit's sg13_lv_nmos directly
multiplied its current, but with one more subcircuit level between them (as dd_nmos and dd_pmos
are here) the current stayed that of one copy. The array's capacitors were multiplied, so each
combined driver moved two or three times its own load and held the shared vref and vcm nodes
longer.

The bench keeps one instance per element. Runs made with the m version are not quoted anywhere.
