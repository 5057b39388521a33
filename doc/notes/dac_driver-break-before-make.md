# dac_driver: break-before-make by skew, where it was thin

Measure: benches/driver.sp prints shoot_ua, the largest min(|I_a|, |I_b|) over the switch pairs of
one side that must never conduct together (vref-vss, vref-vcm, vss-vcm) over all moves.

Seen, in order (each `signoff sim signoff/rovlane_sar.toml driver --corner C`, or a scratch copy
of that run with the same header):
1. am = NOR3(nU, nD, hz) straight on 2 x 64u vcm nmos, 2u pull-down nmos: shoot_ua 316 at tt. am
   took 0.25 ns to fall from 0.9 to 0.3 V while the forward inverter had already turned the vref
   pmos on (vref -> vcm through the still-open transmission gate).
2. Feedback tried: uB = NAND2(nU, amb), so the vref pmos waits for the vcm pmos to be off:
   t_up_s1_ns went from 0.94 to 1.40 at tt, and the keeper (reading uB) pulled nU back low when
   the strobes fell before amb had risen (S1 nU fell at 3.30 ns). Not kept.
3. Present cell (am pulled down at stage 1 by nmos gated by nU, nD, hz; pull-up pmos released by
   amb at stage 2; vref pmos on through the forward inverter's weak nmos): with 6u pull-downs at
   S1, shoot_ua 2.9 at ss_hot, 0.16 at ss_cold, but 95 at ff_hot (1.32 V): am fell to 0.6 V only
   at 2.80 ns while uB was already at 0.6 V at 2.74 ns; the 10u pull-up pmos held am up until amb
   rose.
4. Pull-downs 10u / 4u / 1.6u (S1 / S2 / S3): shoot_ua 2.7 (tt), 0.26 (ss_cold), 2.5 (ss_hot),
   13 (ff_hot). With the pull-up also cut to 8u: 9.8 at ff_hot but t_mid_s1 +25 ps; not kept.

Cause of what is left: the vcm nmos' turn-off (stage 1, against the pull-up until stage 2) and the
vref pmos' turn-on (stage 1, slow edge) start from the same node; at ff_hot the pull-up pmos is
strongest relative to the pull-down. The peak lasts tens of ps: ~13 uA for ~30 ps is ~0.4 fC
against ~250 fC that an S1 move takes from vref.

Not done: feedback that costs no speed would be a vref gate that waits for am (a NAND of nU and
NOT am: +2 devices a bit, and a stage on every vref turn-on).

Third round (38-transistor cell, doc/notes/dac_driver-boost-rail.md): the bench also prints
shoot_ref_ua, which counts the pairs with the vref switch only. It is 0.003, 0.37, 0.07 and
0.42 uA at ss_cold, ss_hot, tt and ff_hot. shoot_ua is now a vss-to-vcm overlap on entry into MID
(176, 160, 67 and 53 uA). Its cause and two attempts that did not close it are in that note.
