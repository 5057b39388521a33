# strongarm: memory of the previous decision at ss_hot

**Seen.** `signoff sim signoff/rovlane_sar.toml offset --corner ss_hot --samples 0` (no mismatch,
so every offset should be near 0) with on/op reset pmos 2/0.13 um, buffer nmos 2/0.13 um and latch
nmos 8/0.35 um: offset_mp2_mv = -0.57 mV against offset_m0_mv = 0.14 mV, the +2 LSB search ran out
of range, search_range_ok = 0. Waveforms of that run: a firing 0.4 mV below the trip point still
went to dp (0.94 ns), the next (0.6 mV below) stayed undecided to the end of the phase with dp and
dn both near 0.4 V; on and op sat together at 0.40 V for 0.4 ns with xn, xp at 0.01 V.

**Cause.** Two effects. (1) Incomplete reset: 0.3 ns before the next firing dp was still at 0.16 V
(2 um buffer nmos on 150 fF at ss_hot) and on, op were 6 mV apart (2 mV at the firing), so the
previous decision biased the next by about 0.5 mV at the input. (2) Slow regeneration once xn, xp
are near ground: the latch nmos have about 0.4 V of gate drive, the 2 um latch pmos carry the
regeneration into on/op loaded by the 8/0.35 um latch gates: tau about 88 ps (0.75 ns for 1 mV,
0.87 ns for 0.25 mV at ss_hot).

**Fix.** On/op reset pmos 4/0.13 um and buffer nmos 3/0.13 um (the same ss_hot run: every offset
within 0.15 mV of 0, search_range_ok = 1); latch nmos 11/0.25 um and latch pmos 3/0.13 um: tau
about 69 ps at ss_hot (0.68 ns for 1 mV, 0.77 ns for 0.25 mV). benches/comparator.sp checks 1 mV
only; a sub-millivolt figure at ss_hot would catch this regression.
