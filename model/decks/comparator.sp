comparator parameters: offsets and decision times of cmpA, cmpM and cmpB
* The circuit and its 40 search firings are the offset bench's, line for line, so that every
* device draws the same mismatch at the same seed and the offsets come out as that bench's. Any
* change moved them: the kick searches appended here moved them by up to 0.2 mV.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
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

.save time v(vdda) v(clkc) v(dpa) v(dna) v(dpm) v(dnm) v(dpb) v(dnb) v(qa) v(qm) v(qb)
.save v(gap) v(gan) v(gbp) v(gbn) v(xa) v(xb) v(xp) v(xn)
.option trtol=60
.tran 20p {t0+40*tper} 0 100p
.control
run
let gate_a = v(gap)-v(gan)
let gate_b = v(gbp)-v(gbn)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata comparator.dat v(vdda) v(clkc) v(dpa) v(dna) v(dpm) v(dnm) v(dpb) v(dnb) v(qa) v(qm) v(qb) gate_a gate_b v(xa) v(xb) v(xp) v(xn)
.endc
.end
