# dac_driver: the vcm switches turned on late through a three-high pmos stack

Seen (second round, 46-device cell with am = NOR3(nU, nD, hz) straight on the two vcm nmos gates,
2 x 64u at S1): benches/driver.sp at tt (`signoff sim signoff/rovlane_sar.toml driver --corner tt`)
printed t_mid_s1_ns 1.20 and t_dm_s1_ns 1.19, t_mid_s3_ns 0.76. Node crossings at tt, S1, UP -> MID:
nU falls through 0.6 V at 4.75 ns, am (the vcm nmos gate, ~175 fF) reaches 0.6 V at 5.07 and 0.9 V
at 5.16 ns: ~0.3-0.4 ns in the three-high pmos stack. A stack of 12u devices loaded nU and nD with
~15 fF each and still rose in ~0.2 ns; reading the vss gates uD, dD on the stack instead of nU, nD
(stack of 12u at S1) gave t_mid_s1_ns 1.26.

Cause: the pull-up of a NOR3 is three pmos in series (about a third of one device's current,
~170 uA/um at tt mid-rail for one), and the vcm nmos gates are the largest load in the cell
(1.4 fF per um of nmos gate: 175 fF at S1). Sizing it up loads the storage nodes that the 1 um
selection gates must write.

Fix: amb = NAND3(uB, dB, NOT hz) (low in MID only) drives the vcm pmos gates and ONE pull-up pmos
of am; am's pull-down stays three parallel nmos gated by nU, nD, hz (stage 1). The vcm nmos now
turn on at stage 3 after a write, after the vref (stage 1) and vss (stage 2) switches are off.
After it: t_mid_s1_ns 0.97-1.01 at tt, t_mid_s3_ns 0.62-0.64 (same bench and command). Cost:
+6 devices (the NAND3 and an hz inverter, against the NOR3's pmos stack), 50 in all.

Also tried: a switch joining botp and botn in MID (doc/notes/dac_driver-mid-short.md).
