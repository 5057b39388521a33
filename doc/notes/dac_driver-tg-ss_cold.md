# dac_driver: return to vcm from vref at ss_cold (Design review R7)

First round. Seen: benches/driver.sp at ss_cold (`signoff sim signoff/rovlane_sar.toml driver --corner
ss_cold`): every MID move (t_mid_sN_ns, t_dm_sN_ns for N = 1, 2, 3) missed its band within the
2.08 ns window. The plate coming down from vref (p side in UP -> MID) crawled: botp1 0.82 V at
6.0 ns, 0.69 at 6.2, 0.57 at 6.5, 0.55 at 6.6 (strobe at 4.60 ns); the plate coming up from vss
settled in about 0.2 ns but overshot vcm by ~20 mV, because the slow side's current into vcm
flows through rcm (50 ohm) and lifts the shared vcm node.

Second round (50-device cell, single-finger vcm nmos 64/24/8u, pmos 8/4/2u), same command:
t_mid_s1_ns 1.93, t_mid_s2_ns 1.74, t_mid_s3_ns 1.62 at ss_cold (1.56 / 1.33 / 1.10 at ss_hot,
1.01 / 0.83 / 0.64 at tt). The logic is not what is slow: at ss_cold the S3 vcm nmos gate is at
0.9 V 0.72 ns after cmpM's strobe, and botp3 then goes 1.0 -> 0.71 V in 0.3 ns and 0.71 -> 0.53 V
in the next 0.9 ns, while botn3 (coming up from vss) is at 0.49 V within 0.4 ns.

Cause: coming down from vref the nmos has its source on vcm: at 1.08 V, -40 C its overdrive is
~0.1 V, so it saturates at ~0.1 V across and carries tens of uA where the 10 mV probe (64u:
144 ohm) promises a resistance; the pmos has its source on the plate and loses its drive as the
plate nears 0.5 V. Doubling every vcm nmos (128/48/24u, pull-downs and pull-up doubled too) gave
t_mid_s1_ns 1.76 and t_mid_s3_ns 1.29 at ss_cold for twice the energy per move (710 fJ at S1):
not kept.

Fix (not done): a gate boosted to vcm + vdda for an nmos used only when the plate comes down from
vref (its source is then the vcm side, so gate-source = vdda and gate-drain <= vdda by
construction), or a pmos gate at vcm - vdda for the p side; the state bits tell the direction.
It costs a boost capacitor and its switches on every element: a count and an energy to weigh
against the slice's budget.

Third round: the vcm nmos gate now sits on a fixed 1.30 V rail, and the vcm pmos is gone
(doc/notes/dac_driver-boost-rail.md). At ss_cold t_mid_s1_ns is 1.092 and t_dm_s1_ns is 1.112
from the strobe, with six S1 elements returning at once.
