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
