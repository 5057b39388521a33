# strongarm: both strobes rise at ff_hot when the latch regenerates later

**Seen.** In the comparator bench's deck without the kick sets (no mismatch, run outside the
sign-off tool), the cell with latch pmos of 3/0.2 or 4/0.2 um, latch nmos of 16/0.25 um, or strobe
buffer pmos of 5 or 6 um gave a negative t_1mv_ns at ff_hot. The losing strobe of a 1 mV decision
rose to 0.79 to 1.25 V, so dp and dn both rose in one firing. The cell as it stands lets the losing
strobe reach 0.60 V at ff_hot (1.32 V supply), close to the buffers' threshold.

**Cause.** With a 1 mV input, on and op fall together until the latch pmos take over. A weaker or
more loaded latch lets this common fall go deeper, and a strobe buffer with a higher threshold
switches on it. At ff_hot the fall is deepest relative to the buffers' threshold.

**Fix.** None of these sizings was kept. The strobe buffer pmos of 6 um would have bought 10 ps at
ss_cold (0.684 ns against 0.694 ns), which the slower latch pmos needed. A cure would hold the
buffers off until on and op have separated, which is left open.
