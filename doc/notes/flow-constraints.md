# Flow: three faults in the sequencer's first constraints

The constraints (flow/sar_sequencer.sdc) were first written with `set_propagated_clock` for
every clock. The flow's floorplan step then ran its setup repair with the clock nets still
unbuffered: the latch enable's net alone drives 119 latches, and the repair chased a -1.06 ns
path at cand[143] for minutes. Clocks are now ideal until the clock tree is built, as the flow
expects, and the timing script propagates them after it reads the constraints.

dec's rise moves from one decision to the next, which the constraints express as a setup
uncertainty between dec and dec. Applied to the whole clock, it also struck k1 and k0, which
are captured by the same edge that comes with them, and the clock tree step found 416 failing
endpoints at -0.94 ns. k1 and k0 now count from a virtual clock on dec's edge (outcome), so the
spread applies only between one capture and the next.

The multicycle on the code register first selected its flip-flops with `is_sequential`, which
OpenROAD's timer does not know, so the typical and fast sessions stopped with an error. They are
now selected by cell name and Liberty cell. The first flow session also took dec's earliest
rise from the fast corner while its latest came from the slow one, which made a hold check on
the code register fail by 0.42 ns that no single corner has. The flow's own session now takes
dec's timing from slow only.
