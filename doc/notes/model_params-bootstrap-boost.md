# Model parameters: the sampling switch's resistance after trk rises

`ron_trk` is read from a bootstrap that tracks at 0.6 V with its top-plate pins held 10 mV above
the input, and two reads must agree within 2 %, so that the figure belongs to a boosted gate.

**First attempt.** The bootstrap held for 2.6 ns before tracking, to keep the phase_gen deck short,
and gave 50.2 ohm at tt against 41.8 ohm after a full frame's hold (scratch ngspice runs with the
corner's header), because its boost capacitor had not recharged from the operating point. The deck
now holds for the slice's frame, from the sampling edge to the clk_b rise of slot 4.

**Second attempt.** Reads 1.0 and 1.3 ns after trk's rise agreed at tt, but at ss_cold gave 76.5
and 58.1 ohm (`signoff sim signoff/params_probe.toml model --corner ss_cold --samples 0`), and the
run failed as it must. The gate boosts more slowly there: the switch reached 263 ohm 0.75 ns after
trk's rise, 75 ohm at 1.0 ns and 56.7 ohm from 1.5 ns on. The reads are now 1.8 and 2.2 ns after
the rise, which gives 41.9 ohm at tt and 56.7 ohm at ss_cold, nominal.

The switch thus conducts well only 1.0 ns (tt) to 1.5 ns (ss_cold) after trk's rise, a quarter to
a third of `t_trk`, which the parameter list does not carry.
