# strongarm: where the offset comes from, and the pre-latch gain

## Split of the offset by device group

A scratch cut of benches/offset.sp held cmpA alone on DAC A and searched its trip point in eight
firings (steps 6.4 to 0.05 mV, about 2.3 s a run). Each device group drew its mismatch alone, the
others set to mm_ok = 0, over seeds 1 to 20 at ff_hot with the cell as it stood before this round
(10/0.13 um tail). The rms offsets at the gate nodes were:

| group | devices | rms offset (mV) |
|---|---|---|
| input devices | XM1a, XM1b, XM2a, XM2b | 1.22 |
| latch pmos | XM5, XM6 | 0.87 |
| latch nmos | XM3, XM4 | 0.77 |
| on/op reset pmos | XR3, XR4 | 0.48 |
| cascodes | XC1a to XC2b | 0.36 |
| xn/xp reset pmos | XR1, XR2 | 0.17 |
| strobe buffers, SR latch, q | | 0.14 |
| input drain reset pmos | XR1a to XR2b | 0.03 |
| tail | XMT, XMTP | 0.02 |

With every group on, the same 20 seeds gave 2.23 mV rms (sigma 2.14 mV). The groups add up to about
1.83 mV, and 20 seeds are uncertain by about 16 %. A device set to mm_ok = 0 draws no random
number, so the draws of the other devices move and the groups cannot be compared seed by seed.
Adding a device to the cell moves the draws of every seed in the same way, so seed numbers of runs
before and after such a change are different samples.

Only the input devices and the latch nmos were expected. The latch pmos (3/0.13 um, 3.5 mV of
threshold sigma each) and the on/op reset pmos (4/0.13 um) together explain as much as the latch
nmos. Both act after the input has been amplified, so each is divided by the pre-latch gain.

## Attempts

Each line is the same scratch cmpA search, all mismatch on, seeds 1 to 20 at ff_hot, against the
base cell's sigma of 2.14 mV. The decision times come from a scratch copy of benches/comparator.sp
without the kickback sets, at ss_cold, where the base cell took 0.670 ns.

1. A 2/0.13 um pmos from on to op, gate on clkc: 2.02 mV and 0.667 ns. It evens out what the
   unequal on/op reset devices leave of the previous decision. It stays.
2. Latch pmos 4/0.2 um with equalizers on on/op and xn/xp: 1.97 mV, but 0.688 ns.
3. On/op reset pmos 8/0.13 um: 2.18 mV, no gain.
4. Latch nmos 11/0.35 um: 2.30 mV, worse although the devices are larger.
5. Cascodes 5/0.13 um: 2.34 mV and 0.660 ns. Cascodes 20/0.13 um: 2.11 mV and 0.713 ns, and
   10/0.2 um: 2.21 mV. The cascodes are not the lever.
6. Tail 6/0.13 um, which raises the pre-latch gain by a longer integration at lower overdrive:
   1.90 mV, but 0.786 ns.
7. Tail 8/0.13 um with the on/op equalizer and strobe buffers of 4/1 um, whose higher threshold
   lets dp rise earlier in the regeneration: 1.91 mV, 0.691 ns at ss_cold and 0.656 ns at ss_hot.
   The 1 um buffer nmos misfired in the comparator bench at ff_hot (the second rising edges of dp
   and dn both fell in the same firing, so t_1mv_ns came out negative).
8. As 7 with 4/1.5 um buffers: 0.694 ns at ss_cold and a clean decision at ff_hot (0.300 ns).
   This is the cell now. Tail 9/0.13 um with 3/1.5 um buffers took 0.685 ns.

## Result and what is left

The raised gain is paid for in decision time, and the 0.7 ns budget at ss_cold leaves about 6 ps.
The pre-latch gain cannot be raised further by the tail alone. The next step would be a faster
regeneration (the dead zone of strongarm-latch-deadzone.md), so that the saved time can go to a
longer integration. The input devices then remain the largest part (about 1.2 mV), and they can
only be reduced by area or by a higher gm/Id at the same area, which changes the input
capacitance that the slice's full-scale compensation is trimmed against.

## Third round

The attempts below were screened on the first 14 firings of benches/offset.sp (the searches of
cmpA, cmpB and cmpM at zero spacing), with the kit's mismatch libraries, seeds 1 to 20 at ff_hot,
run outside the sign-off tool. A resized device keeps its random draws, so these seeds compare
the cells seed by seed. The base cell gave offset sigmas of 2.09, 1.94 and 1.62 mV (cmpA, cmpB,
cmpM), and cmpA of seed 14 sat at -6.29 mV. Decision times and input capacitance come from the
comparator bench's deck without the kick sets (no mismatch), where the base cell took 0.694 ns at
ss_cold and 0.300 ns at ff_hot, with cin_idle_ff = 120.75 fF at tt.

1. Latch pmos 4/0.2 um: 2.06, 1.72 and 1.57 mV, 0.708 ns at ss_cold, and a double strobe at
   ff_hot (strongarm-ff_hot-double-strobe.md).
2. Latch pmos 3/0.2 um: 2.06, 1.72 and 1.61 mV, 0.706 ns at ss_cold, and the same double strobe.
3. Input devices 60/0.25 um (the same area at a higher gm/Id): 1.84, 1.62 and 1.47 mV, but
   cin_idle_ff rose by 59 fF (119.7 to 178.4 fF at ss_cold) and the decision took 0.741 ns.
4. Input devices 30/0.7 um: 2.10, 1.88 and 1.52 mV, cin_idle_ff 20.6 fF more and 0.747 ns. With
   a 10/0.13 um tail to win the time back (0.702 ns) the sigmas rose to 2.19, 2.02 and 1.62 mV.
5. Latch nmos 16/0.25 um: 0.722 ns at ss_cold and a double strobe at ff_hot, not screened.
6. On/op reset pmos 4/0.2 um instead of 4/0.13 um: 2.01, 1.89 and 1.56 mV, and the mean
   magnitude of the offsets fell by 0.05 mV seed by seed. The decision took 0.693 ns at ss_cold,
   0.302 ns at ff_hot, 0.663 ns at ss_hot and 0.425 ns at tt, at 0.790 pJ a firing at tt. This
   is the cell now.

Seed 14's cmpA stayed between -5.5 and -6.3 mV in every attempt, so no single group carries it.
In the whole bench its pair is set against cmpM at the largest spacings, where each half pair is
fully switched and cmpM's offset is that of one device against one device, no longer the mean of
two pairs (seed 14: +2.93 mV at +32 LSB against +0.66 mV at zero spacing).

With the cell now, `signoff sim signoff/rovlane_sar.toml offset --corner ff_hot --samples 40 -j 2`
(schematic) gave max_pair_mv 8.92 mV in seed 14, against 9.21 mV before, and 7.35 mV in the next
worst seed (seed 3). The offset sigmas were 1.91, 1.67 and 1.83 mV (cmpA, cmpB, cmpM at zero
spacing). The row stays missed at ff_hot by one seed.

The levers left all cost a budget. The pre-latch gain cannot be raised by the tail or the latch
devices without passing 0.7 ns at ss_cold, and the faster strobe buffers that would buy that time
back fire both strobes at ff_hot. More input area reduces the one-device pairs at the large
spacings, but every 10 % of input length or width adds about 5 to 6 fF of idle input capacitance.

The same command at the other corners (schematic, 40 seeds) gave max_pair_mv 7.31 mV at ss_hot
(seed 14), 6.95 mV at tt (seed 14) and 6.61 mV at ss_cold (seed 20). The offset sigmas were 1.42,
1.16 and 1.37 mV at ss_hot, 1.38, 1.15 and 1.34 mV at tt, and 1.19, 1.05 and 1.23 mV at ss_cold.
`signoff sim signoff/rovlane_sar.toml comparator --corner C` (schematic) gave kick_mv 1.03 mV at tt,
1.12 mV at ss_cold, 0.56 mV at ss_hot and 0.71 mV at ff_hot; t_1mv_ns 0.425, 0.693, 0.663 and
0.302 ns; energy_pj 0.790 pJ at tt; cin_idle_ff 120.75 fF at tt, unchanged.

## Fourth round

A comparator still undecided when clk_b rises now goes on evaluating (cells/phase_gen.sp), so the
decision time at ss_cold and ss_hot may reach about 0.80 ns. This round spent that time on input
area, since at the largest spacings cmpM's offset is one half device against another. Decision
times, input capacitance and the losing strobe's level come from the comparator bench's deck
without the kick sets (no mismatch, run outside the sign-off tool), as in the third round.

1. Input devices 30/1.0 um: 0.835 ns at ss_cold, past the 0.80 ns now allowed, and cin_idle_ff
   171.2 fF at ss_cold against 119.7 fF. Its offset was not run.
2. Input devices 42/0.7 um in four fingers: 0.770 ns at ss_cold and 0.361 ns at ff_hot. The losing
   strobe of a 1 mV decision rose to 0.52 V at ff_hot against 0.60 V before, further from the
   buffers' threshold. This is the cell now.

With this cell, `signoff sim signoff/rovlane_sar.toml offset --corner ff_hot --samples 40 -j 2`
(schematic) gave max_pair_mv 8.17 mV in seed 14, against 8.92 mV before, and 6.34 mV in the next
worst seed (seed 3). Seed 14's cmpA moved from -6.10 to -5.29 mV, but its cmpM at +32 LSB stayed
at +2.88 mV (+2.82 mV before). The offset sigmas were 1.74, 1.51 and 1.64 mV (cmpA, cmpB, cmpM at
zero spacing) against 1.91, 1.67 and 1.83 mV, and cmpM's at +32 and -32 LSB were 2.21 and 2.30 mV
against 2.39 and 2.54 mV. The row stays missed at ff_hot by seed 14.

Twice the input area cut each sigma by about 9 %, not the 29 % it would if the input devices
carried all of it. That fits the split in the first table: with the input devices' share of the
variance halved, 1.83 mV would fall to about 1.61 mV. At +-32 LSB the spread is larger than at zero
spacing and fell no more, which points to the devices after the input pairs, whose share does
not shrink with input area. At ss_hot the +32 LSB sigma barely moved (2.41 to 2.35 mV).

The area has three costs. The idle input capacitance of one top plate rose by about 75 fF, and
its change over the input range (cin_var_pct) from 2.7 to 6.3 % at tt. The energy of a firing rose
from 0.79 to 1.01 pJ at tt. The decision time rose from 0.693 to 0.770 ns at ss_cold.

The same offset command at the other corners (schematic, 40 seeds) gave max_pair_mv 6.62 mV at
ss_hot (seed 6), 6.29 mV at tt (seed 14) and 6.08 mV at ss_cold (seed 6), against 7.31, 6.95 and
6.61 mV before. The offset sigmas were 1.24, 0.99 and 1.17 mV at ss_hot, 1.16, 0.98 and 1.12 mV at
tt, and 0.98, 0.83 and 0.94 mV at ss_cold. `signoff sim signoff/rovlane_sar.toml comparator
--corner C` (schematic) gave kick_mv 0.90 mV at tt, 1.44 mV at ss_cold, 0.42 mV at ss_hot and
0.29 mV at ff_hot; t_1mv_ns 0.488, 0.770, 0.759 and 0.361 ns; energy_pj 1.01, 0.72, 0.79 and
1.48 pJ; cin_idle_ff 195.9, 194.0, 194.8 and 197.7 fF.

The termination of each top plate was trimmed to 48 fF against the old comparators. With 75 fF
more on the top plate it would have to be about -27 fF, so the seven sampling units of the
full-scale compensation can no longer absorb the top plate's parasitic. Another sampling element,
or the old input devices, would be needed for the full scale to hold.

The slice kept the 30/0.5 um inputs because of the full scale and the energy, and it kept the
second round's 4/0.13 um reset pmos too, because the 0.2 um ones slowed the reset that follows a
late decision (doc/notes/phase_gen-late-decision.md). The offset row stays open after four rounds
of recorded attempts: 9.21 mV at ff_hot for the kept cell, 8.92 mV with the third round's reset
pmos and 8.17 mV with the 42/0.7 um inputs.
