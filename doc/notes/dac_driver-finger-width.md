# dac_driver: wide single-finger devices (pmos weak, nmos strong at low overdrive)

Seen: benches/driver.sp at tt (`signoff sim signoff/rovlane_sar.toml driver --corner tt`), S1
MID -> UP settled with a time constant of about 125 ps where a 28u pmos on ~0.5 pF was expected
to give about 60 ps. Probing the device alone (tt, source at vref 1.0 V, body at vdda, gate 0,
drain 0.5 V) gave 1.13 mA for w=28u as one finger against 2.48 mA with ng=4 and 2.53 mA with
ng=14 (on-resistance at 10 mV: 170 ohm one finger, 97 ohm with 14 fingers).

The nmos goes the other way at low overdrive: an nmos passing 0.5 V with its gate at vdd (the
transmission gate to vcm, Design review finding R7) measured at ss_cold 2067 ohm for 10u and 271
ohm for 40u as one finger, but 1133 ohm for 40u as 16 fingers and 4533 ohm for 10u as 4 fingers.
A wide finger has the lower threshold; at 0.58 V of gate drive that decides the resistance. In
strong inversion (the nmos to vss) one finger is also slightly stronger (6u at 0.5 V drain, ss_cold:
1.51 mA one finger, 1.22 mA as 6).

Cause: the kit's PSP models scale with finger width (w/ng); the review's probe (10u, one finger)
was the weak case for the nmos.

Fix: pmos wider than 3 um are split into an even number of fingers of at most 2.5 um; nmos stay
one finger. as/ad/ps/pd follow the kit's formulas for even finger counts. Both cells
(dac_driver, phase_gen) do this in their inverter helpers and output switches. With it the S1
vref pmos went from 28u to 20u and t_up_s1 at tt from 1.46 ns to 1.20 ns.
