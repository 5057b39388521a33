array parameters: element, bottom-plate and top-plate capacitances of the extracted array
* The top plates carry the comparators in reset and the bootstraps in hold, as in sar_analog; the
* bootstraps' compensation switches sit on the bottom plates of elements 20, 30, 31 and 32.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* A top plate's slot is long, because the comparators' input charge settles through their reset
* devices for several hundred ps after the step.
.param tslot=0.8n bslot=0.15n edge=30p step=10m

* held ports, stepped in this order
Vh_tap tap 0 PWL(0 0.6 {0*tslot+edge} 0.6 {0*tslot+2*edge} {0.6+step})
Vh_tan tan 0 PWL(0 0.6 {1*tslot+edge} 0.6 {1*tslot+2*edge} {0.6+step})
Vh_tbp tbp 0 PWL(0 0.6 {2*tslot+edge} 0.6 {2*tslot+2*edge} {0.6+step})
Vh_tbn tbn 0 PWL(0 0.6 {3*tslot+edge} 0.6 {3*tslot+2*edge} {0.6+step})
Vh_bap10 bap10 0 PWL(0 0.5 {4*tslot+0*bslot+edge} 0.5 {4*tslot+0*bslot+2*edge} {0.5+step})
Vh_ban10 ban10 0 PWL(0 0.5 {4*tslot+1*bslot+edge} 0.5 {4*tslot+1*bslot+2*edge} {0.5+step})
Vh_bap11 bap11 0 PWL(0 0.5 {4*tslot+2*bslot+edge} 0.5 {4*tslot+2*bslot+2*edge} {0.5+step})
Vh_ban11 ban11 0 PWL(0 0.5 {4*tslot+3*bslot+edge} 0.5 {4*tslot+3*bslot+2*edge} {0.5+step})
Vh_bap12 bap12 0 PWL(0 0.5 {4*tslot+4*bslot+edge} 0.5 {4*tslot+4*bslot+2*edge} {0.5+step})
Vh_ban12 ban12 0 PWL(0 0.5 {4*tslot+5*bslot+edge} 0.5 {4*tslot+5*bslot+2*edge} {0.5+step})
Vh_bap20 bap20 0 PWL(0 0.5 {4*tslot+6*bslot+edge} 0.5 {4*tslot+6*bslot+2*edge} {0.5+step})
Vh_ban20 ban20 0 PWL(0 0.5 {4*tslot+7*bslot+edge} 0.5 {4*tslot+7*bslot+2*edge} {0.5+step})
Vh_bap21 bap21 0 PWL(0 0.5 {4*tslot+8*bslot+edge} 0.5 {4*tslot+8*bslot+2*edge} {0.5+step})
Vh_ban21 ban21 0 PWL(0 0.5 {4*tslot+9*bslot+edge} 0.5 {4*tslot+9*bslot+2*edge} {0.5+step})
Vh_bap22 bap22 0 PWL(0 0.5 {4*tslot+10*bslot+edge} 0.5 {4*tslot+10*bslot+2*edge} {0.5+step})
Vh_ban22 ban22 0 PWL(0 0.5 {4*tslot+11*bslot+edge} 0.5 {4*tslot+11*bslot+2*edge} {0.5+step})
Vh_bap30 bap30 0 PWL(0 0.5 {4*tslot+12*bslot+edge} 0.5 {4*tslot+12*bslot+2*edge} {0.5+step})
Vh_ban30 ban30 0 PWL(0 0.5 {4*tslot+13*bslot+edge} 0.5 {4*tslot+13*bslot+2*edge} {0.5+step})
Vh_bap31 bap31 0 PWL(0 0.5 {4*tslot+14*bslot+edge} 0.5 {4*tslot+14*bslot+2*edge} {0.5+step})
Vh_ban31 ban31 0 PWL(0 0.5 {4*tslot+15*bslot+edge} 0.5 {4*tslot+15*bslot+2*edge} {0.5+step})
Vh_bap32 bap32 0 PWL(0 0.5 {4*tslot+16*bslot+edge} 0.5 {4*tslot+16*bslot+2*edge} {0.5+step})
Vh_ban32 ban32 0 PWL(0 0.5 {4*tslot+17*bslot+edge} 0.5 {4*tslot+17*bslot+2*edge} {0.5+step})
Vh_bbp10 bbp10 0 PWL(0 0.5 {4*tslot+18*bslot+edge} 0.5 {4*tslot+18*bslot+2*edge} {0.5+step})
Vh_bbn10 bbn10 0 PWL(0 0.5 {4*tslot+19*bslot+edge} 0.5 {4*tslot+19*bslot+2*edge} {0.5+step})
Vh_bbp11 bbp11 0 PWL(0 0.5 {4*tslot+20*bslot+edge} 0.5 {4*tslot+20*bslot+2*edge} {0.5+step})
Vh_bbn11 bbn11 0 PWL(0 0.5 {4*tslot+21*bslot+edge} 0.5 {4*tslot+21*bslot+2*edge} {0.5+step})
Vh_bbp12 bbp12 0 PWL(0 0.5 {4*tslot+22*bslot+edge} 0.5 {4*tslot+22*bslot+2*edge} {0.5+step})
Vh_bbn12 bbn12 0 PWL(0 0.5 {4*tslot+23*bslot+edge} 0.5 {4*tslot+23*bslot+2*edge} {0.5+step})
Vh_bbp20 bbp20 0 PWL(0 0.5 {4*tslot+24*bslot+edge} 0.5 {4*tslot+24*bslot+2*edge} {0.5+step})
Vh_bbn20 bbn20 0 PWL(0 0.5 {4*tslot+25*bslot+edge} 0.5 {4*tslot+25*bslot+2*edge} {0.5+step})
Vh_bbp21 bbp21 0 PWL(0 0.5 {4*tslot+26*bslot+edge} 0.5 {4*tslot+26*bslot+2*edge} {0.5+step})
Vh_bbn21 bbn21 0 PWL(0 0.5 {4*tslot+27*bslot+edge} 0.5 {4*tslot+27*bslot+2*edge} {0.5+step})
Vh_bbp22 bbp22 0 PWL(0 0.5 {4*tslot+28*bslot+edge} 0.5 {4*tslot+28*bslot+2*edge} {0.5+step})
Vh_bbn22 bbn22 0 PWL(0 0.5 {4*tslot+29*bslot+edge} 0.5 {4*tslot+29*bslot+2*edge} {0.5+step})
Vh_bbp30 bbp30 0 PWL(0 0.5 {4*tslot+30*bslot+edge} 0.5 {4*tslot+30*bslot+2*edge} {0.5+step})
Vh_bbn30 bbn30 0 PWL(0 0.5 {4*tslot+31*bslot+edge} 0.5 {4*tslot+31*bslot+2*edge} {0.5+step})
Vh_bbp31 bbp31 0 PWL(0 0.5 {4*tslot+32*bslot+edge} 0.5 {4*tslot+32*bslot+2*edge} {0.5+step})
Vh_bbn31 bbn31 0 PWL(0 0.5 {4*tslot+33*bslot+edge} 0.5 {4*tslot+33*bslot+2*edge} {0.5+step})
Vh_bbp32 bbp32 0 PWL(0 0.5 {4*tslot+34*bslot+edge} 0.5 {4*tslot+34*bslot+2*edge} {0.5+step})
Vh_bbn32 bbn32 0 PWL(0 0.5 {4*tslot+35*bslot+edge} 0.5 {4*tslot+35*bslot+2*edge} {0.5+step})
Vh_vcm vcm 0 PWL(0 0.5 {4*tslot+36*bslot+edge} 0.5 {4*tslot+36*bslot+2*edge} {0.5+step})

* charge delivered by each holding source, in pC on 1 pF (the simulator's own integration)
Fq_tap 0 q_tap Vh_tap 1
Cq_tap q_tap 0 1p
Rq_tap q_tap 0 1e9
Fq_tan 0 q_tan Vh_tan 1
Cq_tan q_tan 0 1p
Rq_tan q_tan 0 1e9
Fq_tbp 0 q_tbp Vh_tbp 1
Cq_tbp q_tbp 0 1p
Rq_tbp q_tbp 0 1e9
Fq_tbn 0 q_tbn Vh_tbn 1
Cq_tbn q_tbn 0 1p
Rq_tbn q_tbn 0 1e9
Fq_bap10 0 q_bap10 Vh_bap10 1
Cq_bap10 q_bap10 0 1p
Rq_bap10 q_bap10 0 1e9
Fq_ban10 0 q_ban10 Vh_ban10 1
Cq_ban10 q_ban10 0 1p
Rq_ban10 q_ban10 0 1e9
Fq_bap11 0 q_bap11 Vh_bap11 1
Cq_bap11 q_bap11 0 1p
Rq_bap11 q_bap11 0 1e9
Fq_ban11 0 q_ban11 Vh_ban11 1
Cq_ban11 q_ban11 0 1p
Rq_ban11 q_ban11 0 1e9
Fq_bap12 0 q_bap12 Vh_bap12 1
Cq_bap12 q_bap12 0 1p
Rq_bap12 q_bap12 0 1e9
Fq_ban12 0 q_ban12 Vh_ban12 1
Cq_ban12 q_ban12 0 1p
Rq_ban12 q_ban12 0 1e9
Fq_bap20 0 q_bap20 Vh_bap20 1
Cq_bap20 q_bap20 0 1p
Rq_bap20 q_bap20 0 1e9
Fq_ban20 0 q_ban20 Vh_ban20 1
Cq_ban20 q_ban20 0 1p
Rq_ban20 q_ban20 0 1e9
Fq_bap21 0 q_bap21 Vh_bap21 1
Cq_bap21 q_bap21 0 1p
Rq_bap21 q_bap21 0 1e9
Fq_ban21 0 q_ban21 Vh_ban21 1
Cq_ban21 q_ban21 0 1p
Rq_ban21 q_ban21 0 1e9
Fq_bap22 0 q_bap22 Vh_bap22 1
Cq_bap22 q_bap22 0 1p
Rq_bap22 q_bap22 0 1e9
Fq_ban22 0 q_ban22 Vh_ban22 1
Cq_ban22 q_ban22 0 1p
Rq_ban22 q_ban22 0 1e9
Fq_bap30 0 q_bap30 Vh_bap30 1
Cq_bap30 q_bap30 0 1p
Rq_bap30 q_bap30 0 1e9
Fq_ban30 0 q_ban30 Vh_ban30 1
Cq_ban30 q_ban30 0 1p
Rq_ban30 q_ban30 0 1e9
Fq_bap31 0 q_bap31 Vh_bap31 1
Cq_bap31 q_bap31 0 1p
Rq_bap31 q_bap31 0 1e9
Fq_ban31 0 q_ban31 Vh_ban31 1
Cq_ban31 q_ban31 0 1p
Rq_ban31 q_ban31 0 1e9
Fq_bap32 0 q_bap32 Vh_bap32 1
Cq_bap32 q_bap32 0 1p
Rq_bap32 q_bap32 0 1e9
Fq_ban32 0 q_ban32 Vh_ban32 1
Cq_ban32 q_ban32 0 1p
Rq_ban32 q_ban32 0 1e9
Fq_bbp10 0 q_bbp10 Vh_bbp10 1
Cq_bbp10 q_bbp10 0 1p
Rq_bbp10 q_bbp10 0 1e9
Fq_bbn10 0 q_bbn10 Vh_bbn10 1
Cq_bbn10 q_bbn10 0 1p
Rq_bbn10 q_bbn10 0 1e9
Fq_bbp11 0 q_bbp11 Vh_bbp11 1
Cq_bbp11 q_bbp11 0 1p
Rq_bbp11 q_bbp11 0 1e9
Fq_bbn11 0 q_bbn11 Vh_bbn11 1
Cq_bbn11 q_bbn11 0 1p
Rq_bbn11 q_bbn11 0 1e9
Fq_bbp12 0 q_bbp12 Vh_bbp12 1
Cq_bbp12 q_bbp12 0 1p
Rq_bbp12 q_bbp12 0 1e9
Fq_bbn12 0 q_bbn12 Vh_bbn12 1
Cq_bbn12 q_bbn12 0 1p
Rq_bbn12 q_bbn12 0 1e9
Fq_bbp20 0 q_bbp20 Vh_bbp20 1
Cq_bbp20 q_bbp20 0 1p
Rq_bbp20 q_bbp20 0 1e9
Fq_bbn20 0 q_bbn20 Vh_bbn20 1
Cq_bbn20 q_bbn20 0 1p
Rq_bbn20 q_bbn20 0 1e9
Fq_bbp21 0 q_bbp21 Vh_bbp21 1
Cq_bbp21 q_bbp21 0 1p
Rq_bbp21 q_bbp21 0 1e9
Fq_bbn21 0 q_bbn21 Vh_bbn21 1
Cq_bbn21 q_bbn21 0 1p
Rq_bbn21 q_bbn21 0 1e9
Fq_bbp22 0 q_bbp22 Vh_bbp22 1
Cq_bbp22 q_bbp22 0 1p
Rq_bbp22 q_bbp22 0 1e9
Fq_bbn22 0 q_bbn22 Vh_bbn22 1
Cq_bbn22 q_bbn22 0 1p
Rq_bbn22 q_bbn22 0 1e9
Fq_bbp30 0 q_bbp30 Vh_bbp30 1
Cq_bbp30 q_bbp30 0 1p
Rq_bbp30 q_bbp30 0 1e9
Fq_bbn30 0 q_bbn30 Vh_bbn30 1
Cq_bbn30 q_bbn30 0 1p
Rq_bbn30 q_bbn30 0 1e9
Fq_bbp31 0 q_bbp31 Vh_bbp31 1
Cq_bbp31 q_bbp31 0 1p
Rq_bbp31 q_bbp31 0 1e9
Fq_bbn31 0 q_bbn31 Vh_bbn31 1
Cq_bbn31 q_bbn31 0 1p
Rq_bbn31 q_bbn31 0 1e9
Fq_bbp32 0 q_bbp32 Vh_bbp32 1
Cq_bbp32 q_bbp32 0 1p
Rq_bbp32 q_bbp32 0 1e9
Fq_bbn32 0 q_bbn32 Vh_bbn32 1
Cq_bbn32 q_bbn32 0 1p
Rq_bbn32 q_bbn32 0 1e9
Fq_vcm 0 q_vcm Vh_vcm 1
Cq_vcm q_vcm 0 1p
Rq_vcm q_vcm 0 1e9

XARR tap tan tbp tbn
+ bap10 ban10 bap11 ban11 bap12 ban12 bap20 ban20 bap21 ban21 bap22 ban22 bap30 ban30 bap31 ban31 bap32 ban32
+ bbp10 bbn10 bbp11 bbn11 bbp12 bbn12 bbp20 bbn20 bbp21 bbn21 bbp22 bbn22 bbp30 bbn30 bbp31 bbn31 bbp32 bbn32
+ vcm 0 dac_array

* top-plate loads of the slice
Vdd vdda 0 {vdd}
Vclk clkc_s 0 0
Rclk clkc_s clkc 100
Vtrk trk_s 0 0
Rtrk trk_s trk 100
Vtrkb trkb_s 0 {vdd}
Rtrkb trkb_s trkb 100
Vinp vinp_s 0 0.6
Rinp vinp_s vinp {rsrc}
Vinn vinn_s 0 0.6
Rinn vinn_s vinn {rsrc}
XCMPA tap tan tap tan clkc dpa dna qa vdda 0 strongarm
XCMPM tap tan tbp tbn clkc dpm dnm qm vdda 0 strongarm
XCMPB tbp tbn tbp tbn clkc dpb dnb qb vdda 0 strongarm
XBP vinp tap tbp bap20 bap30 bap31 bap32 bbp20 bbp30 bbp31 bbp32 trk trkb vdda 0 bootstrap
XBN vinn tan tbn ban20 ban30 ban31 ban32 bbn20 bbn30 bbn31 bbn32 trk trkb vdda 0 bootstrap

.save time v(q_tap) v(q_tan) v(q_tbp) v(q_tbn) v(q_bap10) v(q_ban10) v(q_bap11) v(q_ban11) v(q_bap12) v(q_ban12) v(q_bap20) v(q_ban20) v(q_bap21) v(q_ban21) v(q_bap22) v(q_ban22) v(q_bap30) v(q_ban30) v(q_bap31) v(q_ban31) v(q_bap32) v(q_ban32) v(q_bbp10) v(q_bbn10) v(q_bbp11) v(q_bbn11) v(q_bbp12) v(q_bbn12) v(q_bbp20) v(q_bbn20) v(q_bbp21) v(q_bbn21) v(q_bbp22) v(q_bbn22) v(q_bbp30) v(q_bbn30) v(q_bbp31) v(q_bbn31) v(q_bbp32) v(q_bbn32) v(q_vcm)
.tran 10p {4*tslot+37*bslot} 0 100p
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata array.dat v(q_tap) v(q_tan) v(q_tbp) v(q_tbn) v(q_bap10) v(q_ban10) v(q_bap11) v(q_ban11) v(q_bap12) v(q_ban12) v(q_bap20) v(q_ban20) v(q_bap21) v(q_ban21) v(q_bap22) v(q_ban22) v(q_bap30) v(q_ban30) v(q_bap31) v(q_ban31) v(q_bap32) v(q_ban32) v(q_bbp10) v(q_bbn10) v(q_bbp11) v(q_bbn11) v(q_bbp12) v(q_bbn12) v(q_bbp20) v(q_bbn20) v(q_bbp21) v(q_bbn21) v(q_bbp22) v(q_bbn22) v(q_bbp30) v(q_bbn30) v(q_bbp31) v(q_bbn31) v(q_bbp32) v(q_bbn32) v(q_vcm)
.endc
.end
