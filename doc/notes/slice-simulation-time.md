# Whole slice: simulation time

## First cut

`signoff sim signoff/rovlane_sar.toml function --corner tt` with the first cut of every block ran
out of its 8 minutes. A 4 ns slice of the same deck, run by hand with `rusage all`, had 14,588
circuit equations and took 116 s for 1,614 transient iterations, 108 s of it in the matrix load
(device evaluation). The first-cut dac_driver held 194 transistors, so the 18 drivers made about
3,500 of the slice's 3,750. A bench of 500 lone sg13_lv_nmos measured about 14 us per device per
Newton iteration (the kit's PSP through OSDI), about 52 ms an iteration for the slice. The deck's
`.tran 5p` also capped every step at 5 ps, because ngspice's TMAX defaults to the print step.
`.option klu` made it slower (347 s against 154 s for the 4 ns slice).

The cost is the device count rather than the solver, because every PSP instance is evaluated at
every iteration. The driver went down to about 40 transistors, with the outcome decoded once in
phase_gen for all 18 drivers, and the benches give `.tran` a TMAX (its fourth argument) that
resolves the edges without forcing 5 ps steps.

## Second round

With drivers of 50 transistors (about 1,090 devices in the slice) the function bench took 16.4
minutes at tt and the sine bench 120 minutes. Two more causes were found and fixed.

The sine deck's dot `.meas` lines made ngspice's batch mode run the whole 890 ns analysis a second
time after the `.control` block's `run`. A 20 ns RC deck shows it, with two "Doing analysis" lines
when a `.meas` is present and one without. The measures now sit in the `.control` block.

ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE devices such as the sequencer's
bridges are present ("Reducing trtol to 1 for xspice 'A' devices"), and `set xtrtol=7` keeps the
default. On a 40 ns slice of the function deck that took 4,025 Newton iterations against 6,626.
The run times after both changes are in doc/design_review.rst and the README.

## Third round: faster solver settings

The revised slice on the extracted array was run with other solver settings on the same decks, all
on one core at tt while six to seven other runs shared the machine's eight cores, so the times
compare only roughly (`signoff sim signoff/rovlane_sar.toml function|sine --corner tt -j 1`,
wall time from /usr/bin/time).

| setting | function (s) | sine (s) | codes and SNDR |
|---|---|---|---|
| trap, reltol 1e-3 (the decks' own) | 595 | 2202 | 42.69 dB |
| trap, reltol 2e-3 | 468 | | the same function figures within 0.01 mV |
| trap, reltol 1e-3, vntol 1e-5, abstol 1e-10 | 560 | | |
| trap, reltol 2e-3, vntol 1e-5, abstol 1e-10 | 448 | 1727 | 5 of 64 codes differ by one, 42.96 dB |
| the same with a 200 ps TMAX | 573 | | |
| gear, maxord 2, reltol 2e-3, vntol 1e-5, abstol 1e-10 | 768 | | |

The fastest setting cut the sine run by about a fifth, but it moved five codes and the SNDR by
0.27 dB, more than the 0.2 dB allowed, so the decks keep trap at reltol 1e-3. Gear was slower than
trap and a longer TMAX gained nothing. The run budgets (function 5 minutes, sine 20) therefore
stay open; the device count, mostly the 18 drivers, is the lever left.
