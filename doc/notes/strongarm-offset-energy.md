# strongarm: offset set by the latch nmos as much as by the input pairs

**Seen.** benches/offset.sp with mismatch (scratch runs through the kit's mismatch libraries,
seeds 1-12, tt), cell with 20/0.5 um input devices and 4/0.13 um latch nmos: offset sigma about
2.3 mV (cmpA over 12 seeds), max_pair_mv above 10 mV in 2 of 12 seeds and one search out of range.
The same runs with mismatch on one device group only (mm_ok=0 on the others): input pairs alone
1.15 mV (Pelgrom: 3.9 mV.um / sqrt(10 um2) = 1.23 mV), latch nmos alone 2.1 mV, latch pmos alone
0.2 mV.

**Cause.** The latch nmos (XM3, XM4) turn on once xn, xp have fallen by about one threshold; from
then on their threshold difference competes with xn - xp. The gain from the input to xn - xp at that
moment is only about 3.4-3.7 (probed: a 10 mV source in series with one latch nmos gate moved the
trip point by 2.7-2.9 mV for every sizing tried; a weaker tail raised it to 4.4 at 0.9 ns at
ss_cold, 40/0.25 um inputs to 4.0 at 0.86 pJ). A 4/0.13 um device has 5.4 mV of Vt sigma, the pair
7.6 mV, so 2.1 mV at the input.

**Fix.** Latch nmos of 11/0.25 um (2.75 um2: about 0.9 mV at the input; 8/0.35 matched as well but
regenerated slowly at ss_hot, see strongarm-reset-memory.md). Input pairs of 30/0.5 um (15 um2 per
half device, 1.0 mV). Three seeds through `signoff sim ... offset --corner tt --samples 3`:
max_pair_mv 2.10, 4.82, 3.97 mV. Twelve seeds of the 8/0.35 version (scratch, tt): sigma about
1.6 mV, max_pair_mv at most 5.8 mV.

**Trade (energy against offset).** The plan's 1.2 mV sigma is not reached: it would take about
30 um2 per input device and about 6 um2 per latch nmos, about 1.1 pJ per firing. The energy target
of 0.4 pJ is not reached either: benches/comparator.sp at tt gives 0.89 pJ. Split of the charge per
firing at tt (scratch, one supply per device group, 15 um2 inputs): tail precharge 139 fC, xn/xp
reset 221 fC (input channels, drain junctions, latch nmos sources), on/op reset 49 fC, latch pmos
70 fC, output buffers 236 fC (180 fC of it the 150 fF strobe load), SR latch and q 19 fC. With
10 um2 inputs and 4/0.13 latch nmos the total was 0.65 pJ at 2.3 mV sigma; with 8 um2 inputs
0.64 pJ. The 150 fF strobe load alone costs 0.22 pJ of the 0.4 pJ target; each fF less saves
1.4 fJ per firing at tt.
