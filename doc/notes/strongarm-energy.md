# strongarm: energy per firing about 3x the plan

**Seen.** benches/comparator.sp at tt: energy_pj = 1.04 pJ per firing (cmpA's own vdda, including
its 150 fF strobe load and 10 fF q load). Scratch split of the charge per firing (tt, first sizing):
tail precharge 0.20 pC, xn/xp/on/op reset 0.51 pC, output buffers 0.20 pC (0.18 pC of it the
150 fF load), latch 0.02 pC. Architecture §5 plans 0.35 mW for three comparators at about 4 firings
per 12.5 ns, i.e. about 0.36 pJ per firing; 1.04 pJ gives about 1.0 mW for the three.

**Cause.** The four 30/1 um input devices (Cox*W*L about 0.4 pF each, probed: gate-source/drain
charge 0.39 pF per device below 0.3 V of source/drain, 35 fF in depletion) go into inversion every
evaluation once the tail and the integration nodes fall; each reset returns about 0.1 pC per device
to vdda. The 150 fF strobe load alone costs 0.17-0.22 pC per firing. Tried: a current-limited
tail (2/0.13, 1/0.13, 1/0.3) -- slower than 1 ns at ss_cold and no decision within the phase; a tail
stopped by nor(dp, dn) after the decision -- by then the channel charge has already been drawn
(x nodes at 0.3 V 0.35 ns into evaluation), saving < 10 %.

**Second sizing.** Input devices 30/0.5 um (15 um2 per half device, half the gate charge of 30/1),
tail switch 10/0.13 um: benches/comparator.sp at tt gives energy_pj = 0.89 pJ (latch nmos enlarged
for offset, see strongarm-offset-energy.md, which also has the new split of the charge).

**Open.** 0.89 pJ is still more than twice the 0.4 pJ target: three comparators at four firings a
conversion take about 0.85 mW, so the power row (sine.power_mw <= 0.9 mW at tt) cannot hold with
the other blocks' budgets. What is left to trade is plan-level: the 150 fF strobe load (0.22 pJ of
any sizing), or the offset budget (10 um2 inputs and small latch nmos gave 0.65 pJ at 2.3 mV sigma).

**Real strobe loads and the cascoded cell.** Since the outcome decode moved into phase_gen, dp and
dn drive about 28 fF (cmpA, cmpB) and 48 fF (cmpM), and the comparator bench now loads them so.
With these loads the first cell took 0.72 pJ a firing at tt (scratch run of the bench). The
cascodes that cure the kickback (strongarm-kickback.md) add the precharge of four drain nodes,
and the strobe buffers were cut to 3/1.5 um. Three attempts at the 0.5 pJ budget, each a scratch
run of the bench at tt:

1. The cascoded cell with 3/1.5 um buffers: 0.78 pJ (t_1mv_ns 0.41 ns at tt, 0.670 ns at ss_cold).
2. The same with a 6/0.13 um tail switch: 0.77 pJ, and 0.48 ns at tt, so the tail stays 10 um.
3. The same with 24/0.5 um input devices: 0.71 pJ, at about 12% more input-pair offset, which
   the offset row cannot spare, so the inputs stay 30/0.5 um.

The budget is missed. The best figure of the cell as it stands is 0.78 pJ a firing at tt. Most of
the charge is the precharge of the tail and the input drains after the input channels have
formed, so the next step is less input area once the pre-latch gain is raised.

**This round.** The offset work (strongarm-offset-sources.md) changed the tail to 8/0.13 um, added
the on/op equalizer and widened the strobe buffer pmos to 4 um. The comparator bench at tt (the
bench's deck run outside the sign-off tool, no mismatch) now gives energy_pj = 0.790 pJ, 0.01 pJ
more than before, because the wider buffer pmos and the equalizer add charge that the weaker tail
does not save. Two cuts seen in the scratch decision-time runs at ss_cold, where the cell takes
0.571 pJ, were not kept: cascodes of 5/0.13 um gave 0.528 pJ but 9 % more offset, and a 6/0.13 um
tail gave 0.549 pJ but 0.786 ns. The budget of 0.5 pJ at tt stays missed after the three attempts
above and these two, and the best figure of the cell that keeps the other budgets is 0.79 pJ.

**Fourth round.** Input devices of 42/0.7 um (twice the area, for the offset at ff_hot, see
strongarm-offset-sources.md) raised the energy to 1.01 pJ a firing at tt
(`signoff sim signoff/rovlane_sar.toml comparator --corner tt`, schematic), from 0.79 pJ. The
extra charge is that of the larger input channels, drawn every firing.
