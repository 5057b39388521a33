offset bench: input-referred offsets of cmpA, cmpB and cmpM (seven A-B spacings) on the top plates
* The three comparators sit straight on the DAC top plates as in cells/sar_analog.sp, each its own
* instance so that each draws its own mismatch: cmpA both halves on A, cmpB both halves on B, cmpM
* half a on A and half b on B. Each top plate is one 2.45 pF cap_cmim whose bottom node the bench
* drives through rref, with its DC level at 0.6 V through 1 Gohm. The clock comes from one
* transistor inverter standing for phase_gen's last stage. The strobe loads are linear estimates
* of phase_gen's decode inputs with wire (28 fF for cmpA and cmpB, 48 fF for cmpM) and 10 fF on q.
*
* Binary searches run by the bench (behavioural sources and integrators, bench only) move a command
* x (mV at the gate nodes, 1 V on an integrator node) by -step * sign(decision) in a window of each
* reset phase, and the bottom plates follow it, settled long before the next firing. The steps
* halve each firing, so the printed offset is the gate differential at the last firing moved by
* the last step (0.1 mV) against its decision. It includes the memory of the previous decision as
* the SAR sees it. Searches, 40 firings in all:
*   firings  0-6   cmpA on A and cmpB on B at once, each from 0, steps 6.4 to 0.1 mV (reach 12.7)
*   firings  7-13  cmpM at spacing 0 (A = B = x) from 0, steps 6.4 to 0.1 mV (reach 12.7)
*   firings 14-16  spacing +2 LSB from the spacing-0 result, steps 0.4 to 0.1 mV (reach 0.7)
*   firings 17-20  +8 LSB from the +2 result, steps 0.8 to 0.1 mV (reach 1.5)
*   firings 21-26  +32 LSB from the +8 result, steps 3.2 to 0.1 mV (reach 6.3)
*   firings 27-39  -2, -8 and -32 LSB in the same way, from the spacing-0 result
* At spacing s (LSB) DAC A carries x + s/2 and DAC B x - s/2, and cmpM trips at the x that equals
* its offset. A search whose decisions all had one sign may have ended at the edge of its reach, so
* it sets search_range_ok = 0 and max_pair_mv carries +1000. One LSB is 15.625 mV at the input and
* about att = 0.93 of it at the gate nodes (14.5 mV), so the bottom plates move by 1/att of each
* command.
*
* The run's cost is the PSP evaluation of its 113 transistors, so the bench saves time points: linear strobe
* loads, no PULSE or PWL source (each breakpoint cost about ten tiny steps) and trtol 60, which
* moved the offsets by at most 0.18 mV against trtol 3 with a 10 ps step limit.
.include cells/strongarm.sp

.param tper=2.08333n thalf=1.04167n t0=1n att=0.93 lsb=14.5
Vdd vdda 0 {vdd}
Vc06 c06 0 0.6

* clock: inverted bit clock into a transistor inverter
* clkin falls (50%) at t0 + n tper and rises at t0 + n tper + thalf; raised-cosine edges of 40 ps
* (10-90% in 24 ps, as a 30 ps linear edge). A B-source in time adds no breakpoints (each breakpoint
* of a PULSE cost about ten tiny time steps here); the numbers are t0 = 1 ns, tper, thalf, 4 tper.
Bclk clkin 0 V=((time*1e9+7.353333)-2.08333333*floor((time*1e9+7.353333)/2.08333333)) < 0.04 ?
+ {vdd}*(0.5+0.5*cos(3.14159265*((time*1e9+7.353333)-2.08333333*floor((time*1e9+7.353333)/2.08333333))/0.04))
+ : (((time*1e9+7.353333)-2.08333333*floor((time*1e9+7.353333)/2.08333333)) < 1.041667 ? 0 :
+ (((time*1e9+7.353333)-2.08333333*floor((time*1e9+7.353333)/2.08333333)) < 1.081667 ?
+ {vdd}*(0.5-0.5*cos(3.14159265*(((time*1e9+7.353333)-2.08333333*floor((time*1e9+7.353333)/2.08333333))-1.041667)/0.04))
+ : {vdd}))
XCKN clkc clkin 0 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XCKP clkc clkin vdda vdda sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* DAC top plates: 2.45 pF each, bottom node driven through rref, DC from 1 Gohm
.subckt plate top drv lvl
XC top bot cap_cmim w=40.4u l=40.4u
Rb bot drv {rref}
Rdc top lvl 1e9
.ends plate
XPAP gap bap c06 plate
XPAN gan ban c06 plate
XPBP gbp bbp c06 plate
XPBN gbn bbn c06 plate

* comparators and their loads
XCA gap gan gap gan clkc dpa dna qa vdda 0 strongarm
XCM gap gan gbp gbn clkc dpm dnm qm vdda 0 strongarm
XCB gbp gbn gbp gbn clkc dpb dnb qb vdda 0 strongarm
XLPA dpa 0 cparasitic c=28f
XLNA dna 0 cparasitic c=28f
XLQA qa 0 cparasitic c=10f
XLPM dpm 0 cparasitic c=48f
XLNM dnm 0 cparasitic c=48f
XLQM qm 0 cparasitic c=10f
XLPB dpb 0 cparasitic c=28f
XLNB dnb 0 cparasitic c=28f
XLQB qb 0 cparasitic c=10f

* search (bench only)
* update window in each reset phase: sin^2 from 1.12 to 1.62 ns after the rising clock edge (area
* 0.25 ns; smooth, so it adds no breakpoints). The phase inside is the time since the window's
* start, in ns, modulo tper (the numbers are t0 = 1 ns, 1.12 ns and 4 tper)
Bwin win 0 V=(((time+6.213333e-9)*1e9-2.08333333*floor((time+6.213333e-9)/2.08333333e-9)) < 0.5) ?
+ pow(sin(6.28318531*((time+6.213333e-9)*1e9-2.08333333*floor((time+6.213333e-9)/2.08333333e-9))),2)
+ : 0
* step of each firing (mV), changed mid-evaluation: stpa for cmpA/cmpB, stpp for cmpM's spacing-0
* and positive spacings, stpn for spacing 0 (again) and the negative spacings
* selab, selp, seln: which commands the DACs carry; spl: the spacing in LSB (changed in the window
* after a search's last firing)
* No step before the first firing: the window before it would read the latches' operating point
* as a decision and start cmpA's and cmpB's searches from -6.4 mV.
Bstpa stpa 0 V=(time*1e9 < 1.0 ? 0 : (time*1e9 < 3.5833 ? 6.4 : (time*1e9 < 5.6667 ? 3.2 : (time*1e9 < 7.7500 ? 1.6 :
+ (time*1e9 < 9.8333 ? 0.8 : (time*1e9 < 11.9167 ? 0.4 : (time*1e9 < 14.0000 ? 0.2 : (time*1e9 <
+ 16.0833 ? 0.1 : 0))))))))
Rstpa stpa 0 1e6
Bstpp stpp 0 V=(time*1e9 < 16.0833 ? 0 : (time*1e9 < 18.1667 ? 6.4 : (time*1e9 < 20.2500 ? 3.2 :
+ (time*1e9 < 22.3333 ? 1.6 : (time*1e9 < 24.4167 ? 0.8 : (time*1e9 < 26.5000 ? 0.4 : (time*1e9 <
+ 28.5833 ? 0.2 : (time*1e9 < 30.6667 ? 0.1 : (time*1e9 < 32.7500 ? 0.4 : (time*1e9 < 34.8333 ? 0.2
+ : (time*1e9 < 36.9167 ? 0.1 : (time*1e9 < 39.0000 ? 0.8 : (time*1e9 < 41.0833 ? 0.4 : (time*1e9 <
+ 43.1667 ? 0.2 : (time*1e9 < 45.2500 ? 0.1 : (time*1e9 < 47.3333 ? 3.2 : (time*1e9 < 49.4167 ? 1.6
+ : (time*1e9 < 51.5000 ? 0.8 : (time*1e9 < 53.5833 ? 0.4 : (time*1e9 < 55.6667 ? 0.2 : (time*1e9 <
+ 57.7500 ? 0.1 : 0)))))))))))))))))))))
Rstpp stpp 0 1e6
Bstpn stpn 0 V=(time*1e9 < 16.0833 ? 0 : (time*1e9 < 18.1667 ? 6.4 : (time*1e9 < 20.2500 ? 3.2 :
+ (time*1e9 < 22.3333 ? 1.6 : (time*1e9 < 24.4167 ? 0.8 : (time*1e9 < 26.5000 ? 0.4 : (time*1e9 <
+ 28.5833 ? 0.2 : (time*1e9 < 30.6667 ? 0.1 : (time*1e9 < 57.7500 ? 0 : (time*1e9 < 59.8333 ? 0.4 :
+ (time*1e9 < 61.9167 ? 0.2 : (time*1e9 < 64.0000 ? 0.1 : (time*1e9 < 66.0833 ? 0.8 : (time*1e9 <
+ 68.1667 ? 0.4 : (time*1e9 < 70.2500 ? 0.2 : (time*1e9 < 72.3333 ? 0.1 : (time*1e9 < 74.4167 ? 3.2
+ : (time*1e9 < 76.5000 ? 1.6 : (time*1e9 < 78.5833 ? 0.8 : (time*1e9 < 80.6667 ? 0.4 : (time*1e9 <
+ 82.7500 ? 0.2 : 0.1)))))))))))))))))))))
Rstpn stpn 0 1e6
Bselab selab 0 V=1 + -1*(time*1e9 < 14.6500 ? 0 : (time*1e9 > 14.8500 ? 1 :
+ 0.5-0.5*cos(3.14159265*(time*1e9-14.6500)/0.2)))
Rselab selab 0 1e6
Bselp selp 0 V=1*(time*1e9 < 14.6500 ? 0 : (time*1e9 > 14.8500 ? 1 :
+ 0.5-0.5*cos(3.14159265*(time*1e9-14.6500)/0.2))) + -1*(time*1e9 < 56.3167 ? 0 : (time*1e9 >
+ 56.5167 ? 1 : 0.5-0.5*cos(3.14159265*(time*1e9-56.3167)/0.2)))
Rselp selp 0 1e6
Bseln seln 0 V=1*(time*1e9 < 56.3167 ? 0 : (time*1e9 > 56.5167 ? 1 :
+ 0.5-0.5*cos(3.14159265*(time*1e9-56.3167)/0.2)))
Rseln seln 0 1e6
Bspl spl 0 V=2*(time*1e9 < 29.2333 ? 0 : (time*1e9 > 29.4333 ? 1 :
+ 0.5-0.5*cos(3.14159265*(time*1e9-29.2333)/0.2))) + 6*(time*1e9 < 35.4833 ? 0 : (time*1e9 > 35.6833
+ ? 1 : 0.5-0.5*cos(3.14159265*(time*1e9-35.4833)/0.2))) + 24*(time*1e9 < 43.8167 ? 0 : (time*1e9 >
+ 44.0167 ? 1 : 0.5-0.5*cos(3.14159265*(time*1e9-43.8167)/0.2))) + -34*(time*1e9 < 56.3167 ? 0 :
+ (time*1e9 > 56.5167 ? 1 : 0.5-0.5*cos(3.14159265*(time*1e9-56.3167)/0.2))) + -6*(time*1e9 <
+ 62.5667 ? 0 : (time*1e9 > 62.7667 ? 1 : 0.5-0.5*cos(3.14159265*(time*1e9-62.5667)/0.2))) +
+ -24*(time*1e9 < 70.9000 ? 0 : (time*1e9 > 71.1000 ? 1 :
+ 0.5-0.5*cos(3.14159265*(time*1e9-70.9000)/0.2)))
Rspl spl 0 1e6
* integrators: x -= step * sign(q) over one window; sign from q at its rails
Cxa xa 0 1n
Rxa xa 0 1e9
Bxa 0 xa I=-1n*v(stpa)*v(win)/0.25n*tanh(40*(v(qa)/{vdd}-0.5))
Cxb xb 0 1n
Rxb xb 0 1e9
Bxb 0 xb I=-1n*v(stpa)*v(win)/0.25n*tanh(40*(v(qb)/{vdd}-0.5))
Cxp xp 0 1n
Rxp xp 0 1e9
Bxp 0 xp I=-1n*v(stpp)*v(win)/0.25n*tanh(40*(v(qm)/{vdd}-0.5))
Cxn xn 0 1n
Rxn xn 0 1e9
Bxn 0 xn I=-1n*v(stpn)*v(win)/0.25n*tanh(40*(v(qm)/{vdd}-0.5))
* DAC commands (mV at the gate nodes) and bottom plates (V)
Bca ca 0 V=v(selab)*v(xa)+v(selp)*(v(xp)+v(spl)*{lsb}/2)+v(seln)*(v(xn)+v(spl)*{lsb}/2)
Bcb cb 0 V=v(selab)*v(xb)+v(selp)*(v(xp)-v(spl)*{lsb}/2)+v(seln)*(v(xn)-v(spl)*{lsb}/2)
Bbap bap 0 V={vcm}+v(ca)/2/{att}/1000
Bban ban 0 V={vcm}-v(ca)/2/{att}/1000
Bbbp bbp 0 V={vcm}+v(cb)/2/{att}/1000
Bbbn bbn 0 V={vcm}-v(cb)/2/{att}/1000

* read-out
* Plain node values in .meas, because an expression of nodes there stops the operating point.
* cmpA and cmpB: gate differential before the last firing of their search, moved by that
* search's last step against that firing's decision (q at rails: 2 q/vdd - 1 = +-1)
.meas tran gap_a find v(gap) at={t0+6*tper-40p}
.meas tran gan_a find v(gan) at={t0+6*tper-40p}
.meas tran gbp_a find v(gbp) at={t0+6*tper-40p}
.meas tran gbn_a find v(gbn) at={t0+6*tper-40p}
.meas tran qa_a find v(qa) at={t0+6*tper+1.3n}
.meas tran qb_a find v(qb) at={t0+6*tper+1.3n}
.meas tran offset_a_mv param='1000*(gap_a-gan_a)-0.1*att*(2*qa_a/vdd-1)'
.meas tran offset_b_mv param='1000*(gbp_a-gbn_a)-0.1*att*(2*qb_a/vdd-1)'
* cmpM: mean of the A and B gate differentials (its trip point x), same correction
.meas tran gap_m0 find v(gap) at={t0+13*tper-40p}
.meas tran gan_m0 find v(gan) at={t0+13*tper-40p}
.meas tran gbp_m0 find v(gbp) at={t0+13*tper-40p}
.meas tran gbn_m0 find v(gbn) at={t0+13*tper-40p}
.meas tran q_m0 find v(qm) at={t0+13*tper+1.3n}
.meas tran offset_m0_mv param='500*(gap_m0-gan_m0+gbp_m0-gbn_m0)-0.1*att*(2*q_m0/vdd-1)'
.meas tran gap_mp2 find v(gap) at={t0+16*tper-40p}
.meas tran gan_mp2 find v(gan) at={t0+16*tper-40p}
.meas tran gbp_mp2 find v(gbp) at={t0+16*tper-40p}
.meas tran gbn_mp2 find v(gbn) at={t0+16*tper-40p}
.meas tran q_mp2 find v(qm) at={t0+16*tper+1.3n}
.meas tran offset_mp2_mv param='500*(gap_mp2-gan_mp2+gbp_mp2-gbn_mp2)-0.1*att*(2*q_mp2/vdd-1)'
.meas tran gap_mp8 find v(gap) at={t0+20*tper-40p}
.meas tran gan_mp8 find v(gan) at={t0+20*tper-40p}
.meas tran gbp_mp8 find v(gbp) at={t0+20*tper-40p}
.meas tran gbn_mp8 find v(gbn) at={t0+20*tper-40p}
.meas tran q_mp8 find v(qm) at={t0+20*tper+1.3n}
.meas tran offset_mp8_mv param='500*(gap_mp8-gan_mp8+gbp_mp8-gbn_mp8)-0.1*att*(2*q_mp8/vdd-1)'
.meas tran gap_mp32 find v(gap) at={t0+26*tper-40p}
.meas tran gan_mp32 find v(gan) at={t0+26*tper-40p}
.meas tran gbp_mp32 find v(gbp) at={t0+26*tper-40p}
.meas tran gbn_mp32 find v(gbn) at={t0+26*tper-40p}
.meas tran q_mp32 find v(qm) at={t0+26*tper+1.3n}
.meas tran offset_mp32_mv param='500*(gap_mp32-gan_mp32+gbp_mp32-gbn_mp32)-0.1*att*(2*q_mp32/vdd-1)'
.meas tran gap_mm2 find v(gap) at={t0+29*tper-40p}
.meas tran gan_mm2 find v(gan) at={t0+29*tper-40p}
.meas tran gbp_mm2 find v(gbp) at={t0+29*tper-40p}
.meas tran gbn_mm2 find v(gbn) at={t0+29*tper-40p}
.meas tran q_mm2 find v(qm) at={t0+29*tper+1.3n}
.meas tran offset_mm2_mv param='500*(gap_mm2-gan_mm2+gbp_mm2-gbn_mm2)-0.1*att*(2*q_mm2/vdd-1)'
.meas tran gap_mm8 find v(gap) at={t0+33*tper-40p}
.meas tran gan_mm8 find v(gan) at={t0+33*tper-40p}
.meas tran gbp_mm8 find v(gbp) at={t0+33*tper-40p}
.meas tran gbn_mm8 find v(gbn) at={t0+33*tper-40p}
.meas tran q_mm8 find v(qm) at={t0+33*tper+1.3n}
.meas tran offset_mm8_mv param='500*(gap_mm8-gan_mm8+gbp_mm8-gbn_mm8)-0.1*att*(2*q_mm8/vdd-1)'
.meas tran gap_mm32 find v(gap) at={t0+39*tper-40p}
.meas tran gan_mm32 find v(gan) at={t0+39*tper-40p}
.meas tran gbp_mm32 find v(gbp) at={t0+39*tper-40p}
.meas tran gbn_mm32 find v(gbn) at={t0+39*tper-40p}
.meas tran q_mm32 find v(qm) at={t0+39*tper+1.3n}
.meas tran offset_mm32_mv param='500*(gap_mm32-gan_mm32+gbp_mm32-gbn_mm32)-0.1*att*(2*q_mm32/vdd-1)'
* search range: a search whose decisions all had one sign moved its command by the whole reach
* r_* = |command moved| - (sum of the steps but the last), > 0 only then
.meas tran xa_a find v(xa) at={t0+6*tper+1.7n}
.meas tran xb_a find v(xb) at={t0+6*tper+1.7n}
.meas tran xp_m0 find v(xp) at={t0+13*tper+1.7n}
.meas tran xn_m0 find v(xn) at={t0+13*tper+1.7n}
.meas tran xp_mp2 find v(xp) at={t0+16*tper+1.7n}
.meas tran xp_mp8 find v(xp) at={t0+20*tper+1.7n}
.meas tran xp_mp32 find v(xp) at={t0+26*tper+1.7n}
.meas tran xn_mm2 find v(xn) at={t0+29*tper+1.7n}
.meas tran xn_mm8 find v(xn) at={t0+33*tper+1.7n}
.meas tran xn_mm32 find v(xn) at={t0+39*tper+1.7n}
.meas tran r_a param='max(abs(xa_a),abs(xb_a))-12.6'
.meas tran r_m0 param='abs(xp_m0)-12.6'
.meas tran r_mp2 param='abs(xp_mp2-xp_m0)-0.6'
.meas tran r_mp8 param='abs(xp_mp8-xp_mp2)-1.4'
.meas tran r_mp32 param='abs(xp_mp32-xp_mp8)-6.2'
.meas tran r_mm2 param='abs(xn_mm2-xn_m0)-0.6'
.meas tran r_mm8 param='abs(xn_mm8-xn_mm2)-1.4'
.meas tran r_mm32 param='abs(xn_mm32-xn_mm8)-6.2'
.meas tran rmax param='max(max(max(r_a,r_m0),max(r_mp2,r_mp8)),max(max(r_mp32,r_mm2),max(r_mm8,r_mm32)))'
.meas tran search_range_ok param='rmax < 0 ? 1 : 0'
.meas tran omax param='max(max(max(max(offset_a_mv,offset_b_mv),max(offset_m0_mv,offset_mp2_mv)),max(max(offset_mp8_mv,offset_mp32_mv),max(offset_mm2_mv,offset_mm8_mv))),offset_mm32_mv)'
.meas tran omin param='min(min(min(min(offset_a_mv,offset_b_mv),min(offset_m0_mv,offset_mp2_mv)),min(min(offset_mp8_mv,offset_mp32_mv),min(offset_mm2_mv,offset_mm8_mv))),offset_mm32_mv)'
.meas tran max_pair_mv param='omax-omin+1000*(1-search_range_ok)'

.option trtol=60
.tran 20p {t0+40*tper} 0 100p
.end
