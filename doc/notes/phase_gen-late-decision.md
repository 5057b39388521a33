# A late decision at ss_cold, and the comparators' self-timed reset

The revised slice converted every code-centre input at every corner but gave 34.4 dB in the sine
run at ss_cold (`signoff sim signoff/rovlane_sar.toml sine --corner ss_cold`, extracted array).
A fit of a sine to the 64 codes showed a single bad conversion, the first of the record (sampled
at 87.5 ns), 5.2 codes off the fit, while every other code was within 1.3 codes. A rerun of the
same deck that saved the strobes, the outcome lines, dec and some candidate lines showed why.

In its third decision cmpM's input was about 20 uV: DAC A sat 4 units above the held input and
DAC B 4 units below it, so cmpM, at the middle threshold, saw their average. cmpM decided 1.0 ns
after its clock rose, just as clk_b rose and reset it. Its dp rose for 0.23 ns. That short pulse
moved some drivers (DAC B went most of the way to its new threshold, DAC A partly), but s2 hardly
rose and dec did not rise, so the sequencer captured nothing and repeated the decision against the
thresholds it had presented before. The repeated decision compared the input with a DAC that had
already moved, and the code came out 5 LSB low.

The capture bench shows how common such a case is at ss_cold: dec rises 1.34 ns after a 1 mV
decision's firing, which is after clk_b has risen. An input within about 0.1 mV of a threshold
in the second, third or fourth decision is met in roughly one conversion of a hundred there.

The cure is in phase_gen. A comparator clock now falls at clk_b's rise only if its comparators
have decided. A flag per clock is set once they have decided (or while the clock is low), held
while clk_b is high and cleared while it is low, and an aoi21 replaces the nor2 that made the
clock. An undecided comparator goes on evaluating and is reset about one gate after it decides,
so its outcome line always rises fully, the drivers and the sequencer see the same edge, and no
firing is lost. msb reaches the decode through a latch that is held while cmpM evaluates, because
msb falls one flip-flop after clk_b rises and would otherwise cut short a late MSB outcome.

The aoi21's series nmos first had the nor2's width, which delayed the comparators' reset and cut
cand_hold_ps at ff_hot from 17 to -14 ps (capture bench). Twice the nor2's width in each series
device brought it back.

## Waiting for the outcome, not for the comparator

The first version of the flags set each clock's flag once its own comparators had decided. In the
sine run at ss_hot (42.4 dB before, 39.5 dB with those flags) one conversion came out 2.4 codes
off the fitted sine. In its last decision cmpA was metastable for 0.8 ns, both of its strobes
rising slowly together, while cmpM had decided; cmpM's clock fell at clk_b's rise, cmpM reset, and
s2, which needed cmpM and cmpA, fell 0.4 ns after it rose. dec then rose after k1 had started to
fall, and the sequencer captured k = 0 where the drivers had taken k = 2. Both flags are now set
by decb, that is once an outcome line has risen, so no comparator that an outcome needs is reset
before that outcome.

That made the reset after a late decision slower, because the flag's nand3 had a 1u pmos into the
aoi21's 16u nmos (0.5 ns at ss_cold), and the outcome lines of a late decision then lasted past the
next firing (capture bench, ss_cold and ss_hot). The nand3 pmos went to 4u, the n-line pmos of the
decode from 1.5u to 2.5u and the sb-line pmos from 3u to 5u. The capture bench now searches for a
decision's outcome line from 0.2 ns after its firing, because a late outcome can end a few
picoseconds after the next firing, and it takes the hold margin against the time the candidates
actually change (the latch opening or, after a late decision, the capture's own path). The
third-round change of the comparator's reset pmos to 0.2 um was undone, since it slowed this reset
for 0.05 mV of offset.
