# offset bench: run time, operating point and measurement traps

**Seen (first cut).**
1. `signoff sim ... offset --corner tt` (without --samples) ran all 40 mismatch samples of the row
   in parallel and timed out each at 2 minutes. Use `--samples 0` for the nominal run.
2. The operating point failed (gmin and source stepping), silently replaced by a transient one,
   whenever a `.meas` used `par('...')` on the gate nodes, or a B or E source sensed the floating
   gate nodes; with `.ic` on the gate nodes as well. Plain `find v(node)` measures and
   measurements in a `.control` block (vectors) keep the operating point.
3. In `.control`, a `meas` result named like a node (tn4, tp3) shadows `v(node)`: measures there use
   an m_ prefix.
4. The first cut's bench (7-firing searches from a fixed start, 64 periods, 116 PSP devices) took
   57 s at tt against 12 s.

**Seen (second cut, comparators on the top plates).**
5. Profile (perf, tt): 70 % of the run is the PSP model's evaluation; B sources cost nothing
   measurable. KLU was slower than the default solver, `bypass` changed nothing.
6. Every breakpoint (the PULSE clock's four corners, PWL schedules) cost about ten time steps of
   femtoseconds each (seen in the time vector); the clock and all schedules are now B sources in
   time with smooth edges, which add no breakpoints.
7. A scratch copy of the bench with `method=trap` took 40 % fewer iterations but moved one offset by
   0.38 mV and ran a search out of range (seed 1, tt); trtol 80 ran a search out of range (seed 2);
   trtol 100 and 150 moved max_pair_mv by 0.2-0.4 mV. trtol 60 moved each offset by at most
   0.18 mV against trtol 3 with a 10 ps step limit (two seeds, tt, 0.05 mV search steps).
8. With 12 mismatch seeds, the change of cmpM's offset from one spacing to the next was at most
   0.12 mV (0 to 2 LSB), 0.31 mV (2 to 8), 1.53 mV (8 to 32): each spacing's search starts from the
   previous spacing's result and needs only 3-5 firings.

**Now.** 34 firings (searches of 6, 6 and 3 to 5 firings), linear 150 fF / 10 fF loads,
trtol 60: about 13800 Newton iterations. Through signoff (tt, ss_cold, ss_hot, ff_hot, no mismatch,
two runs at a time, three to four other simulations on the 8 cores): 12.0, 12.4, 14.3, 12.2 s of
analysis; three mismatch samples at tt: 13.5, 11.7, 12.7 s. The best rate seen here, about
0.8 ms per iteration, gives about 11 s.

**Open.** The 12 s per run is not met with margin (about 11 s at best, 12-16 s with the machine
shared). A further cut needs fewer PSP devices (the three comparators are 84 devices; the SR
latch and q buffer are 30 of them) or fewer firings (the two searches from 0 take 12 of 34).

**Wider searches.** The searches now take 40 firings (offset-search-reach.md), and the cell has one
more device, so the run is longer. Scratch runs of the deck at ff_hot with mismatch, two at a time
with other simulations on the machine, took 16 to 22 s each. The 12 s budget is missed. The
figures of one run cannot be traded for time: a reach that is too short flags a seed, and a
coarser last step loses resolution.
