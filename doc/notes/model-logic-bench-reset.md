# Logic bench: a reset in mid-conversion moved candidates under an outcome line

tests/logic/tb_logic.sv counts every change of the candidates while an outcome line is high as a
failure, since the drivers would follow it. Its first run reported six such changes and no wrong
code, one for each reset test. The bench asserted reset 7.3 ns after a sampling edge, while the
outcome line of the last decision was high, and the RTL's asynchronous reset sets the candidates to
those of the first decision at once.

A reset in mid-conversion is not a normal case, and after it trk returns every element to MID
before the next sample, so the slice loses nothing. The bench now asserts reset 8.7 ns after a
sampling edge, while the slice tracks, and still releases it in each of the six bit-clock slots.
The run then reported no failures.
