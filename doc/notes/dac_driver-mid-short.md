# dac_driver: a botp-botn short for MID moved the common mode instead

Idea: from UP or DOWN the two plates sit 1 V apart around vcm, so one nmos joining botp and botn
brings them together with no charge from vcm and a time constant R * C / 2 on their difference;
the vcm transmission gates then only hold the common mode and can be small.

Seen: benches/driver.sp at tt (scratch copy of the bench with the short's current in the overlap
pairs, cell with a 40u short and 10u vcm nmos at S1): t_mid_s1_ns 1.43 (against 1.20 without it).
The plates met within a few mV of each other by ~5.3 ns, but at 0.545 V, 45 mV above vcm, and
crept down with the small vcm gates' time constant (0.503 V at 6.1 ns). botp first rose from 1.00
to 1.04 V when its vref pmos turned off (gate-drain overlap of the 20u pmos), and the short's
channel charge on turning on (~30 fC) lifted both plates by another ~30 mV. A 32u short with 32u
vcm nmos gave t_mid_s1_ns 1.13: no better than the plain transmission gates.

Cause: the short injects its channel charge into two floating plates; only the vcm gates can
take it away, and the bench's band (each plate within 1/8 LSB of vcm) needs them fast anyway.

Fix: dropped; the cell keeps one transmission gate to vcm a side (doc/notes/dac_driver-mid-control.md).
