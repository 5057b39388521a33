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

**Cascoded cell, ff_hot.** With one cascode per half device (strongarm-kickback.md) and the real
strobe loads in benches/offset.sp, 40 seeds at ff_hot (the offset bench's deck with the kit's
mismatch libraries, seeds 1-40, two runs at a time outside the sign-off tool) gave offset sigma
2.29 mV (cmpA), 1.85 mV (cmpB) and 2.10 mV (cmpM at zero spacing). max_pair_mv exceeded 7.8 mV in
three seeds (7.82, 9.06, and 9.26 in a seed whose cmpM search also ran out of its reach). The
first cell had reached 9.12 mV with five seeds above 7.8 mV. Each run took 19-22 s on the shared
machine. The pre-latch gain has not been raised yet, so the sigma budget of 1.5 mV is still missed.

**Raised gain, ff_hot.** With the 8/0.13 um tail, the on/op equalizer and 4/1.5 um strobe buffers
(strongarm-offset-sources.md), benches/offset.sp with its wider searches, seeds 1 to 40 at ff_hot
(the deck with the kit's mismatch libraries, two runs at a time outside the sign-off tool) gave
offset sigma 1.98 mV (cmpA), 1.70 mV (cmpB) and 1.89 mV (cmpM at zero spacing). Every search ran
in range. max_pair_mv exceeded 7.8 mV in one seed only, seed 14 with 9.21 mV, where cmpA sits at
-6.29 mV. The next largest was 7.35 mV. The sigma budget of 1.5 mV is still missed.
The same runs at ss_cold gave 1.20, 1.04 and 1.21 mV, with max_pair_mv at most 6.74 mV.
At ss_hot they gave 1.43, 1.16 and 1.37 mV, with max_pair_mv at most 7.38 mV (seed 14). The 40
seeds at tt were not run with this cell.
