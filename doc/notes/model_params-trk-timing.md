# Model parameters: timing of trk and the outcome line in the block decks

**track_en through the sequencer's bridges.** The phase_gen deck gives track_en the sequencer's
delay by passing a clk_b-like edge through the bridge and flip-flop models of `rtl/sar_seq.sp`.
With that edge drawn smooth (no breakpoints), the time from it to trk's rise read 679.6 ps in one
run and 629.3 ps in the next at tt (`signoff sim signoff/params_probe.toml model --corner tt
--samples 0`, before and after an unrelated change to the deck). The input bridge reads its input
only at the simulator's time points, which were 100 ps apart there, so it acted up to one step
late. The edge is now a PWL with a breakpoint at the bridge's threshold, and two runs both gave
629.0 ps and `t_trk` = 3.576 ns at tt.

**The complement of the outcome line.** The first driver deck drove sb3 as the exact complement of
s3. Its outcome-line-to-half-way delay of an S1 element came out 366 ps at tt for a move to MID and
307 ps for a move from MID to UP (scratch ngspice runs with the corner's header), against 302 to
315 ps and 224 ps in the driver bench (`signoff sim signoff/rovlane_sar.toml driver --corner tt`,
read from its table). phase_gen lowers sb_k one gate before it raises s_k, 72 ps ahead at tt, and
the selection gates' pmos then opens first. The phase_gen deck now measures that lead and the
driver deck applies it: 334 to 347 ps and 266 ps at tt. The rest of the difference comes from the
driver deck's held top plate, which the parameter list asks for, where an S1 element moves about a
quarter more charge than on the slice's floating plate.
