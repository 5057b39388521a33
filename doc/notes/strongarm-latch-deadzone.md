# strongarm: slow regeneration at ss_cold (1.08 V, -40 C)

**Seen.** Scratch delay bench (ideal 1 mV source, 150 fF on dp/dn, 30 ps clock), first sizing
(tail 8/0.13, latch 2/0.13 n and p, reset pmos 1/0.13, one 8/2 um output inverter): at ss_cold the
comparator did not reset in 1.04 ns (xn still at 0.5 V, tail at 0.3 V after a full reset phase), so
every firing repeated the previous decision. With reset pmos 4/0.13 (xn, xp, tail) and 2/0.13 (on,
op) the decision came back but took 0.92-0.99 ns from clkc to dp at vdda/2, against 0.8 ns.

**Cause.** At ss_cold Vtn = 0.47 V and Vtp = 0.49 V (0.1 uA/um, 50 mV drain, probed here); the
latch's outputs fall together to about 0.55-0.6 V, where neither the latch nmos nor the pmos has
overdrive, and the differential grows with a time constant of about 0.1 ns (waveform of on-op:
7, 29, 60, 110, 220 mV at 50 ps steps). Sizing the latch (n 1-4 um, p 1-4 um) moved it by < 0.05 ns.
A double-tail latch (separate latch tail) was tried: 0.88-0.99 ns, no better, same dead zone.

**Fix.** Input devices as 4 fingers with inner drains (drain perimeter 60.7 -> 31.5 um, so xn, xp
carry less junction), tail switch 20/0.13 (faster start of integration), latch nmos 4/0.13, one
6/2 um output inverter: 0.76 ns at ss_cold, 0.43 ns at tt with the ideal source (scratch bench).
With the real source (cmp_join, 2.45 pF top plate, transistor clock driver and loads) the comparator
bench gives 0.61 ns at tt; at ss_cold the run failed to settle the input through the join (see
cmp_join-mid-range.md), so t_1mv_ns at ss_cold with the real source is not yet measured.

**Update (comparators straight on the top plates, no cmp_join).** benches/comparator.sp with the
2.45 pF top plate on the gates: t_1mv_ns = 0.675 ns at ss_cold, 0.679 ns at ss_hot, 0.44 ns at tt
(latch nmos 11/0.25 um, latch pmos 3/0.13 um, input devices 30/0.5 um). The dead zone is still
there (on/op near 0.4-0.55 V with xn, xp near ground); strongarm-reset-memory.md has its cost at
ss_hot with longer latch devices.
