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
