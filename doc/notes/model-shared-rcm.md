# Model: settling through a shared rcm made the split threshold narrow

The driver figures of model/params.py come from runs in which each driver has its own vref and vcm
sources, so the model adds the sharing of rref and rcm by the elements that move at once. The
first version added both: each class's time constant grew by the shared resistance times the
capacitance of the other plates moving to the same reference. At tt (nominal seed, params.txt from
a model/params.py run) this gave a DNL of 0.29 LSB on the ramp, at codes 51 and 76, against
0.18 LSB without the sharing. Those codes sit at the split threshold of the second cycle, reached
by returning two or three S1 elements of each DAC to vcm, whose six plates made about 200 ps of
extra time constant through rcm.

That figure was wrong. An element returning to vcm moves its two plates in opposite directions,
so their currents cancel in rcm, and what is left moves vcm for both sides of a DAC alike, which
the comparators do not see. Only vref is shared in a way that reaches the differential: every
plate moving to vref draws from it in the same direction. The model now adds rref times the
capacitance of the other plates moving to vref, and nothing for rcm. The DNL at tt then came back
to 0.18 LSB, which the neighbour kick of the same parameters accounts for (0.04 LSB with the kick
set to zero).
