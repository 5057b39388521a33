comparator bench: strongarm on the DAC top plates at one corner
* Prints (each once, echoed from the .control block):
*   cin_idle_ff     capacitance of one top-plate node in reset carrying what it carries in the
*                   slice (cmpA's two input halves plus one half of cmpM), by a 10 mV step at
*                   0.6 V (charge / step): the comparators' share of the top-plate parasitic
*   cin_015_ff, cin_105_ff  the same at 0.15 V and at 1.05 V
*   cin_var_pct     (largest - smallest) of the three, in % of cin_idle_ff: the voltage-dependent
*                   part that the DAC cannot compensate (distortion)
*   t_1mv_ns        clkc rising (vdda/2 at the pins) to dp or dn crossing vdda/2, 1 mV differential
*                   at 0.6 V common mode, worst of a +1 mV firing after a -1 mV one and the reverse
*   vin3_mv, vin4_mv  the gate differential just before those two firings (what the bench applied)
*   t_fs_ns         the same for the MSB full-scale condition (sides at 1.05 and 0.15 V), worst of
*                   both polarities; fs_wrong_v is the peak of the strobe that must stay low
*   energy_pj       charge drawn from cmpA's own vdda per firing times vdda (includes charging its
*                   150 fF strobe load and the SR latch's 10 fF), mean of the two 1 mV firings
* Sources: the gates sit straight on the top plates (Design review, finding R2, fix (a)): each top
* plate is the DAC's 2.45 pF (one cap_cmim, top plate = PLUS) whose bottom node the bench holds
* through rcm; the top plate floats, its DC level set through 1 Gohm (2.5 ms, no droop over the
* run). The 1 mV input is made as the DAC makes it: both bottom nodes move by +-0.525 mV (about
* +-0.5 mV at the gates) in the reset phase before each firing. clkc from a transistor inverter
* standing for phase_gen's last stage (8/16 um), fed by a 30 ps edge. Loads: dp and dn each a 25/50
* um inverter input (about 150 fF, its own supply), q a 1.7/3.4 um inverter input (about 10 fF).
* cin: the node is driven by an ideal source (charge through it is the measurement), the
* comparators held in reset (clkc at 0); the n pins carry the mirror level (1.2 V - level).
* One LSB = 15.625 mV differential at the input; the comparator sees about 0.93 of it.
.include cells/strongarm.sp

.param tper=2.08333n thalf=1.04167n t0=1n dmv=0.525m
Vdd vdda 0 {vdd}
Vddl vddl 0 {vdd}
Vc06 c06 0 0.6
Voff coff 0 0

* ---- loads ------------------------------------------------------------------------------------
.subckt ldstrobe in vddl vss
* 25/50 um inverter input: about 150 fF (18 dac_driver selection inputs plus a gate in phase_gen)
XN o in vss vss sg13_lv_nmos w=25u l=0.13u as=8.5p ad=8.5p ps=50.68u pd=50.68u
XP o in vddl vddl sg13_lv_pmos w=50u l=0.13u as=17p ad=17p ps=100.68u pd=100.68u
.ends ldstrobe
.subckt ldq in vddl vss
* 1.7/3.4 um inverter input: about 10 fF (the sequencer's input bridge)
XN o in vss vss sg13_lv_nmos w=1.7u l=0.13u as=0.578p ad=0.578p ps=4.08u pd=4.08u
XP o in vddl vddl sg13_lv_pmos w=3.4u l=0.13u as=1.156p ad=1.156p ps=7.48u pd=7.48u
.ends ldq
* a comparator with its real loads
.subckt cmpld ia ib ja jb clk dp dn q vd vddl vss
XC ia ib ja jb clk dp dn q vd vss strongarm
XLP dp vddl vss ldstrobe
XLN dn vddl vss ldstrobe
XLQ q vddl vss ldq
.ends cmpld
* a DAC top plate: 2.45 pF cap_cmim to the bottom node bot; DC level from lvl through 1 Gohm
.subckt plate top bot lvl
XC top bot cap_cmim w=40.4u l=40.4u
Rdc top lvl 1e9
.ends plate
* clock driver standing for phase_gen's last stage, from an inverted 30 ps edge
.subckt clkdrv clkin clkc vdda vss
XN clkc clkin vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XP clkc clkin vdda vdda sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
.ends clkdrv
Vclkb clkin 0 PULSE({vdd} 0 {t0-15p} 30p 30p {thalf-30p} {tper})

* ---- 1) cin: one node at 0.15, 0.6 and 1.05 V, a 10 mV step at each (1.0, 4.0, 7.0 ns) ----------
Vci gi 0 PWL(0 0.15 1n 0.15 1.03n 0.16 2.5n 0.16 2.53n 0.6 4n 0.6 4.03n 0.61 5.5n 0.61 5.53n 1.05 7n 1.05 7.03n 1.06)
Vcin gin 0 PWL(0 1.05 2.5n 1.05 2.53n 0.6 5.5n 0.6 5.53n 0.15)
XCIA gi gin gi gin coff dci1 dci2 dci3 vdda vddl 0 cmpld
XCIM gi gin c06 c06 coff dci4 dci5 dci6 vdda vddl 0 cmpld

* ---- 2) t_1mv_ns and energy_pj: cmpA (own supply) and cmpM's half a on one pair of top plates ----
* bottoms at vcm for the operating point, then +-dmv, the sign swapped in mid-reset before each firing
Vbp bps 0 PWL(0 {vcm} 0.3n {vcm} 0.33n {vcm+dmv} 2.6n {vcm+dmv} 2.63n {vcm-dmv} 4.68n {vcm-dmv} 4.71n {vcm+dmv} 6.77n {vcm+dmv} 6.8n {vcm-dmv})
Vbn bns 0 PWL(0 {vcm} 0.3n {vcm} 0.33n {vcm-dmv} 2.6n {vcm-dmv} 2.63n {vcm+dmv} 4.68n {vcm+dmv} 4.71n {vcm-dmv} 6.77n {vcm-dmv} 6.8n {vcm+dmv})
Rbp bps bp1 {rcm}
Rbn bns bn1 {rcm}
XPP1 gp1 bp1 c06 plate
XPN1 gn1 bn1 c06 plate
XCK1 clkin clk1 vdda 0 clkdrv
Vea vdda_a 0 {vdd}
XA1 gp1 gn1 gp1 gn1 clk1 dp1 dn1 q1 vdda_a vddl 0 cmpld
XM1 gp1 gn1 c06 c06 clk1 dpm1 dnm1 qm1 vdda vddl 0 cmpld
XB1 c06 c06 c06 c06 clk1 dpb1 dnb1 qb1 vdda vddl 0 cmpld
* firings: 1 (+1 mV), 2 (-1 mV), 3 (+1 mV after -1 mV), 4 (-1 mV after +1 mV)

* ---- 3) t_fs_ns: full scale, both polarities (top plates at 1.05 and 0.15 V, floating) ----------
Vfh fh 0 1.05
Vfl fl 0 0.15
Vbf bf 0 {vcm}
XPP2 gp2 bf fh plate
XPN2 gn2 bf fl plate
XCK2 clkin clk2 vdda 0 clkdrv
XA2 gp2 gn2 gp2 gn2 clk2 dp2 dn2 q2 vdda vddl 0 cmpld
XM2 gp2 gn2 c06 c06 clk2 dpm2 dnm2 qm2 vdda vddl 0 cmpld
XPP3 gp3 bf fl plate
XPN3 gn3 bf fh plate
XCK3 clkin clk3 vdda 0 clkdrv
XA3 gp3 gn3 gp3 gn3 clk3 dp3 dn3 q3 vdda vddl 0 cmpld
XM3 gp3 gn3 c06 c06 clk3 dpm3 dnm3 qm3 vdda vddl 0 cmpld

.tran 5p 9.3n

* ---- measurements (in .control: a par() expression inside .meas, or a sensing source on the
* ---- floating gate nodes, stops the operating point; m_ prefixes keep meas results from
* ---- shadowing node names)
.control
run
let vh = v(vdda)[0]/2
let vd = v(vdda)[0]
* 1) cin at 0.15, 0.6 and 1.05 V
meas tran m_q1 integ i(Vci) from=0.95n to=2.4n
meas tran m_q2 integ i(Vci) from=3.95n to=5.4n
meas tran m_q3 integ i(Vci) from=6.95n to=8.4n
let cin_015_ff = -m_q1/0.01*1e15
let cin_idle_ff = -m_q2/0.01*1e15
let cin_105_ff = -m_q3/0.01*1e15
let cmax = cin_015_ff
if cin_idle_ff > cmax
  let cmax = cin_idle_ff
end
if cin_105_ff > cmax
  let cmax = cin_105_ff
end
let cmin = cin_015_ff
if cin_idle_ff < cmin
  let cmin = cin_idle_ff
end
if cin_105_ff < cmin
  let cmin = cin_105_ff
end
let cin_var_pct = 100*(cmax-cmin)/cin_idle_ff
* 2) t_1mv_ns, energy_pj
meas tran m_tc3 when v(clk1)=$&vh rise=3
meas tran m_tc4 when v(clk1)=$&vh rise=4
meas tran m_tp3 when v(dp1)=$&vh rise=2
meas tran m_tn4 when v(dn1)=$&vh rise=2
let d1 = 1000*(v(gp1)-v(gn1))
meas tran vin3_mv find d1 at=5.1n
meas tran vin4_mv find d1 at=7.18n
let ma = m_tp3-m_tc3
let mb = m_tn4-m_tc4
if ma > mb
  let t_1mv_ns = ma*1e9
else
  let t_1mv_ns = mb*1e9
end
meas tran m_qa integ i(Vea) from=4.6n to=8.77n
let energy_pj = -m_qa/2*vd*1e12
* 3) t_fs_ns, fs_wrong_v
meas tran m_tc2f when v(clk2)=$&vh rise=3
meas tran m_tp2f when v(dp2)=$&vh rise=3
meas tran m_tc3f when v(clk3)=$&vh rise=3
meas tran m_tn3f when v(dn3)=$&vh rise=3
let ma = m_tp2f-m_tc2f
let mb = m_tn3f-m_tc3f
if ma > mb
  let t_fs_ns = ma*1e9
else
  let t_fs_ns = mb*1e9
end
meas tran m_wr2 max v(dn2) from=1n to=9.3n
meas tran m_wr3 max v(dp3) from=1n to=9.3n
let ma = m_wr2
let mb = m_wr3
if ma > mb
  let fs_wrong_v = ma*1
else
  let fs_wrong_v = mb*1
end
echo "cin_idle_ff = $&cin_idle_ff"
echo "cin_015_ff = $&cin_015_ff"
echo "cin_105_ff = $&cin_105_ff"
echo "cin_var_pct = $&cin_var_pct"
echo "vin3_mv = $&vin3_mv"
echo "vin4_mv = $&vin4_mv"
echo "t_1mv_ns = $&t_1mv_ns"
echo "energy_pj = $&energy_pj"
echo "t_fs_ns = $&t_fs_ns"
echo "fs_wrong_v = $&fs_wrong_v"
.endc
.end
