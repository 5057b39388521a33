# The revised slice at ss_cold

The revised slice (drawn array extracted, four compensation elements, the 38-device driver on its
boost rail, the cascoded comparator, cmpM alone in the MSB cycle, and the capture on the outcome
line with a candidate latch) converted every code-centre input at tt, ss_hot and ff_hot in the
function bench, but not at ss_cold, and its sine there fell below the specification's 38 dB
(`signoff sim signoff/rovlane_sar.toml function|sine --corner C`, extracted array):

| variant | function bad_codes ss_cold | sine ss_cold (dB) | sine tt, ss_hot, ff_hot (dB) |
|---|---|---|---|
| msb held until decision 1 is captured | 9 | not run | not run |
| msb in slot 0 only, latch opened when dec falls, first comparator | 0 | 36.2 | 43.4, 42.5, 42.7 |
| the same, comparator of the second round | 0 | 30.4 | 43.7, 42.4, 42.3 |
| latch open while clk_b is high | 1 | not run | not run |

The cause is the time from a firing to the sequencer's capture at ss_cold. The comparator clock,
a decision, the decode and dec's four gates take about 1.1 ns for a large input and 1.5 ns for a
1 mV one, so dec rises after clk_b has risen, and the capture bench's t_fast_ps shows the outcome
lines of a 50 mV decision rising 0.81 ns after the firing. Waiting for dec's fall before opening
the candidate latch then brought the next candidates 0.5 to 0.6 ns after the next firing, so a
fast next decision selected the previous cycle's state, and the latched drivers kept it. The
first circuit's drivers corrected such a move once the right candidates came; the revised ones
hold what they took. In the sine run at ss_cold one conversion of 64 (twice mirrored, at
+-0.336 V) came out 4 to 7 LSB off, enough for the 6 dB loss.

With dec two gates after k1 and k0 and the latch open while clk_b is high, every code-centre input
converted at every corner, but the sine at ss_cold still gave 34.4 dB (43.7 tt, 42.4 ss_hot, 42.3
ff_hot). The revised blocks are therefore kept in the project's history and the slice stays on the
first circuit's comparator, drivers, phase_gen and sequencer, with the unit array simulated from
its schematic and estimated wire loads, until the ss_cold case is understood. The next step is a
sine run at ss_cold that records the comparators' strobes, dec and the candidate lines around the
conversions that go wrong, to see whether a decision reaches the drivers after clk_b has risen.
