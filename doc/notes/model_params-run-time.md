# Model parameters: run time of the block runs

The plan gives a model run 25 s of one core for the offset search, the other block runs and the
model together (rovlane-sar: architecture and budgets, section 6). The block runs alone take 23
to 25 s, so the budget is missed.

| deck | tt (s) | ss_cold (s) |
|---|---|---|
| array | 3.4 | 2.2 |
| phase_gen | 2.0 | 2.0 |
| driver | 4.0 | 4.1 |
| comparator (the offset bench's search) | 12.6 | 11.4 |
| kick | 3.3 | 3.1 |
| all | 25.3 | 22.8 |

These are from `signoff sim signoff/params_probe.toml model --corner tt --samples 0` and the same
at ss_cold, a scratch configuration that lists the model bench, each run alone on the shared
machine (load about 3 on 8 cores). Repeated runs of one deck vary by up to 1.3 s (the array deck
took 2.1 to 3.4 s at tt), and each deck spends about 1 s loading its netlist.

**Attempts.**

1. The first driver deck held phase_gen, PWL strobes and candidates and a 2 ps step limit, and
   took 35 to 40 s. Without phase_gen, with the outcome line and candidates as smooth edges that
   add no breakpoints, and with a 100 ps step limit it takes about 4 s.
2. The phase_gen deck first took 10.3 s for four firings, because ngspice lowers trtol to 1 for the
   whole circuit once XSPICE bridges are present. With `set xtrtol=7`, one firing and reltol 1e-3
   (which moved its figures by less than 0.2 %) it takes about 2 s.
3. Cheaper measurements that were tried and dropped because they were wrong: the kick read from
   decision times (model_params-kick.md); reltol 1e-3 in the kick deck, whose searches then read
   -1.88 and +1.89 mV against +1.11 and -1.11 mV; reltol 1e-3 in the driver deck, which moved
   `tau_s3` by 12 %; and the driver's load as its measured capacitances instead of the extracted
   array, which saved 1 s but lost 1.5 % of an S1 move's vref charge (the coupling between an
   element's p and n plates, which always move in opposite directions).

The best figures are 25.3 s at tt and 22.8 s at ss_cold for the block runs alone. Half of that
is the offset bench's own search, which the model must repeat exactly
(model_params-offset-replica.md), so a shorter model run needs a shorter offset bench.
