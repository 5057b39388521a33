kick parameters: trip-point shift of a comparator while cmpM decides a large input
* The circuit is the offset bench's, line for line, so that each comparator draws the same
* mismatch as there at the same seed. cmpB's search (DAC A far below) stands for cmpA's with cmpM
* deciding a large negative input, since cmpM's two halves are alike.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param tper=2.08333n thalf=1.04167n t0=1n att=0.93 lsb=14.5 spacing=16
.param vos_a=$VOS_A vos_b=$VOS_B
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

* search
* The commands ramp in before the first firing, because the operating point does not pass a
* bottom-plate offset to a floating top plate. No step is taken in the window before the first
* firing, where the latches still hold their operating point.
Bwin win 0 V=(((time+6.213333e-9)*1e9-2.08333333*floor((time+6.213333e-9)/2.08333333e-9)) < 0.5) ?
+ pow(sin(6.28318531*((time+6.213333e-9)*1e9-2.08333333*floor((time+6.213333e-9)/2.08333333e-9))),2)
+ : 0
Bramp ramp 0 V=time < 0.1e-9 ? 0 : (time > 0.6e-9 ? 1 : 0.5-0.5*cos(3.14159265*(time*1e9-0.1)/0.5))
Rramp ramp 0 1e6
Bsel sel 0 V=(time*1e9 < 8.4000 ? 0 : (time*1e9 > 8.6000 ? 1 :
+ 0.5-0.5*cos(3.14159265*(time*1e9-8.4000)/0.2)))
Rsel sel 0 1e6
Bstpa stpa 0 V=(time*1e9 < 1.0000 ? 0 : (time*1e9 < 3.5833 ? 1.6 : (time*1e9 < 5.6667 ? 0.8 : (time*1e9 < 7.7500 ? 0.4 :
+ (time*1e9 < 9.8333 ? 0.2 : 0)))))
Rstpa stpa 0 1e6
Bstpb stpb 0 V=(time*1e9 < 9.8333 ? 0 : (time*1e9 < 11.9167 ? 1.6 : (time*1e9 < 14.0000 ? 0.8 :
+ (time*1e9 < 16.0833 ? 0.4 : (time*1e9 < 18.1667 ? 0.2 : 0)))))
Rstpb stpb 0 1e6
Cxa xa 0 1n
Rxa xa 0 1e9
Bxa 0 xa I=-1n*v(stpa)*v(win)/0.25n*tanh(40*(v(qa)/{vdd}-0.5))
Cxb xb 0 1n
Rxb xb 0 1e9
Bxb 0 xb I=-1n*v(stpb)*v(win)/0.25n*tanh(40*(v(qb)/{vdd}-0.5))

* DAC commands (mV at the gate nodes) and bottom plates (V)
Bca ca 0 V=v(ramp)*((1-v(sel))*({vos_a}+v(xa))-v(sel)*{2*spacing*lsb})
Bcb cb 0 V=v(ramp)*((1-v(sel))*{2*spacing*lsb}+v(sel)*({vos_b}+v(xb)))
Bbap bap 0 V={vcm}+v(ca)/2/{att}/1000
Bban ban 0 V={vcm}-v(ca)/2/{att}/1000
Bbbp bbp 0 V={vcm}+v(cb)/2/{att}/1000
Bbbn bbn 0 V={vcm}-v(cb)/2/{att}/1000

.save time v(vdda) v(qa) v(qb) v(gap) v(gan) v(gbp) v(gbn) v(xa) v(xb)
.option trtol=60
.tran 20p {t0+7*tper+1.8n} 0 100p
.control
run
let gate_a = v(gap)-v(gan)
let gate_b = v(gbp)-v(gbn)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata kick.dat v(vdda) v(qa) v(qb) gate_a gate_b v(xa) v(xb)
.endc
.end
