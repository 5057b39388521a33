# offset bench: two ss_cold seeds ran out of the cmpM search's reach

**Seen.** `signoff sim signoff/rovlane_sar.toml offset --corner tt,ss_cold,ss_hot,ff_hot --samples 40`:
at ss_cold, samples 16 and 17 printed search_range_ok = 0, so max_pair_mv carried its +1000 flag
(1005.8 and 1005.9) and the row fails there whatever the offsets are; their nine offsets lie within
-4.6..+1.8 mV (sample 16), so their true max_pair_mv is about 6 mV.

**Cause.** Each cmpM spacing after the first starts from the neighbouring spacing's result with a
short search (reach +-0.7 mV for the 2 and 8 LSB steps, +-3.1 mV for the 8 -> 32 LSB step). The
reaches were set from 12 seeds at tt; at ss_cold the offset moves further between spacings
(sample 16: -1.93 mV at +8 LSB, -4.54 mV at +32), and a search whose decisions all had one sign
is flagged as having hit its edge.

**Fix (next).** Widen the reach of the 8 -> 32 LSB search (one more firing doubles it) or start
each spacing from zero with the full 6-firing search, and keep the run under its budget; the flag
stays, so that a search at its edge can never pass the row.

**Done.** The 40 seeds of the cascoded cell at ff_hot showed two more searches near their edge.
In seed 14 cmpA's own search from zero ended at its reach of 6.3 mV (its offset was about
-7.2 mV), and one change from +2 to +8 LSB at ff_hot was 0.53 mV against a reach of 0.7 mV. The
searches from zero now start at 6.4 mV (seven firings, reach 12.7 mV), the 2 to 8 LSB steps at
0.8 mV (four firings, reach 1.5 mV) and the 8 to 32 LSB steps at 3.2 mV (six firings, reach
6.3 mV), all ending at 0.1 mV. The bench fires 40 times instead of 34. With the earlier cell,
seed 14 at ff_hot then ran in range and gave max_pair_mv = 9.02 mV, and seed 1 gave 9.11 mV
(scratch runs of the new deck).
