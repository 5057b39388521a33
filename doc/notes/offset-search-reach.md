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
