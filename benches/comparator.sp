comparator bench: strongarm on the DAC top plates at one corner
.include cells/strongarm.sp

.param tper=2.08333n thalf=1.04167n t0=1n dmv=0.525m att=0.93 lsb=14.5 spacing=16
Vdd vdda 0 {vdd}
Vddl vddl 0 {vdd}
Vc06 c06 0 0.6
Voff coff 0 0

* loads
.subckt ldstrobe in vddl vss
* decode inputs in phase_gen (two NAND2 and the OAI222, about 22 fF) and wire
XN o in vss vss sg13_lv_nmos w=3.7u l=0.13u as=1.26p ad=1.26p ps=8.08u pd=8.08u
XP o in vddl vddl sg13_lv_pmos w=7.3u l=0.13u as=2.48p ad=2.48p ps=15.28u pd=15.28u
XW in vss cparasitic c=6f
.ends ldstrobe
.subckt ldstrobem in vddl vss
* cmpM's strobes enter two outcomes each (about 42 fF) and wire
XN o in vss vss sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
XP o in vddl vddl sg13_lv_pmos w=14u l=0.13u as=4.76p ad=4.76p ps=28.68u pd=28.68u
XW in vss cparasitic c=6f
.ends ldstrobem
.subckt ldq in vddl vss
* the sequencer's input bridge, about 10 fF
XN o in vss vss sg13_lv_nmos w=1.7u l=0.13u as=0.578p ad=0.578p ps=4.08u pd=4.08u
XP o in vddl vddl sg13_lv_pmos w=3.4u l=0.13u as=1.156p ad=1.156p ps=7.48u pd=7.48u
.ends ldq
* comparators with their real loads
.subckt cmpld ia ib ja jb clk dp dn q vd vddl vss
XC ia ib ja jb clk dp dn q vd vss strongarm
XLP dp vddl vss ldstrobe
XLN dn vddl vss ldstrobe
XLQ q vddl vss ldq
.ends cmpld
.subckt cmpldm ia ib ja jb clk dp dn q vd vddl vss
XC ia ib ja jb clk dp dn q vd vss strongarm
XLP dp vddl vss ldstrobem
XLN dn vddl vss ldstrobem
XLQ q vddl vss ldq
.ends cmpldm
* DAC top plate, its level through 1 Gohm
.subckt plate top bot lvl
XC top bot cap_cmim w=40.4u l=40.4u
Rdc top lvl 1e9
.ends plate
* clock driver standing for phase_gen's last stage
.subckt clkdrv clkin clkc vdda vss
XN clkc clkin vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XP clkc clkin vdda vdda sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
.ends clkdrv
Vclkb clkin 0 PULSE({vdd} 0 {t0-15p} 30p 30p {thalf-30p} {tper})

* input capacitance
* One top-plate node carries cmpA's two halves and one half of cmpM, held in reset, and is stepped
* by 10 mV at 0.15, 0.6 and 1.05 V (charge over step).
Vci gi 0 PWL(0 0.15 1n 0.15 1.03n 0.16 2.5n 0.16 2.53n 0.6 4n 0.6 4.03n 0.61 5.5n 0.61 5.53n 1.05 7n 1.05 7.03n 1.06)
Vcin gin 0 PWL(0 1.05 2.5n 1.05 2.53n 0.6 5.5n 0.6 5.53n 0.15)
XCIA gi gin gi gin coff dci1 dci2 dci3 vdda vddl 0 cmpld
XCIM gi gin c06 c06 coff dci4 dci5 dci6 vdda vddl 0 cmpldm

* decision time and energy
* cmpA on its own supply. The bottom nodes move by +-dmv in mid-reset before each firing (about
* +-0.5 mV at the gates, 1 mV differential), the sign swapped every firing.
Vbp bps 0 PWL(0 {vcm} 0.3n {vcm} 0.33n {vcm+dmv} 2.6n {vcm+dmv} 2.63n {vcm-dmv} 4.68n {vcm-dmv} 4.71n {vcm+dmv} 6.77n {vcm+dmv} 6.8n {vcm-dmv})
Vbn bns 0 PWL(0 {vcm} 0.3n {vcm} 0.33n {vcm-dmv} 2.6n {vcm-dmv} 2.63n {vcm+dmv} 4.68n {vcm+dmv} 4.71n {vcm-dmv} 6.77n {vcm-dmv} 6.8n {vcm+dmv})
Rbp bps bp1 {rcm}
Rbn bns bn1 {rcm}
XPP1 gp1 bp1 c06 plate
XPN1 gn1 bn1 c06 plate
XCK1 clkin clk1 vdda 0 clkdrv
Vea vdda_a 0 {vdd}
XA1 gp1 gn1 gp1 gn1 clk1 dp1 dn1 q1 vdda_a vddl 0 cmpld
XM1 gp1 gn1 c06 c06 clk1 dpm1 dnm1 qm1 vdda vddl 0 cmpldm
XB1 c06 c06 c06 c06 clk1 dpb1 dnb1 qb1 vdda vddl 0 cmpld

* full scale, both polarities
Vfh fh 0 1.05
Vfl fl 0 0.15
Vbf bf 0 {vcm}
XPP2 gp2 bf fh plate
XPN2 gn2 bf fl plate
XCK2 clkin clk2 vdda 0 clkdrv
XA2 gp2 gn2 gp2 gn2 clk2 dp2 dn2 q2 vdda vddl 0 cmpld
XM2 gp2 gn2 c06 c06 clk2 dpm2 dnm2 qm2 vdda vddl 0 cmpldm
XPP3 gp3 bf fl plate
XPN3 gn3 bf fh plate
XCK3 clkin clk3 vdda 0 clkdrv
XA3 gp3 gn3 gp3 gn3 clk3 dp3 dn3 q3 vdda vddl 0 cmpld
XM3 gp3 gn3 c06 c06 clk3 dpm3 dnm3 qm3 vdda vddl 0 cmpldm

* kickback between comparators
* Six sets of both plate pairs (2.6 pF each) with all three comparators, each running a binary
* search of its victim's trip point (benches/comparator_kick.py reads it). cmpA is the victim with
* A near its trip point and B at +-2 spacing LSB, so that cmpM decides +-spacing; cmpM is the victim
* with A and B at +-spacing LSB around its trip point. The idle sets hold the neighbours in reset.
* The search moves its command x (1 V = 1 mV at the gates) against the victim's decision in a
* window of each reset phase; the neighbour terms ramp in before the first firing, because the
* operating point does not pass a bottom-plate offset to a floating top plate. The strobe loads
* here are linear, to keep the run short.
Bwin win 0 V=(((time+6.213333e-9)*1e9-2.08333333*floor((time+6.213333e-9)/2.08333333e-9)) < 0.5) ?
+ pow(sin(6.28318531*((time+6.213333e-9)*1e9-2.08333333*floor((time+6.213333e-9)/2.08333333e-9))),2)
+ : 0
Bstep step 0 V=time < 1.5e-9 ? 0 : 6.4*pow(0.5, floor((time*1e9-1.5)/2.08333333))
Rstep step 0 1e6
Bramp ramp 0 V=time < 0.1e-9 ? 0 : (time > 0.6e-9 ? 1 : 0.5-0.5*cos(3.14159265*(time*1e9-0.1)/0.5))
Rramp ramp 0 1e6
.subckt kplate top bot drv
XC top bot cap_cmim w=41.6u l=41.6u
Rb bot drv {rref}
Rdc top c06 1e9
Vc c06 0 0.6
.ends kplate
.subckt kickset clkin win step ramp q tap tan tbp tbn clk clka clkm clkb vdda vddl
+ followa=1 followb=0 extraa=0 extrab=0 victima=1 victimm=0
XCK clkin clk vdda 0 clkdrv
XPAP tap bap dap kplate
XPAN tan ban dan kplate
XPBP tbp bbp dbp kplate
XPBN tbn bbn dbn kplate
XA tap tan tap tan clka dpa dna qa vdda 0 strongarm
XM tap tan tbp tbn clkm dpm dnm qm vdda 0 strongarm
XB tbp tbn tbp tbn clkb dpb dnb qb vdda 0 strongarm
XLPA dpa 0 cparasitic c=28f
XLNA dna 0 cparasitic c=28f
XLQA qa 0 cparasitic c=10f
XLPM dpm 0 cparasitic c=48f
XLNM dnm 0 cparasitic c=48f
XLQM qm 0 cparasitic c=10f
XLPB dpb 0 cparasitic c=28f
XLNB dnb 0 cparasitic c=28f
XLQB qb 0 cparasitic c=10f
Bq q 0 V={victima}*v(qa)+{victimm}*v(qm)
Cx x 0 1n
Rx x 0 1e9
Bx 0 x I=-1n*v(step)*v(win)/0.25n*tanh(40*(v(q)/{vdd}-0.5))
Bdap dap 0 V={vcm}+({followa}*v(x)+{extraa}*v(ramp))/2/{att}/1000
Bdan dan 0 V={vcm}-({followa}*v(x)+{extraa}*v(ramp))/2/{att}/1000
Bdbp dbp 0 V={vcm}+({followb}*v(x)+{extrab}*v(ramp))/2/{att}/1000
Bdbn dbn 0 V={vcm}-({followb}*v(x)+{extrab}*v(ramp))/2/{att}/1000
.ends kickset
XKAP clkin win step ramp q_a_pos k1ap k1an k1bp k1bn clkk clkk clkk clkk vdda vddl kickset
+ followa=1 followb=0 extraa=0 extrab={2*spacing*lsb} victima=1
XKAN clkin win step ramp q_a_neg k2ap k2an k2bp k2bn clkk2 clkk2 clkk2 clkk2 vdda vddl kickset
+ followa=1 followb=0 extraa=0 extrab={-2*spacing*lsb} victima=1
XKAI clkin win step ramp q_a_idle k3ap k3an k3bp k3bn clkk3 clkk3 0 0 vdda vddl kickset
+ followa=1 followb=0 extraa=0 extrab={2*spacing*lsb} victima=1
XKMP clkin win step ramp q_m_pos k4ap k4an k4bp k4bn clkk4 clkk4 clkk4 clkk4 vdda vddl kickset
+ followa=1 followb=1 extraa={spacing*lsb} extrab={-spacing*lsb} victima=0 victimm=1
XKMN clkin win step ramp q_m_neg k5ap k5an k5bp k5bn clkk5 clkk5 clkk5 clkk5 vdda vddl kickset
+ followa=1 followb=1 extraa={-spacing*lsb} extrab={spacing*lsb} victima=0 victimm=1
XKMI clkin win step ramp q_m_idle k6ap k6an k6bp k6bn clkk6 0 clkk6 0 vdda vddl kickset
+ followa=1 followb=1 extraa={spacing*lsb} extrab={-spacing*lsb} victima=0 victimm=1

.tran 5p 17n

* Measurements sit in .control: a par() expression in .meas, or a source sensing the floating gate
* nodes, stops the operating point. The m_ prefixes keep results from shadowing node names.
.control
run
let vh = v(vdda)[0]/2
let vd = v(vdda)[0]
* input capacitance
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
* decision time and energy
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
* full scale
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

* kickback table
let vd_a_pos = v(k1ap)-v(k1an)
let vd_a_neg = v(k2ap)-v(k2an)
let vd_a_idle = v(k3ap)-v(k3an)
let vd_m_pos = (v(k4ap)-v(k4an)+v(k4bp)-v(k4bn))/2
let vd_m_neg = (v(k5ap)-v(k5an)+v(k5bp)-v(k5bn))/2
let vd_m_idle = (v(k6ap)-v(k6an)+v(k6bp)-v(k6bn))/2
set wr_singlescale
set wr_vecnames
wrdata comparator_kick.dat v(vdda) v(clkk) vd_a_pos v(q_a_pos) vd_a_neg v(q_a_neg) vd_a_idle v(q_a_idle) vd_m_pos v(q_m_pos) vd_m_neg v(q_m_neg) vd_m_idle v(q_m_idle)
.endc
.end
