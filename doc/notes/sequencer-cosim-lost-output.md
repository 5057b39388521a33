# Sequencer deck: a candidate that never reached its pin

## Fault

The first function run of the registered candidates (`signoff sim signoff/rovlane_sar.toml
function --corner tt`, schematic blocks, extracted array) converted the code-centre input of 63
to 15: the MSB transition of that conversion did not happen. The candidate pins that the previous
conversion's decision 4 sets to the MSB state (cand0 among them) stayed low from 142.3 to 159.0 ns,
so decision 1 selected nothing. The sequencer itself had set them: the same RTL in Icarus, driven
by the run's own clk_b, dec, k1 and k0 edges, sets cand0 at that decision's dec (145.83 ns). That
dec rose 7 ps before clk_b did.

## Cause

ngspice's d_cosim queues the inputs of a time step and runs the sequencer on them once the step is
accepted, one input time after the other. When an input's outputs can leave within the instance's
delay, it sends them at once and notes them as sent; when the next input of the same step also
changes outputs, the second send marks every output it does not change as unchanged, and so
withdraws the first input's outputs. They never reach the pins, and since the instance only sends
what the sequencer changes, they stay lost. dec and clk_b's rise are the only inputs that both
change outputs (the candidates, the frame). At typical dec now comes 0.80 to 1.05 ns after the
firing, beside clk_b's rise at 1.04 ns, and in that run the two shared a step. A larger instance
delay (100 ps instead of 50) changed nothing, as the same code came out. At the slow corners dec
comes 0.2 ns or more after clk_b's rise, at ff_hot 0.28 ns or more before it, longer than the
benches' largest step (90 ps).

## Fix (in the deck only)

rtl/sar_seq.sp gives dec, k1 and k0 their own input bridge. At typical it is 400 ps longer than
the others', and flow/bridge_delays.py takes the 400 ps off the candidates' output buffers, so the
pins keep the routed timing while every dec edge reaches the instance 0.16 to 0.41 ns after a clk_b
rise. The instance's delay is 100 ps, over the benches' largest time step, so that an output
always leaves in the step that made it.

## Runs

| deck | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| one input bridge, delay 50 ps: bad_codes | 1 (63 converts to 15) | 0 | 0 | 0 |
| one input bridge, delay 100 ps: bad_codes | 1 (the same) | 0 | 0 | 0 |
| own bridge for dec, k1 and k0, 400 ps longer at typical: bad_codes | 0 (startup 1, settle 0.35 mV) | as above: the deck is the same there | | |
