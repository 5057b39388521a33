# dac_driver: strobe-to-move delay misses the loop budget

Budget (Architecture §3): from the comparators' strobes, SR latch and selection 0.25 ns, driver
0.15 ns, DAC settling 0.7 ns: 1.1 ns from the last strobe (0.85 ns from sel).

Seen (benches/driver.sp through `signoff sim ... driver --corner C`): t_loop_ns 1.33 at tt, and
at ss_cold / ss_hot some moves do not settle inside the 2.08 ns window at all. Node crossings of
vdda/2 in the S1 MID -> UP move, ss_hot, first working design (single-finger devices):

| event | t (ns) | step |
|---|---|---|
| last strobe (dpm) | 2.517 | |
| sel | 2.811 | 294 ps in phase_gen (strobe load kept small) |
| lub (latch U set by the nmos write) | 2.895 | 84 ps |
| lu (pmos write waits for selb) | 3.063 | 168 ps |
| TG gate logic out | 3.182 | 119 ps |
| gnc (TG nmos gate, 64u) low | 3.396 | 214 ps, two-stage taper |
| vref pmos gate low | 3.636 | 240 ps: sense, NOR3, inverter |
| botp1 through 0.6 V | 3.840 | |

Attempts, each run at tt and ss_hot:
1. Transmission-gate trees onto set lines with selb pull-downs and NOR set-reset latches; sel
   folded into a NAND3 with the strobes: tt 1.7-2.1 ns, MID never reached (the NOR4 latch
   reset side and 0.4u-0.5u gates, about 60-100 ps per stage at tt).
2. Latches as cross-coupled inverters written by nmos stacks (sel, s_k, u_k): the 1.2u latch
   pmos fought the three-high write stack; at ss_hot the latch did not flip at all.
3. Set/reset lines precomputed by AOI gates from the strobes (ready before sel), latch written on
   both nodes (nmos via sel, pmos via selb), sel from one OAI222 in phase_gen: t_sel 177 ps at
   tt (from 313), t_loop 1.46 ns at tt.
4. pmos in 2.5 um fingers (doc/notes/dac_driver-finger-width.md): t_loop 1.33 ns at tt.

Cause of what is left: about eight gate stages between the last strobe and a moving plate
(sel, latch write, the turn-off of the old switch through its taper, the gate sense and the
turn-on of the new one through its taper), each 50-100 ps at tt and up to twice that at ss_cold
(the NOR3/NOR4 pmos stacks at 1.08 V, -40 C are the slowest), plus the S1 transmission gate's
large gate (64u). The break-before-make sensing at the big gates is inherently two tapers deep.

Not done yet (next steps): take the turn-off of each switch from the latch node that the nmos
write moves first (lub for the vcm gate, lu for the vref gate) instead of waiting for selb's pmos
write; drive selb as early as sel (its own chain from the OAI222); NAND forms in place of the
NOR3/NOR4 pmos stacks for the turn-on gates at ss_cold; a bootstrapped vcm gate for S1 (R7) to
shrink the 64u nmos and its taper.

## Second round (decode in phase_gen, 50-device driver)

The outcome is decoded once in phase_gen (s_k = two strobes ANDed, sb_k its complement) and each
driver selects by four 1 um transmission gates per bit: no sel in the loop, no latch write.
Figures from `signoff sim signoff/rovlane_sar.toml driver --corner tt,ss_cold,ss_hot,ff_hot -j 2`,
counted from the later of the two strobes that decide the outcome:

| corner | t_s_ps | t_up_s1 | t_mid_s1 | t_mid_s3 | t_loop_ns |
|---|---|---|---|---|---|
| tt | 90 | 1.00 | 1.01 | 0.64 | 1.01 |
| ss_cold | 137 | 1.42 | 1.93 | 1.62 | 1.95 |
| ss_hot | 139 | 1.41 | 1.56 | 1.10 | 1.57 |
| ff_hot | 67 | 0.76 | 0.80 | 0.49 | 0.80 |

Crossings at tt, S1, MID -> UP (vdda/2 unless said): cmpM 2.51, s3 2.60, nU 2.66, uB 2.83,
botp1 0.6 V at 3.00 ns, then ~0.45 ns to settle to 3.9 mV. The 0.85 ns target at the slow corners
is missed: the forward inverter's slow edge (the skew that keeps vref off until the vcm nmos is
off) costs ~0.15 ns, and the vcm returns at ss_cold are R7 (doc/notes/dac_driver-tg-ss_cold.md).

## Third round (boost rail, 38 transistors)

From s_k the vcm gate is two stages deep (storage, then am's NOR on the boost rail) and the vref
gate two (storage, inverter). t_loop_s_ns, counted from s_k, is 0.979 at ss_cold, 0.956 at ss_hot,
0.821 at tt and 0.684 at ff_hot, with six S1 elements moving together. The budget is 1.0 ns. The
runs are in doc/notes/dac_driver-boost-rail.md.

## Fourth round (MSB move from the outcome line)

The bench now also times the top-plate residue from s_k (t_res_msb_ns for the 48-unit MSB move,
t_res_s_ns for the worst move). With 2u selection gates at S1 and wider S1 and S2 switches and gate
drivers, t_res_msb_ns is 0.702 ns at ss_hot and 0.695 ns at ss_cold (0.942 and 0.912 before), and
t_loop_s_ns 0.697 and 0.778. The runs and the attempts are in doc/notes/dac_driver-msb-move.md.
