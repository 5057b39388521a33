offset bench: input-referred offsets of cmpA, cmpB and cmpM (seven A-B spacings) on the top plates
* Prints offset_a_mv, offset_b_mv, offset_m0_mv, offset_mp2_mv, offset_mp8_mv, offset_mp32_mv,
* offset_mm2_mv, offset_mm8_mv, offset_mm32_mv (mV, differential at the comparator gate nodes, each
* within +-0.1 mV of its trip point), max_pair_mv = largest minus smallest of the nine, and
* search_range_ok = 1 when no search ran out of its range (else 0, and max_pair_mv carries +1000 so
* that the row fails).
*
* Circuit (as in cells/sar_analog.sp; Design review, finding R2, fix (a)): the three comparators sit
* straight on the DAC top plates, each its own instance (mismatch drawn per instance): cmpA both
* halves on A, cmpB both halves on B, cmpM half a on A and half b on B. Each top plate is the DAC's
* 2.45 pF (one cap_cmim, top plate = PLUS) whose bottom node the bench drives through rref (the
* drivers' reference path); top-plate DC at 0.6 V through 1 Gohm (2.5 ms: no droop over the run).
* Clock: 480 MHz from one transistor inverter (8/16 um, standing for phase_gen's last stage).
* Loads: dp and dn each 150 fF, q 10 fF, as the kit's cparasitic (linear estimates of the 18 driver
* inputs plus phase_gen's gate, and of the sequencer bridge; the decision is taken before these
* nodes move, and linear loads keep the run inside its time budget).
*
* Method: binary searches run by the bench (behavioural sources and integrators, bench only).
* Firing n happens at clkc rising, t0 + n tper. In the reset phase that follows (a smooth window
* 1.12-1.62 ns after the rising edge, q held by the SR latch) the bench moves the search command x
* by -step * sign(decision) (x in mV at the gate nodes; 1 V on an integrator node = 1 mV), and the
* DAC bottom plates carry the new command, settled (tau = rref x 2.45 pF = 25 ps) long before the
* next firing. The steps halve each firing, so after the last firing the trip point lies within
* +- the last step (0.1 mV) of the gate differential at that firing moved by the last step against
* its decision: that is the printed offset. It includes the memory of the previous decision as
* the SAR sees it. A firing is deterministic here (no transient noise).
* Searches (34 firings, about 72 ns):
*   firings  0-5   cmpA on A and cmpB on B at once, each from 0: steps 3.2 ... 0.1 mV (reach +-6.3)
*   firings  6-11  cmpM at spacing 0 (A = B = x) from 0: steps 3.2 ... 0.1 mV (reach +-6.3)
*   firings 12-14  spacing +2 LSB from the spacing-0 result: 0.4, 0.2, 0.1 mV (reach +-0.7)
*   firings 15-17  +8 LSB from the +2 result: 0.4, 0.2, 0.1 mV (reach +-0.7)
*   firings 18-22  +32 LSB from the +8 result: 1.6 ... 0.1 mV (reach +-3.1)
*   firings 23-33  -2, -8, -32 LSB in the same way, from the spacing-0 result
* At spacing s (LSB) DAC A carries x + s/2 and DAC B x - s/2; cmpM trips at the x that equals its
* offset. The reaches hold the changes seen from one spacing to the next (12 mismatch seeds at tt:
* at most 0.12 mV from 0 to 2 LSB, 0.31 mV from 2 to 8, 1.53 mV (sigma 0.7 mV) from 8 to 32).
* A search whose decisions all had one sign may have ended at the edge of its reach: it sets
* search_range_ok = 0.
* One LSB = 15.625 mV differential at the input; the comparators see about att = 0.93 of it, so
* the spacing is 14.5 mV per LSB at the gate nodes, and the bottom plates move by 1/att of each
* command.
* Run time (one thread): about 13800 Newton iterations of 84 PSP devices; 11.7-15.7 s of analysis
* per run here with other simulations on the machine (doc/notes/strongarm-offset-bench-runtime.md).
* Cost is in the PSP evaluations (about 70 % of the run), so the bench saves firings and time
* points: linear strobe loads, no PULSE or PWL source (each breakpoint cost about ten tiny steps),
* and trtol 60. Against trtol 3 with a 10 ps step limit (the same searches with 0.05 mV steps) the
* offsets moved by at most 0.18 mV and max_pair_mv by at most 0.16 mV (three seeds at tt, two of
* them with an earlier sizing of the cell).
.include cells/strongarm.sp

.param tper=2.08333n thalf=1.04167n t0=1n att=0.93 lsb=14.5
Vdd vdda 0 {vdd}
Vc06 c06 0 0.6

* ---- clock: inverted bit clock into a transistor inverter -------------------------------------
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

* ---- DAC top plates: 2.45 pF each, bottom node driven through rref, DC from 1 Gohm ---------------
.subckt plate top drv lvl
XC top bot cap_cmim w=40.4u l=40.4u
Rb bot drv {rref}
Rdc top lvl 1e9
.ends plate
XPAP gap bap c06 plate
XPAN gan ban c06 plate
XPBP gbp bbp c06 plate
XPBN gbn bbn c06 plate

* ---- comparators and their loads ---------------------------------------------------------------
XCA gap gan gap gan clkc dpa dna qa vdda 0 strongarm
XCM gap gan gbp gbn clkc dpm dnm qm vdda 0 strongarm
XCB gbp gbn gbp gbn clkc dpb dnb qb vdda 0 strongarm
XLPA dpa 0 cparasitic c=150f
XLNA dna 0 cparasitic c=150f
XLQA qa 0 cparasitic c=10f
XLPM dpm 0 cparasitic c=150f
XLNM dnm 0 cparasitic c=150f
XLQM qm 0 cparasitic c=10f
XLPB dpb 0 cparasitic c=150f
XLNB dnb 0 cparasitic c=150f
XLQB qb 0 cparasitic c=10f

* ---- search (bench only) -----------------------------------------------------------------------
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
Bstpa stpa 0 V=(time*1e9 < 3.5833 ? 3.2 : (time*1e9 < 5.6667 ? 1.6 : (time*1e9 < 7.7500 ? 0.8 :
+ (time*1e9 < 9.8333 ? 0.4 : (time*1e9 < 11.9167 ? 0.2 : (time*1e9 < 14.0000 ? 0.1 : 0))))))
Rstpa stpa 0 1e6
Bstpp stpp 0 V=(time*1e9 < 14.0000 ? 0 : (time*1e9 < 16.0833 ? 3.2 : (time*1e9 < 18.1667 ? 1.6 :
+ (time*1e9 < 20.2500 ? 0.8 : (time*1e9 < 22.3333 ? 0.4 : (time*1e9 < 24.4167 ? 0.2 : (time*1e9 <
+ 26.5000 ? 0.1 : (time*1e9 < 28.5833 ? 0.4 : (time*1e9 < 30.6667 ? 0.2 : (time*1e9 < 32.7500 ? 0.1
+ : (time*1e9 < 34.8333 ? 0.4 : (time*1e9 < 36.9167 ? 0.2 : (time*1e9 < 39.0000 ? 0.1 : (time*1e9 <
+ 41.0833 ? 1.6 : (time*1e9 < 43.1667 ? 0.8 : (time*1e9 < 45.2500 ? 0.4 : (time*1e9 < 47.3333 ? 0.2
+ : (time*1e9 < 49.4167 ? 0.1 : 0))))))))))))))))))
Rstpp stpp 0 1e6
Bstpn stpn 0 V=(time*1e9 < 14.0000 ? 0 : (time*1e9 < 16.0833 ? 3.2 : (time*1e9 < 18.1667 ? 1.6 :
+ (time*1e9 < 20.2500 ? 0.8 : (time*1e9 < 22.3333 ? 0.4 : (time*1e9 < 24.4167 ? 0.2 : (time*1e9 <
+ 26.5000 ? 0.1 : (time*1e9 < 49.4167 ? 0 : (time*1e9 < 51.5000 ? 0.4 : (time*1e9 < 53.5833 ? 0.2 :
+ (time*1e9 < 55.6667 ? 0.1 : (time*1e9 < 57.7500 ? 0.4 : (time*1e9 < 59.8333 ? 0.2 : (time*1e9 <
+ 61.9167 ? 0.1 : (time*1e9 < 64.0000 ? 1.6 : (time*1e9 < 66.0833 ? 0.8 : (time*1e9 < 68.1667 ? 0.4
+ : (time*1e9 < 70.2500 ? 0.2 : 0.1))))))))))))))))))
Rstpn stpn 0 1e6
Bselab selab 0 V=1 + -1*(time*1e9 < 12.5667 ? 0 : (time*1e9 > 12.7667 ? 1 :
+ 0.5-0.5*cos(3.14159265*(time*1e9-12.5667)/0.2)))
Rselab selab 0 1e6
Bselp selp 0 V=1*(time*1e9 < 12.5667 ? 0 : (time*1e9 > 12.7667 ? 1 :
+ 0.5-0.5*cos(3.14159265*(time*1e9-12.5667)/0.2))) + -1*(time*1e9 < 47.9833 ? 0 : (time*1e9 >
+ 48.1833 ? 1 : 0.5-0.5*cos(3.14159265*(time*1e9-47.9833)/0.2)))
Rselp selp 0 1e6
Bseln seln 0 V=1*(time*1e9 < 47.9833 ? 0 : (time*1e9 > 48.1833 ? 1 :
+ 0.5-0.5*cos(3.14159265*(time*1e9-47.9833)/0.2)))
Rseln seln 0 1e6
Bspl spl 0 V=2*(time*1e9 < 25.0667 ? 0 : (time*1e9 > 25.2667 ? 1 :
+ 0.5-0.5*cos(3.14159265*(time*1e9-25.0667)/0.2))) + 6*(time*1e9 < 31.3167 ? 0 : (time*1e9 > 31.5167
+ ? 1 : 0.5-0.5*cos(3.14159265*(time*1e9-31.3167)/0.2))) + 24*(time*1e9 < 37.5667 ? 0 : (time*1e9 >
+ 37.7667 ? 1 : 0.5-0.5*cos(3.14159265*(time*1e9-37.5667)/0.2))) + -34*(time*1e9 < 47.9833 ? 0 :
+ (time*1e9 > 48.1833 ? 1 : 0.5-0.5*cos(3.14159265*(time*1e9-47.9833)/0.2))) + -6*(time*1e9 <
+ 54.2333 ? 0 : (time*1e9 > 54.4333 ? 1 : 0.5-0.5*cos(3.14159265*(time*1e9-54.2333)/0.2))) +
+ -24*(time*1e9 < 60.4833 ? 0 : (time*1e9 > 60.6833 ? 1 :
+ 0.5-0.5*cos(3.14159265*(time*1e9-60.4833)/0.2)))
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

* ---- read-out (plain node values in .meas: an expression of nodes there stops the operating point)
* cmpA and cmpB: gate differential before the last firing of their search, moved by that
* search's last step against that firing's decision (q at rails: 2 q/vdd - 1 = +-1)
.meas tran gap_a find v(gap) at={t0+5*tper-40p}
.meas tran gan_a find v(gan) at={t0+5*tper-40p}
.meas tran gbp_a find v(gbp) at={t0+5*tper-40p}
.meas tran gbn_a find v(gbn) at={t0+5*tper-40p}
.meas tran qa_a find v(qa) at={t0+5*tper+1.3n}
.meas tran qb_a find v(qb) at={t0+5*tper+1.3n}
.meas tran offset_a_mv param='1000*(gap_a-gan_a)-0.1*att*(2*qa_a/vdd-1)'
.meas tran offset_b_mv param='1000*(gbp_a-gbn_a)-0.1*att*(2*qb_a/vdd-1)'
* cmpM: mean of the A and B gate differentials (its trip point x), same correction
.meas tran gap_m0 find v(gap) at={t0+11*tper-40p}
.meas tran gan_m0 find v(gan) at={t0+11*tper-40p}
.meas tran gbp_m0 find v(gbp) at={t0+11*tper-40p}
.meas tran gbn_m0 find v(gbn) at={t0+11*tper-40p}
.meas tran q_m0 find v(qm) at={t0+11*tper+1.3n}
.meas tran offset_m0_mv param='500*(gap_m0-gan_m0+gbp_m0-gbn_m0)-0.1*att*(2*q_m0/vdd-1)'
.meas tran gap_mp2 find v(gap) at={t0+14*tper-40p}
.meas tran gan_mp2 find v(gan) at={t0+14*tper-40p}
.meas tran gbp_mp2 find v(gbp) at={t0+14*tper-40p}
.meas tran gbn_mp2 find v(gbn) at={t0+14*tper-40p}
.meas tran q_mp2 find v(qm) at={t0+14*tper+1.3n}
.meas tran offset_mp2_mv param='500*(gap_mp2-gan_mp2+gbp_mp2-gbn_mp2)-0.1*att*(2*q_mp2/vdd-1)'
.meas tran gap_mp8 find v(gap) at={t0+17*tper-40p}
.meas tran gan_mp8 find v(gan) at={t0+17*tper-40p}
.meas tran gbp_mp8 find v(gbp) at={t0+17*tper-40p}
.meas tran gbn_mp8 find v(gbn) at={t0+17*tper-40p}
.meas tran q_mp8 find v(qm) at={t0+17*tper+1.3n}
.meas tran offset_mp8_mv param='500*(gap_mp8-gan_mp8+gbp_mp8-gbn_mp8)-0.1*att*(2*q_mp8/vdd-1)'
.meas tran gap_mp32 find v(gap) at={t0+22*tper-40p}
.meas tran gan_mp32 find v(gan) at={t0+22*tper-40p}
.meas tran gbp_mp32 find v(gbp) at={t0+22*tper-40p}
.meas tran gbn_mp32 find v(gbn) at={t0+22*tper-40p}
.meas tran q_mp32 find v(qm) at={t0+22*tper+1.3n}
.meas tran offset_mp32_mv param='500*(gap_mp32-gan_mp32+gbp_mp32-gbn_mp32)-0.1*att*(2*q_mp32/vdd-1)'
.meas tran gap_mm2 find v(gap) at={t0+25*tper-40p}
.meas tran gan_mm2 find v(gan) at={t0+25*tper-40p}
.meas tran gbp_mm2 find v(gbp) at={t0+25*tper-40p}
.meas tran gbn_mm2 find v(gbn) at={t0+25*tper-40p}
.meas tran q_mm2 find v(qm) at={t0+25*tper+1.3n}
.meas tran offset_mm2_mv param='500*(gap_mm2-gan_mm2+gbp_mm2-gbn_mm2)-0.1*att*(2*q_mm2/vdd-1)'
.meas tran gap_mm8 find v(gap) at={t0+28*tper-40p}
.meas tran gan_mm8 find v(gan) at={t0+28*tper-40p}
.meas tran gbp_mm8 find v(gbp) at={t0+28*tper-40p}
.meas tran gbn_mm8 find v(gbn) at={t0+28*tper-40p}
.meas tran q_mm8 find v(qm) at={t0+28*tper+1.3n}
.meas tran offset_mm8_mv param='500*(gap_mm8-gan_mm8+gbp_mm8-gbn_mm8)-0.1*att*(2*q_mm8/vdd-1)'
.meas tran gap_mm32 find v(gap) at={t0+33*tper-40p}
.meas tran gan_mm32 find v(gan) at={t0+33*tper-40p}
.meas tran gbp_mm32 find v(gbp) at={t0+33*tper-40p}
.meas tran gbn_mm32 find v(gbn) at={t0+33*tper-40p}
.meas tran q_mm32 find v(qm) at={t0+33*tper+1.3n}
.meas tran offset_mm32_mv param='500*(gap_mm32-gan_mm32+gbp_mm32-gbn_mm32)-0.1*att*(2*q_mm32/vdd-1)'
* search range: a search whose decisions all had one sign moved its command by the whole reach;
* r_* = |command moved| - (sum of the steps but the last), > 0 only then
.meas tran xa_a find v(xa) at={t0+5*tper+1.7n}
.meas tran xp_m0 find v(xp) at={t0+11*tper+1.7n}
.meas tran xp_mp2 find v(xp) at={t0+14*tper+1.7n}
.meas tran xp_mp8 find v(xp) at={t0+17*tper+1.7n}
.meas tran xp_mp32 find v(xp) at={t0+22*tper+1.7n}
.meas tran xn_mm2 find v(xn) at={t0+25*tper+1.7n}
.meas tran xn_mm8 find v(xn) at={t0+28*tper+1.7n}
.meas tran xn_mm32 find v(xn) at={t0+33*tper+1.7n}
.meas tran xb_a find v(xb) at={t0+5*tper+1.7n}
.meas tran xn_m0 find v(xn) at={t0+11*tper+1.7n}
.meas tran r_a param='max(abs(xa_a),abs(xb_a))-6.2'
.meas tran r_m0 param='abs(xp_m0)-6.2'
.meas tran r_mp2 param='abs(xp_mp2-xp_m0)-0.6'
.meas tran r_mp8 param='abs(xp_mp8-xp_mp2)-0.6'
.meas tran r_mp32 param='abs(xp_mp32-xp_mp8)-3.0'
.meas tran r_mm2 param='abs(xn_mm2-xn_m0)-0.6'
.meas tran r_mm8 param='abs(xn_mm8-xn_mm2)-0.6'
.meas tran r_mm32 param='abs(xn_mm32-xn_mm8)-3.0'
.meas tran rmax param='max(max(max(r_a,r_m0),max(r_mp2,r_mp8)),max(max(r_mp32,r_mm2),max(r_mm8,r_mm32)))'
.meas tran search_range_ok param='rmax < 0 ? 1 : 0'
.meas tran omax param='max(max(max(max(offset_a_mv,offset_b_mv),max(offset_m0_mv,offset_mp2_mv)),max(max(offset_mp8_mv,offset_mp32_mv),max(offset_mm2_mv,offset_mm8_mv))),offset_mm32_mv)'
.meas tran omin param='min(min(min(min(offset_a_mv,offset_b_mv),min(offset_m0_mv,offset_mp2_mv)),min(min(offset_mp8_mv,offset_mp32_mv),min(offset_mm2_mv,offset_mm8_mv))),offset_mm32_mv)'
.meas tran max_pair_mv param='omax-omin+1000*(1-search_range_ok)'

.option trtol=60
.tran 20p {t0+34*tper} 0 100p
.end
