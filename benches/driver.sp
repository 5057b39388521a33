* driver bench: dac_driver on two DACs with shared references, phase_gen's decode in the loop

.include ../cells/dac_driver.sp
.include ../cells/phase_gen.sp
.include ../cells/boost.sp

* supplies and references
Vpg vdda_pg 0 {vdd}
Vs1 vdda_1 0 {vdd}
Vs2 vdda_2 0 {vdd}
Vs3 vdda_3 0 {vdd}
Vs4 vdda_4 0 {vdd}
Vs5 vdda_5 0 {vdd}
Vrefs vref_src 0 {vref}
Rref vref_src vref {rref}
Vcms vcm_src 0 {vcm}
Rcm vcm_src vcm {rcm}
Vbs vdda_b 0 {vdd}
V06 v06 0 0.6

* clocks and frame through 50 ohm, 30 ps edges
Vclks clks_s 0 PULSE(0 {vdd} 1n 30p 30p 6.22n 12.5n)
Rclks clks_s clk_s 50
Vclkb clkb_s 0 PULSE(0 {vdd} 1n 30p 30p 1.01167n 2.08333n)
Rclkb clkb_s clk_b 50
Vtren track_en 0 PWL(0 {vdd} 3.1833n {vdd} 3.2633n 0 9.4333n 0 9.5133n {vdd})
Vcven conv_en 0 PWL(0 0 1.1n 0 1.18n {vdd} 9.4333n {vdd} 9.5133n 0)
Vmsb msb_s 0 PWL(0 {vdd} 3.1833n {vdd} 3.2633n 0)
Rmsb msb_s msb 100

* comparator strobes
* Decision 1 is the MSB cycle, where cmpM alone fires and raises s3. Decision 2 has cmpA last and
* decision 3 cmpB last: the drivers must move on the two strobes that decide the outcome, before
* the third comparator has decided.
Vdpm dpm_s 0 PWL(0.0000n 0 2.4917n 0 2.5217n {vdd} 3.1433n {vdd} 3.1733n 0 6.6583n 0 6.6883n {vdd} 7.3100n {vdd} 7.3400n 0)
Rdpm dpm_s dpm 100
Vdnm dnm_s 0 PWL(0.0000n 0 4.5750n 0 4.6050n {vdd} 5.2267n {vdd} 5.2567n 0 8.7417n 0 8.7717n {vdd} 9.3933n {vdd} 9.4233n 0)
Rdnm dnm_s dnm 100
Vdpa dpa_s 0 PWL(0.0000n 0 4.6750n 0 4.7050n {vdd} 5.2267n {vdd} 5.2567n 0)
Rdpa dpa_s dpa 100
Vdna dna_s 0 PWL(0.0000n 0 6.5583n 0 6.5883n {vdd} 7.3100n {vdd} 7.3400n 0 8.6417n 0 8.6717n {vdd} 9.3933n {vdd} 9.4233n 0)
Rdna dna_s dna 100
Vdpb dpb_s 0 PWL(0.0000n 0 6.7583n 0 6.7883n {vdd} 7.3100n {vdd} 7.3400n 0 8.6417n 0 8.6717n {vdd} 9.3933n {vdd} 9.4233n 0)
Rdpb dpb_s dpb 100
Vdnb dnb_s 0 PWL(0.0000n 0 4.4750n 0 4.5050n {vdd} 5.2267n {vdd} 5.2567n 0)
Rdnb dnb_s dnb 100

* candidates, changed 0.35 ns after each capture
* Outcomes 3, 0, 2, 1 take the elements UP, MID, DOWN, MID; every other outcome's candidate
* would move them elsewhere, so a wrong pick shows as a miss.
Vu0 u0 0 PWL(0.0000n 0 7.6000n 0 7.6800n {vdd})
Vd0 d0 0 PWL(0.0000n 0)
Vu1 u1 0 PWL(0.0000n 0 5.5167n 0 5.5967n {vdd} 7.6000n {vdd} 7.6800n 0)
Vd1 d1 0 PWL(0.0000n {vdd} 5.5167n {vdd} 5.5967n 0)
Vu2 u2 0 PWL(0.0000n 0 3.4333n 0 3.5133n {vdd} 5.5167n {vdd} 5.5967n 0 7.6000n 0 7.6800n {vdd})
Vd2 d2 0 PWL(0.0000n {vdd} 3.4333n {vdd} 3.5133n 0 5.5167n 0 5.5967n {vdd} 7.6000n {vdd} 7.6800n 0)
Vu3 u3 0 PWL(0.0000n {vdd} 3.4333n {vdd} 3.5133n 0 5.5167n 0 5.5967n {vdd} 7.6000n {vdd} 7.6800n 0)
Vd3 d3 0 PWL(0.0000n 0 3.4333n 0 3.5133n {vdd} 5.5167n {vdd} 5.5967n 0 7.6000n 0 7.6800n {vdd})

* element in hz: plates forced through 0, 0.5, 1.0 and 1.1 V with every switch off
Vhzon hzon 0 {vdd}
Vhzp botp4 0 PWL(0 0 2.5n 0 2.55n 0.5 4.5n 0.5 4.55n 1.0 6.5n 1.0 6.55n 1.1)
Vhzn botn4 0 PWL(0 1.1 2.5n 1.1 2.55n 1.0 4.5n 1.0 4.55n 0.5 6.5n 0.5 6.55n 0)

* element 20 of DAC A samples the input on its plates while tracking, then returns to vcm
Vinp vinp_src 0 0.15
Rinp vinp_src vinp {rsrc}
Vinn vinn_src 0 1.05
Rinn vinn_src vinn {rsrc}
* The stand-in switch opens with trk but does not close again when tracking restarts at 9.5 ns, so
* that the input does not disturb the last decision's moves through the top plates.
Vsmp smp_s 0 PWL(0 {vdd} 1.07n {vdd} 1.13n 0)
Rsmp smp_s smp 50
Vsmpb smpb_s 0 PWL(0 0 1.07n 0 1.13n {vdd})
Rsmpb smpb_s smpb 50
XSNP vinp smp botp5 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ stand-in for the bootstrap's plate switch
XSPP vinp smpb botp5 vdda_pg sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ passes the high input level
XSNN vinn smp botn5 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XSNP
XSPN vinn smpb botn5 vdda_pg sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XSPP

* The rail starts at its regulated level, because its start-up from a 0 V supply takes longer
* than this run and is the boost bench's to show.
XBST vbst clk_b vref vdda_b 0 boost
.ic v(vbst)=1.25

XPG clk_s clk_b track_en conv_en msb dpa dna dpm dnm dpb dnb trk trkb clkc_m clkc_ab s0 s1 s2 s3 sb0 sb1 sb2 sb3 dec k1 k0 rdy vdda_pg 0 phase_gen

* the sequencer's rdy: toggles on each rise of dec after the routed rdy path (as benches/capture.sp)
Vone_r one_r 0 {vdd}
Ardi [ %vd(dec 0) %vd(one_r 0) %vd(0 0) ] [ d_dec d_one d_zero ] drv_in
.model drv_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Ardt d_one d_dec d_zero d_zero d_rdy d_rdyn drv_tff
.model drv_tff d_tff(clk_delay={vdd < 1.14 ? 902p : vdd < 1.26 ? 569p : 378p} set_delay=1p reset_delay=1p
+ ic=0 rise_delay=1p fall_delay=1p)
Ardo [ d_rdy ] [ %vd(rdy 0) ] drv_out
.model drv_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0 t_rise=150p t_fall=150p)
XWRDY rdy 0 cparasitic c=20f

* measured elements on DAC A: a10, a20, a30
XA10 u0 u1 u2 u3 d0 d1 d2 d3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk 0 botp1 botn1 vref vcm vbst vdda_1 0 dac_driver seg=1
XA20 u0 u1 u2 u3 d0 d1 d2 d3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk 0 botp2 botn2 vref vcm vbst vdda_2 0 dac_driver seg=2
XA30 u0 u1 u2 u3 d0 d1 d2 d3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk 0 botp3 botn3 vref vcm vbst vdda_3 0 dac_driver seg=3
XH20 0 0 0 0 0 0 0 0 s0 s1 s2 s3 sb0 sb1 sb2 sb3 hzon hzon botp4 botn4 vref vcm vbst vdda_4 0 dac_driver seg=2
XZ20 u0 u1 u2 u3 d0 d1 d2 d3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk trk botp5 botn5 vref vcm vbst vdda_5 0 dac_driver seg=2

* every other S1 element of both DACs makes the same moves
XA11 u0 u1 u2 u3 d0 d1 d2 d3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk 0 bap11 ban11 vref vcm vbst vdda_5 0 dac_driver seg=1
XA12 u0 u1 u2 u3 d0 d1 d2 d3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk 0 bap12 ban12 vref vcm vbst vdda_5 0 dac_driver seg=1
XB10 u0 u1 u2 u3 d0 d1 d2 d3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk 0 bbp10 bbn10 vref vcm vbst vdda_5 0 dac_driver seg=1
XB11 u0 u1 u2 u3 d0 d1 d2 d3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk 0 bbp11 bbn11 vref vcm vbst vdda_5 0 dac_driver seg=1
XB12 u0 u1 u2 u3 d0 d1 d2 d3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk 0 bbp12 bbn12 vref vcm vbst vdda_5 0 dac_driver seg=1

* loads of the nine drivers and the comparators not in the bench
XLtrk trk 0 cparasitic c=140f $ two bootstraps, nine drivers, wire
XLtrkb trkb 0 cparasitic c=130f $ two bootstraps, wire
XLclkcm clkc_m 0 cparasitic c=45f $ cmpM's clock and wire
XLclkcab clkc_ab 0 cparasitic c=85f $ cmpA's and cmpB's clocks and wire
XLs0 s0 0 cparasitic c=65f $ nine drivers, two 1u nmos gates each, and 25 fF of wire
XLs1 s1 0 cparasitic c=65f
XLs2 s2 0 cparasitic c=65f
XLs3 s3 0 cparasitic c=65f
XLsb0 sb0 0 cparasitic c=65f $ nine drivers, two 1u pmos gates each, and wire
XLsb1 sb1 0 cparasitic c=65f
XLsb2 sb2 0 cparasitic c=65f
XLsb3 sb3 0 cparasitic c=65f
XLdec dec 0 cparasitic c=20f $ sequencer bridge, wire
XLk1 k1 0 cparasitic c=20f $ as XLdec
XLk0 k0 0 cparasitic c=20f $ as XLdec
XLdpm dpm 0 cparasitic c=25f $ strobe wire
XLdnm dnm 0 cparasitic c=25f
XLdpa dpa 0 cparasitic c=25f
XLdna dna 0 cparasitic c=25f
XLdpb dpb 0 cparasitic c=25f
XLdnb dnb 0 cparasitic c=25f

* bottom-plate wiring of the drawn array, the worst net of each class
XWp10 botp1 0 cparasitic c=126f
XWn10 botn1 0 cparasitic c=126f
XWp11 bap11 0 cparasitic c=126f
XWn11 ban11 0 cparasitic c=126f
XWp12 bap12 0 cparasitic c=126f
XWn12 ban12 0 cparasitic c=126f
XWbp10 bbp10 0 cparasitic c=126f
XWbn10 bbn10 0 cparasitic c=126f
XWbp11 bbp11 0 cparasitic c=126f
XWbn11 bbn11 0 cparasitic c=126f
XWbp12 bbp12 0 cparasitic c=126f
XWbn12 bbn12 0 cparasitic c=126f
XWp20 botp2 0 cparasitic c=96f
XWn20 botn2 0 cparasitic c=96f
XWph20 botp4 0 cparasitic c=96f
XWnh20 botn4 0 cparasitic c=96f
XWpz20 botp5 0 cparasitic c=96f
XWnz20 botn5 0 cparasitic c=96f
XWp30 botp3 0 cparasitic c=41f
XWn30 botn3 0 cparasitic c=41f

* DAC A: units of 5u x 5u (38 fF), the elements not driven here and the termination at vcm
XCap10 tap botp1 cap_cmim w=5u l=5u m=16
XCap11 tap bap11 cap_cmim w=5u l=5u m=16
XCap12 tap bap12 cap_cmim w=5u l=5u m=16
XCap20 tap botp2 cap_cmim w=5u l=5u m=4
XCap30 tap botp3 cap_cmim w=5u l=5u m=1
XCapz tap botp5 cap_cmim w=5u l=5u m=4
XCapr tap vcm cap_cmim w=5u l=5u m=7
XCan10 tan botn1 cap_cmim w=5u l=5u m=16
XCan11 tan ban11 cap_cmim w=5u l=5u m=16
XCan12 tan ban12 cap_cmim w=5u l=5u m=16
XCan20 tan botn2 cap_cmim w=5u l=5u m=4
XCan30 tan botn3 cap_cmim w=5u l=5u m=1
XCanz tan botn5 cap_cmim w=5u l=5u m=4
XCanr tan vcm cap_cmim w=5u l=5u m=7
XPtap tap 0 cparasitic c=200f $ comparator inputs, pass device, wire
XPtan tan 0 cparasitic c=200f
RTap tap v06 1G $ DC only
RTan tan v06 1G

* DAC B: the S1 elements driven, the rest at vcm
XCbp10 tbp bbp10 cap_cmim w=5u l=5u m=16
XCbp11 tbp bbp11 cap_cmim w=5u l=5u m=16
XCbp12 tbp bbp12 cap_cmim w=5u l=5u m=16
XCbpr tbp vcm cap_cmim w=5u l=5u m=16
XCbn10 tbn bbn10 cap_cmim w=5u l=5u m=16
XCbn11 tbn bbn11 cap_cmim w=5u l=5u m=16
XCbn12 tbn bbn12 cap_cmim w=5u l=5u m=16
XCbnr tbn vcm cap_cmim w=5u l=5u m=16
XPtbp tbp 0 cparasitic c=200f
XPtbn tbn 0 cparasitic c=200f
RTbp tbp v06 1G
RTbn tbn v06 1G

.save time v(vdda_pg) v(vref_src) v(vcm_src) v(dpa) v(dna) v(dpm) v(dnm) v(dpb) v(dnb) v(dec) v(msb) v(clk_s) v(trk)
.save v(s0) v(s1) v(s2) v(s3) v(botp1) v(botn1) v(botp2) v(botn2) v(botp3) v(botn3) i(vs1) i(vs2) i(vs3) i(vpg) i(vhzp) i(vhzn)
.save v(vref) v(vcm) v(vbst) v(botp5) v(botn5) v(tap) v(tan) v(tbp) v(tbn)
.save @n.xa10.xpp.xm.nsg13_lv_pmos[ids] @n.xa10.xnp.xm.nsg13_lv_pmos[ids]
.save @n.xa10.xpr.xm.nsg13_lv_pmos[ids] @n.xa10.xpv.xm.nsg13_lv_nmos[ids] @n.xa10.xpc.xm.nsg13_lv_nmos[ids]
.save @n.xa10.xnr.xm.nsg13_lv_pmos[ids] @n.xa10.xnv.xm.nsg13_lv_nmos[ids] @n.xa10.xnc.xm.nsg13_lv_nmos[ids]
.save @n.xa20.xpp.xm.nsg13_lv_pmos[ids] @n.xa20.xnp.xm.nsg13_lv_pmos[ids]
.save @n.xa20.xpr.xm.nsg13_lv_pmos[ids] @n.xa20.xpv.xm.nsg13_lv_nmos[ids] @n.xa20.xpc.xm.nsg13_lv_nmos[ids]
.save @n.xa20.xnr.xm.nsg13_lv_pmos[ids] @n.xa20.xnv.xm.nsg13_lv_nmos[ids] @n.xa20.xnc.xm.nsg13_lv_nmos[ids]
.save @n.xa30.xpp.xm.nsg13_lv_pmos[ids] @n.xa30.xnp.xm.nsg13_lv_pmos[ids]
.save @n.xa30.xpr.xm.nsg13_lv_pmos[ids] @n.xa30.xpv.xm.nsg13_lv_nmos[ids] @n.xa30.xpc.xm.nsg13_lv_nmos[ids]
.save @n.xa30.xnr.xm.nsg13_lv_pmos[ids] @n.xa30.xnv.xm.nsg13_lv_nmos[ids] @n.xa30.xnc.xm.nsg13_lv_nmos[ids]
.save @n.xa10.xmbh.xm.nsg13_lv_pmos[ids] @n.xa20.xmbh.xm.nsg13_lv_pmos[ids] @n.xa30.xmbh.xm.nsg13_lv_pmos[ids]
.nodeset v(xa10.nu)=0 v(xa10.nd)=0 v(xa20.nu)=0 v(xa20.nd)=0 v(xa30.nu)=0 v(xa30.nd)=0 v(xh20.nu)=0 v(xh20.nd)=0 v(xz20.nu)=0 v(xz20.nd)=0
.nodeset v(xa11.nu)=0 v(xa11.nd)=0 v(xa12.nu)=0 v(xa12.nd)=0 v(xb10.nu)=0 v(xb10.nd)=0 v(xb11.nu)=0 v(xb11.nd)=0 v(xb12.nu)=0 v(xb12.nd)=0
.tran 2p 11n

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run

* overlap current of a side: the middle one of its three switch currents, which is the largest
* current that two switches carry at once; shr counts only the pairs with the vref switch
let ia = abs(@n.xa10.xpr.xm.nsg13_lv_pmos[ids])
let ib = abs(@n.xa10.xpv.xm.nsg13_lv_nmos[ids])
let ic = abs(@n.xa10.xpc.xm.nsg13_lv_nmos[ids] + @n.xa10.xpp.xm.nsg13_lv_pmos[ids])
let hi = (ia + ib + abs(ia - ib)) / 2
let hi = (hi + ic + abs(hi - ic)) / 2
let lo = (ia + ib - abs(ia - ib)) / 2
let lo = (lo + ic - abs(lo - ic)) / 2
let sh1p = ia + ib + ic - hi - lo
let o1 = (ia + ib - abs(ia - ib)) / 2
let o2 = (ia + ic - abs(ia - ic)) / 2
let shr1p = (o1 + o2 + abs(o1 - o2)) / 2
let ia = abs(@n.xa10.xnr.xm.nsg13_lv_pmos[ids])
let ib = abs(@n.xa10.xnv.xm.nsg13_lv_nmos[ids])
let ic = abs(@n.xa10.xnc.xm.nsg13_lv_nmos[ids] + @n.xa10.xnp.xm.nsg13_lv_pmos[ids])
let hi = (ia + ib + abs(ia - ib)) / 2
let hi = (hi + ic + abs(hi - ic)) / 2
let lo = (ia + ib - abs(ia - ib)) / 2
let lo = (lo + ic - abs(lo - ic)) / 2
let sh1n = ia + ib + ic - hi - lo
let o1 = (ia + ib - abs(ia - ib)) / 2
let o2 = (ia + ic - abs(ia - ic)) / 2
let shr1n = (o1 + o2 + abs(o1 - o2)) / 2
let ia = abs(@n.xa20.xpr.xm.nsg13_lv_pmos[ids])
let ib = abs(@n.xa20.xpv.xm.nsg13_lv_nmos[ids])
let ic = abs(@n.xa20.xpc.xm.nsg13_lv_nmos[ids] + @n.xa20.xpp.xm.nsg13_lv_pmos[ids])
let hi = (ia + ib + abs(ia - ib)) / 2
let hi = (hi + ic + abs(hi - ic)) / 2
let lo = (ia + ib - abs(ia - ib)) / 2
let lo = (lo + ic - abs(lo - ic)) / 2
let sh2p = ia + ib + ic - hi - lo
let o1 = (ia + ib - abs(ia - ib)) / 2
let o2 = (ia + ic - abs(ia - ic)) / 2
let shr2p = (o1 + o2 + abs(o1 - o2)) / 2
let ia = abs(@n.xa20.xnr.xm.nsg13_lv_pmos[ids])
let ib = abs(@n.xa20.xnv.xm.nsg13_lv_nmos[ids])
let ic = abs(@n.xa20.xnc.xm.nsg13_lv_nmos[ids] + @n.xa20.xnp.xm.nsg13_lv_pmos[ids])
let hi = (ia + ib + abs(ia - ib)) / 2
let hi = (hi + ic + abs(hi - ic)) / 2
let lo = (ia + ib - abs(ia - ib)) / 2
let lo = (lo + ic - abs(lo - ic)) / 2
let sh2n = ia + ib + ic - hi - lo
let o1 = (ia + ib - abs(ia - ib)) / 2
let o2 = (ia + ic - abs(ia - ic)) / 2
let shr2n = (o1 + o2 + abs(o1 - o2)) / 2
let ia = abs(@n.xa30.xpr.xm.nsg13_lv_pmos[ids])
let ib = abs(@n.xa30.xpv.xm.nsg13_lv_nmos[ids])
let ic = abs(@n.xa30.xpc.xm.nsg13_lv_nmos[ids] + @n.xa30.xpp.xm.nsg13_lv_pmos[ids])
let hi = (ia + ib + abs(ia - ib)) / 2
let hi = (hi + ic + abs(hi - ic)) / 2
let lo = (ia + ib - abs(ia - ib)) / 2
let lo = (lo + ic - abs(lo - ic)) / 2
let sh3p = ia + ib + ic - hi - lo
let o1 = (ia + ib - abs(ia - ib)) / 2
let o2 = (ia + ic - abs(ia - ic)) / 2
let shr3p = (o1 + o2 + abs(o1 - o2)) / 2
let ia = abs(@n.xa30.xnr.xm.nsg13_lv_pmos[ids])
let ib = abs(@n.xa30.xnv.xm.nsg13_lv_nmos[ids])
let ic = abs(@n.xa30.xnc.xm.nsg13_lv_nmos[ids] + @n.xa30.xnp.xm.nsg13_lv_pmos[ids])
let hi = (ia + ib + abs(ia - ib)) / 2
let hi = (hi + ic + abs(hi - ic)) / 2
let lo = (ia + ib - abs(ia - ib)) / 2
let lo = (lo + ic - abs(lo - ic)) / 2
let sh3n = ia + ib + ic - hi - lo
let o1 = (ia + ib - abs(ia - ib)) / 2
let o2 = (ia + ic - abs(ia - ic)) / 2
let shr3n = (o1 + o2 + abs(o1 - o2)) / 2

* boost rail current of each measured driver, all of it through the top of am's stack (a source's sign)
let ib1 = -@n.xa10.xmbh.xm.nsg13_lv_pmos[ids]
let ib2 = -@n.xa20.xmbh.xm.nsg13_lv_pmos[ids]
let ib3 = -@n.xa30.xmbh.xm.nsg13_lv_pmos[ids]

wrdata driver.dat v(vdda_pg) v(vref_src) v(vcm_src) v(dpa) v(dna) v(dpm) v(dnm) v(dpb) v(dnb) v(dec) v(msb) v(clk_s) v(trk) v(s0) v(s1) v(s2) v(s3) v(botp1) v(botn1) v(botp2) v(botn2) v(botp3) v(botn3) i(vs1) i(vs2) i(vs3) i(vpg) i(vhzp) i(vhzn) ib1 ib2 ib3 sh1p sh1n sh2p sh2n sh3p sh3n shr1p shr1n shr2p shr2n shr3p shr3n v(vref) v(vcm) v(vbst) v(botp5) v(botn5) v(tap) v(tan) v(tbp) v(tbn)
shell python3 $ROOT/benches/driver_settle.py driver.dat
.endc
.end
