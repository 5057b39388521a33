# strongarm: kickback between comparators on the shared top plates

## Measurement

The kick case of benches/comparator.sp holds six sets of both plate pairs (2.6 pF cap_cmim each,
bottom plates through rref) with all three comparators. In each set a binary search finds the
victim's trip point, and benches/comparator_kick.py subtracts the trip point of the same victim
with its neighbours held in reset. cmpA is the victim with DAC A near its trip point and DAC B at
plus or minus 32 LSB, so that cmpM decides plus or minus 16 LSB (the largest spacing of the 2-bit
cycles). cmpM is the victim with A and B 16 LSB above and below its trip point. The budget is
1.8 mV at the gate nodes at every corner.

## First figure

The first cell (one input pair per half, drains straight on the integration nodes xn and xp), with
the real strobe loads, in a scratch copy of the same case (no mismatch): the worst kick was 3.51 mV
at tt, 3.52 mV at ss_cold, 2.78 mV at ss_hot and 3.53 mV at ff_hot, every time with cmpA as the
victim. With cmpM as the victim the kicks stayed below 0.13 mV, because cmpA and cmpB kick DAC A
and DAC B in opposite directions and cmpM averages the two. At tt the kick grows with the
neighbour's input: 0.35 mV at 1 LSB, 2.0 mV at 8 LSB, 3.5 mV at 16 LSB and 5.0 mV at 32 LSB.

## Cause

Waveforms of the last firing at tt show the victim's plate differential swinging by about 4.4 mV
within 40 ps of the clock edge, while cmpM's xn falls 0.8 V ahead of xp. Its half b sees the large
input, so it drags the shared drain node of half a with it. Both half-a devices are still in
saturation at that moment, and the swing recovers once xp has also fallen. The kick in this case is
therefore the gate-drain capacitance of cmpM's half-a devices (about 20 fF effective each) driven
by a drain difference of up to 0.7 V during integration. The channel charge of a device entering
triode is not the main part here.

## Attempts

1. An nmos (2/0.13 um) pulling the losing integration node to ground once the opposite strobe
   rises: 3.55 mV at tt, no change, because the kick is over before the strobe rises.
2. One cascode per side (10/0.13 um, gate on clkc) between the input drains and xn, xp: 3.76 mV at
   tt. Half b's large current pulls the shared drain node down faster than the cascode can supply
   it, so half a's drains still swing.
3. One cascode per half device (10/0.13 um, each half's drains on their own node, precharged to
   vdda in reset by a 1/0.13 um pmos). The drains of half a then carry only half a's nearly equal
   currents. With the cascode gates on clkc the kick was 0.66 mV at tt, but t_1mv_ns rose to
   0.73-0.76 ns at ss_cold. With the gates on vdda the cascodes conduct as soon as the tail
   falls: kick 1.15 mV at tt, 0.87 mV at ss_cold and 1.20 mV at ff_hot (scratch), and t_1mv_ns
   0.670 ns at ss_cold. This is the cell now.

The bench's figures for the cell at every corner are in doc/notes/strongarm-energy.md, beside
the energy and timing of the same runs.

The 11 mV jump of DAC A's residue seen in the slice's function run at tt is not reproduced by this
case with the neighbour 1 LSB away (0.35 mV with the first cell), so this case does not explain
those codes.
