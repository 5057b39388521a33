# Whole slice: the function bench ran out of time (8 minutes) with the first-cut drivers

**Seen.** `signoff sim signoff/rovlane_sar.toml function --corner tt` with the first cut of every
block: "ngspice had not finished after 8 minutes". A 4 ns slice of the same deck, run by hand with
`rusage all`: 14,588 circuit equations, 1,614 transient iterations in 116 s, matrix load (device
evaluation) 108 s of it. The first-cut dac_driver held 194 transistors (18 drivers: about 3,500 of
the slice's 3,750). A bench of 500 lone sg13_lv_nmos measured about 14 us per device per Newton
iteration (the kit's PSP through OSDI), so the slice cost about 52 ms an iteration; the deck's
`.tran 5p` also capped every step at 5 ps (ngspice's TMAX defaults to the print step).
`.option klu` made it slower (347 s against 154 s for the 4 ns slice).

**Cause.** Device count, not the solver: every PSP instance is evaluated at every iteration.

**Fix.** A driver of about 40 transistors, with the outcome decoded once in phase_gen for all 18
drivers (doc/design.md); benches give `.tran` a TMAX (fourth argument) that resolves the edges
without forcing 5 ps steps. The run budgets (function under 4 minutes, sine under 12) are then
checked on the slice again; see doc/design_review.rst.

**Second round.** With the 50-transistor drivers (about 1,090 devices in the slice) the function
bench took 16.4 minutes at tt and the sine bench 120 minutes. Two more causes, both fixed:
- The sine deck's dot `.meas` lines made ngspice's batch mode run the whole 890 ns analysis a
  second time after the `.control` block's `run` (a 20 ns RC deck shows it: two "Doing analysis"
  lines with a `.meas`, one without). Its measures now sit in the `.control` block.
- ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE devices (the sequencer's
  bridges) are present ("Reducing trtol to 1 for xspice 'A' devices"); `set xtrtol=7` keeps
  the default. On a 40 ns slice of the function deck: 4,025 Newton iterations against 6,626.
The figures after both changes are in doc/design_review.rst and the README.
