# Model parameters: charge measurement of the array

**First attempt.** Each port of the extracted array was ramped by 10 mV over 100 ps, and the
current of every holding source in the middle of the ramp, over the slope, gave the capacitances.
With the comparators (in reset) and the bootstraps (in hold) on the top plates, the two directions
of a pair differed by up to 1.9 fF (tt, seed 1, scratch ngspice run with the corner's header), and
the current kept flowing after a top plate's ramp had ended. The comparators' input charge settles
through their reset devices for several hundred ps, so a current read during the ramp misses part
of it.

**Fix.** The charge of each source is integrated by the simulator itself (a current-controlled
source into 1 pF) over the whole slot of each step, 0.8 ns for a top plate and 0.15 ns for a
bottom plate. The pairs then agreed within 0.008 fF, and a top plate's load settled within 0.4 of
its slot. The integrators first hung on 1e15 ohm, where the sources' picoamperes of leakage put
them at kilovolts at the operating point; they now hang on 1e9 ohm, which takes nothing
measurable from a step within its slot.

At tt, nominal (`signoff sim signoff/params_probe.toml model --corner tt --samples 0`), an S1
element measures 623.8 to 625.4 fF, an S2 element 156.4 fF, an S3 element 39.1 fF and the
termination 49.0 fF, and each top plate carries 225 to 226 fF that is not an element: the
comparators' idle inputs and the pass devices' junctions (138.5 fF a plate) and 87 fF of the
array's own wiring. `model/params.py` fails the run when a pair's two directions differ by more
than 0.5 fF.
