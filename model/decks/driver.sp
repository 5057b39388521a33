driver parameters: one dac_driver of each segment through the six moves among MID, UP and DOWN
* Each driver has its own vref and vcm sources, so that each one's charge can be told apart.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param tmove=2n tfirst=1n tsel=0.7n tedge=50p

* smooth edges in time: no breakpoints, so no bursts of tiny time steps
.func rise(a) {time < a ? 0 : (time > a+tedge ? 1 : 0.5-0.5*cos(3.14159265*(time-a)/tedge))}
.func window(a,b) {rise(a)-rise(b)}

* supplies and references
Vdrv vdda_drv 0 {vdd}
Vbs vdda_b 0 {vdd}
Vrefb vrefb_s 0 {vref}
Rrefb vrefb_s vrefb {rref}
Vref1 vref1_s 0 {vref}
Rref1 vref1_s vref1 {rref}
Vref2 vref2_s 0 {vref}
Rref2 vref2_s vref2 {rref}
Vref3 vref3_s 0 {vref}
Rref3 vref3_s vref3 {rref}
Vcm1 vcm1_s 0 {vcm}
Rcm1 vcm1_s vcm1 {rcm}
Vcm2 vcm2_s 0 {vcm}
Rcm2 vcm2_s vcm2 {rcm}
Vcm3 vcm3_s 0 {vcm}
Rcm3 vcm3_s vcm3 {rcm}
Vlo lo 0 0
Vhi hi 0 {vdd}

* charge drawn from each vref source, in pC on 1 pF (the simulator's own integration)
Fq1 0 q1 Vref1 1
Cq1 q1 0 1p
Rq1 q1 0 1e9
Fq2 0 q2 Vref2 1
Cq2 q2 0 1p
Rq2 q2 0 1e9
Fq3 0 q3 Vref3 1
Cq3 q3 0 1p
Rq3 q3 0 1e9

* outcome line 3 and its complement through 100 ohm
* phase_gen lowers sb3 one gate before it raises s3, so the selection gates' pmos opens first: sblead
* is that lead at this corner, from the phase_gen deck.
.param sblead=$SB_LEAD
Bs3 s3_s 0 V={vdd}*(window(tfirst,tfirst+tsel)+window(tfirst+tmove,tfirst+tmove+tsel)
+ +window(tfirst+2*tmove,tfirst+2*tmove+tsel)+window(tfirst+3*tmove,tfirst+3*tmove+tsel)
+ +window(tfirst+4*tmove,tfirst+4*tmove+tsel)+window(tfirst+5*tmove,tfirst+5*tmove+tsel))
Rs3 s3_s s3 100
Bsb3 sb3_s 0 V={vdd}*(1-window(tfirst-sblead,tfirst+tsel)-window(tfirst+tmove-sblead,tfirst+tmove+tsel)
+ -window(tfirst+2*tmove-sblead,tfirst+2*tmove+tsel)-window(tfirst+3*tmove-sblead,tfirst+3*tmove+tsel)
+ -window(tfirst+4*tmove-sblead,tfirst+4*tmove+tsel)-window(tfirst+5*tmove-sblead,tfirst+5*tmove+tsel))
Rsb3 sb3_s sb3 100

* candidates of outcome 3 through 100 ohm, changed midway between outcome lines:
* UP, DOWN, MID, DOWN, UP, MID
Bu3 u3_s 0 V={vdd}*(window(tfirst-tmove/2,tfirst+tmove/2)+window(tfirst+3.5*tmove,tfirst+4.5*tmove))
Ru3 u3_s u3 100
Bd3 d3_s 0 V={vdd}*(window(tfirst+tmove/2,tfirst+1.5*tmove)+window(tfirst+2.5*tmove,tfirst+3.5*tmove))
Rd3 d3_s d3 100

* tracking: storage reset to MID until 0.5 ns, then held through the moves
Btrk trk_s 0 V={vdd}*(1-rise(0.5n))
Rtrk trk_s trk 100

* gate rail of the vcm switches on its own supply and reference, started at its regulated level
Vclkb clkb_s 0 pulse(0 {vdd} {1.04n-15p} 30p 30p {12.5n/12-30p} {12.5n/6})
Rclkb clkb_s clk_b 50
XBST vbst clk_b vrefb vdda_b 0 boost
.ic v(vbst)=1.25

* drivers of elements 10, 20 and 30 of DAC A
XD1 lo lo lo u3 lo lo lo d3 lo lo lo s3 hi hi hi sb3 trk lo bap10 ban10 vref1 vcm1 vbst vdda_drv 0 dac_driver seg=1
XD2 lo lo lo u3 lo lo lo d3 lo lo lo s3 hi hi hi sb3 trk lo bap20 ban20 vref2 vcm2 vbst vdda_drv 0 dac_driver seg=2
XD3 lo lo lo u3 lo lo lo d3 lo lo lo s3 hi hi hi sb3 trk lo bap30 ban30 vref3 vcm3 vbst vdda_drv 0 dac_driver seg=3

* extracted array: top plates held at 0.6 V, the bottom plates not driven here held at vcm
* The array itself, not its measured capacitances, is the load: an element's p and n plates always
* move in opposite directions, which doubles the swing on the 14 fF between them (1.5 % of an S1
* move's vref charge).
Vtop top 0 0.6
Vbot bot 0 {vcm}
XARR top top top top bap10 ban10 bot bot bot bot bap20 ban20 bot bot bot bot bap30 ban30
+ bot bot bot bot bot bot bot bot bot bot bot bot bot bot bot bot bot bot bot bot bot bot
+ bot 0 dac_array

* loads of what the slice has and this deck does not
XWS3 s3 0 cparasitic c=95f $ 25 fF of wire and the selection gates of 15 drivers
XWSB3 sb3 0 cparasitic c=95f $ as XWS3
XWTRK trk 0 cparasitic c=100f $ 30 fF of wire, two bootstraps, 15 reset gates and 8 hz inputs
XWU3 u3 0 cparasitic c=20f $ candidate line from the sequencer
XWD3 d3 0 cparasitic c=20f $ as XWU3

.save time v(vdda_drv) v(s3) v(trk) v(q1) v(q2) v(q3) v(bap10) v(ban10) v(bap20) v(ban20)
.save v(bap30) v(ban30)
.nodeset v(xd1.nu)=0 v(xd1.nd)=0 v(xd2.nu)=0 v(xd2.nd)=0 v(xd3.nu)=0 v(xd3.nd)=0
.tran 10p {tfirst+6*tmove} 0 100p
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata driver.dat v(vdda_drv) v(s3) v(trk) v(q1) v(q2) v(q3) v(bap10) v(ban10) v(bap20) v(ban20) v(bap30) v(ban30)
.endc
.end
