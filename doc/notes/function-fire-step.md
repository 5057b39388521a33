# The residue step at each firing is the comparators' own

The function bench was first made to print the change of each DAC's residue from just before a
firing to the rise of the outcome line that moves the DAC next, as the settling figure. At tt it
read 101 mV, on the first firing of the conversion of -0.992 V, and 0.4 mV on the last firing of
the same conversion (`signoff sim signoff/rovlane_sar.toml function --corner tt`, schematic, the
first circuit's cells). The step is already 77 mV 150 ps after the firing and is about 11 % of the
residue in every cycle, so it is not settling. When a comparator enters evaluation its tail falls
to ground and its input devices leave depletion; the side whose gate is high draws channel charge
from its floating plate and the other side does not. The step is reversed when the comparators
reset, it does not change the sign of a residue, and so it does not move a decision at its
threshold.

The settling figure (settle_err_mv) is therefore taken before the firing: the residue's movement
over the last 200 ps before each firing, scaled by 1 / (exp(0.5) - 1) = 1.54, which is the
remaining error of a single-pole tail with a time constant up to 0.4 ns, the slowest tail seen in
the first circuit. The literal figure is still printed as fire_step_mv and judges nothing.
