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
