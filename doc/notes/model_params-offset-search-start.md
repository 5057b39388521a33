# Model parameters: the offset bench's cmpA and cmpB searches start at -6.3 mV

In the comparator deck, which is the offset bench line for line, cmpA's and cmpB's first firing
saw about -6.4 mV at their gates instead of 0 (tt, seed 1: the gate differential 40 ps before
firing 0 was -6.43 mV). The bench's update window also opens from 0.04 to 0.54 ns, before the first
firing at 1 ns, while the SR latches still hold their operating point (q about 0.675 V at tt),
which the integrators read as a decision, and the step of the first firing (6.4 mV) is already in
force then. cmpM's searches are not affected, because their steps are zero until 16 ns.

So the searches of cmpA and cmpB cover -19 to +6.4 mV rather than -12.7 to +12.7 mV. An offset
above +6.4 mV would end at the edge with every decision low, and the bench's range check, which
compares the final command with 12.6 mV, would pass it and print about 6.5 mV. `model/params.py`
checks the decisions of each search instead and fails the run in that case. The cure belongs in
the bench (no step in the stpa schedule before t0), and it changes the bench's search, so the
comparator deck follows it only when the bench does.

The cure is now in both decks: stpa is zero before 1.0 ns, so the first window carries no step and
both searches start from 0 with a reach of +-12.7 mV. At ff_hot over the 40 seeds the offset row
gave 9.207 mV at seed 14 after the change, against 9.21 before (`signoff sim
signoff/rovlane_sar.toml offset --corner ff_hot`, schematic).
