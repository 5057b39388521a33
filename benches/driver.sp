* driver bench: dac_driver S1, S2, S3 with phase_gen's outcome decode in the loop (Design review
* R4 and R7), plus one driver held in hz
*
* What it runs: one dac_driver of each segment (seg = 1, 2, 3) on its real load: its units as
* cap_cmim 5u x 5u (16 / 4 / 1 per side) from the bottom plate to a top-plate node that carries
* the rest of a DAC side (one cap_cmim, 2.45 pF on the node in all, its other plate on an ideal
* 0.5 V: the other bottom plates sit at vcm), the top plate held at 0.6 V by 1 Gohm (DC only),
* plus the bottom-plate wire (cparasitic 20 / 8 / 4 fF). vref (1.0 V) and vcm (0.5 V) come through
* rref and rcm, shared by the four drivers. phase_gen makes trk from clk_s / track_en, clkc from
* clk_b / conv_en, s0..s3 / sb0..sb3 and sel from the strobes; the drivers take s_k, sb_k and trk
* from it (hz at vss). The comparators are bench sources with 30 ps edges through 100 ohm (they
* are the stimulus). Loads standing in for the rest of the slice: trk 150 fF (two bootstraps,
* 14 drivers' trk inputs, three hz inputs, wire), trkb 130 fF, clkc 160 fF (three StrongARM
* clocks and wire), each s_k / sb_k 85 fF (14 other drivers' selection gates, ~3 fF each, and
* ~25 fF of wire, rounded up), sel 30 fF, each strobe 25 fF of wire.
* A fourth driver (seg = 2, element 20) sits in hz: its hz and trk held high, its candidates MID,
* s_k from phase_gen as for the others, its plates held by sources stepping through 0, 0.5, 1.0 and
* 1.1 V (botn the reverse order), so that each of its switches sees 0.5 V or more across it with
* vcm, vref or vss on the other side; hz_leak_ua is the largest current those sources deliver at
* the end of a step.
*
* Sequence (bit clock 480 MHz, sampling edge at 1 ns): tracking (trk high, all MID); decisions on
* the clk_b falling edges 2.04, 4.13, 6.21, 8.29 ns, strobes 0.35 ns (cmpA, cmpB) and 0.45 ns (cmpM)
* later, except that in decision 2 cmpA and in decision 3 cmpB come last (0.55 ns): those outcomes
* need only M and B (M and A), so the drivers must move before the third comparator decides.
* Reset on the next clk_b rise; the candidates change 0.35 ns after each capture with 80 ps edges.
* Outcomes and the candidate tables are chosen so that a wrong pick moves the element elsewhere:
*   decision 1: M=1 A=1 B=0 -> k=3: MID -> UP     (k2, k1 DOWN, k0 MID)
*   decision 2: M=0 A=1 B=0 -> k=0: UP  -> MID    (k1, k3 DOWN, k2 UP)   A last
*   decision 3: M=1 A=0 B=1 -> k=2: MID -> DOWN   (k3, k1 UP, k0 MID)    B last
*   decision 4: M=0 A=0 B=1 -> k=1: DOWN -> MID   (k0, k2 UP, k3 DOWN)
* benches/driver_settle.py reads driver.dat and prints, per segment, t_up_sN_ns, t_mid_sN_ns,
* t_dn_sN_ns, t_dm_sN_ns (DOWN -> MID), each from the later of the two strobes that decide the
* outcome (cmpM and cmpA for k = 3, 2; cmpM and cmpB for k = 1, 0) crossing vdda/2 to the later of
* botp and botn inside its 1/8-LSB band (3.9 / 15.6 / 62 mV); t_s_ps (that strobe to s_k),
* t_sel_ps (last of the three strobes to sel), t_loop_ns (worst settle time), t_loop_s_ns (the
* same from s_k: the driver alone), shoot_ua, t_trk_ps, each driver's vdda energy per move
* e_move_sN_fj, and phase_gen's vdda energy per decision e_dec_pg_fj. The deck prints hz_leak_ua
* itself (and the eight step currents hzp1..hzn4 it is the largest of, in A).
* The first round's t_loop_sel_ns, t_trk_join_ps, t_eq_join_ps, t_join_eq_ps are gone with sel's
* place in the loop and with eq / join. Runs in about 80 s a corner.

.include ../cells/dac_driver.sp
.include ../cells/phase_gen.sp

* ---- supplies and references ----
Vpg vdda_pg 0 {vdd}
Vs1 vdda_1 0 {vdd}
Vs2 vdda_2 0 {vdd}
Vs3 vdda_3 0 {vdd}
Vs4 vdda_4 0 {vdd}
Vrefs vref_src 0 {vref}
Rref vref_src vref {rref}
Vcms vcm_src 0 {vcm}
Rcm vcm_src vcm {rcm}
Vrest rest 0 0.5
V06 v06 0 0.6

* ---- clocks and frame (sample clock and bit clock through 50 ohm, 30 ps edges) ----
Vclks clks_s 0 PULSE(0 {vdd} 1n 30p 30p 6.22n 12.5n)
Rclks clks_s clk_s 50
Vclkb clkb_s 0 PULSE(0 {vdd} 1n 30p 30p 1.01167n 2.08333n)
Rclkb clkb_s clk_b 50
* track_en and conv_en: the sequencer's bridges, 80 ps edges
Vtren track_en 0 PWL(0 {vdd} 3.1833n {vdd} 3.2633n 0 9.4333n 0 9.5133n {vdd})
Vcven conv_en 0 PWL(0 0 1.1n 0 1.18n {vdd} 9.4333n {vdd} 9.5133n 0)

* ---- comparator strobes (stimulus) and the sequencer's candidates ----
Vdpm dpm_s 0 PWL(0.0000n 0 2.4917n 0 2.5217n {vdd} 3.1433n {vdd} 3.1733n 0 6.6583n 0 6.6883n {vdd} 7.3100n {vdd} 7.3400n 0)
Rdpm dpm_s dpm 100
Vdnm dnm_s 0 PWL(0.0000n 0 4.5750n 0 4.6050n {vdd} 5.2267n {vdd} 5.2567n 0 8.7417n 0 8.7717n {vdd} 9.3933n {vdd} 9.4233n 0)
Rdnm dnm_s dnm 100
Vdpa dpa_s 0 PWL(0.0000n 0 2.3917n 0 2.4217n {vdd} 3.1433n {vdd} 3.1733n 0 4.6750n 0 4.7050n {vdd} 5.2267n {vdd} 5.2567n 0)
Rdpa dpa_s dpa 100
Vdna dna_s 0 PWL(0.0000n 0 6.5583n 0 6.5883n {vdd} 7.3100n {vdd} 7.3400n 0 8.6417n 0 8.6717n {vdd} 9.3933n {vdd} 9.4233n 0)
Rdna dna_s dna 100
Vdpb dpb_s 0 PWL(0.0000n 0 6.7583n 0 6.7883n {vdd} 7.3100n {vdd} 7.3400n 0 8.6417n 0 8.6717n {vdd} 9.3933n {vdd} 9.4233n 0)
Rdpb dpb_s dpb 100
Vdnb dnb_s 0 PWL(0.0000n 0 2.3917n 0 2.4217n {vdd} 3.1433n {vdd} 3.1733n 0 4.4750n 0 4.5050n {vdd} 5.2267n {vdd} 5.2567n 0)
Rdnb dnb_s dnb 100
Vu0 u0 0 PWL(0.0000n 0 7.6000n 0 7.6800n {vdd})
Vd0 d0 0 PWL(0.0000n 0)
Vu1 u1 0 PWL(0.0000n 0 5.5167n 0 5.5967n {vdd} 7.6000n {vdd} 7.6800n 0)
Vd1 d1 0 PWL(0.0000n {vdd} 5.5167n {vdd} 5.5967n 0)
Vu2 u2 0 PWL(0.0000n 0 3.4333n 0 3.5133n {vdd} 5.5167n {vdd} 5.5967n 0 7.6000n 0 7.6800n {vdd})
Vd2 d2 0 PWL(0.0000n {vdd} 3.4333n {vdd} 3.5133n 0 5.5167n 0 5.5967n {vdd} 7.6000n {vdd} 7.6800n 0)
Vu3 u3 0 PWL(0.0000n {vdd} 3.4333n {vdd} 3.5133n 0 5.5167n 0 5.5967n {vdd} 7.6000n {vdd} 7.6800n 0)
Vd3 d3 0 PWL(0.0000n 0 3.4333n 0 3.5133n {vdd} 5.5167n {vdd} 5.5967n 0 7.6000n 0 7.6800n {vdd})
* hz driver: held in hz (and trk), MID candidates, plates on stepped sources
Vhzon hzon 0 {vdd}
Vhzp botp4 0 PWL(0 0 2.5n 0 2.55n 0.5 4.5n 0.5 4.55n 1.0 6.5n 1.0 6.55n 1.1)
Vhzn botn4 0 PWL(0 1.1 2.5n 1.1 2.55n 1.0 4.5n 1.0 4.55n 0.5 6.5n 0.5 6.55n 0)

* ---- the blocks ----
XPG clk_s clk_b track_en conv_en dpa dna dpm dnm dpb dnb trk trkb clkc s0 s1 s2 s3 sb0 sb1 sb2 sb3 sel vdda_pg 0 phase_gen
XD1 u0 u1 u2 u3 d0 d1 d2 d3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk 0 botp1 botn1 vref vcm vdda_1 0 dac_driver seg=1
XD2 u0 u1 u2 u3 d0 d1 d2 d3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk 0 botp2 botn2 vref vcm vdda_2 0 dac_driver seg=2
XD3 u0 u1 u2 u3 d0 d1 d2 d3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk 0 botp3 botn3 vref vcm vdda_3 0 dac_driver seg=3
XD4 0 0 0 0 0 0 0 0 s0 s1 s2 s3 sb0 sb1 sb2 sb3 hzon hzon botp4 botn4 vref vcm vdda_4 0 dac_driver seg=2

* ---- loads standing in for the rest of the slice ----
XLtrk trk 0 cparasitic c=150f $ two bootstraps 100 fF + 14 drivers x 1.6 fF + three hz inputs + wire
XLtrkb trkb 0 cparasitic c=130f $ two bootstraps + wire
XLclkc clkc 0 cparasitic c=160f $ three StrongARM clock inputs + wire
XLs0 s0 0 cparasitic c=85f $ 14 drivers x two 1u nmos gates (~4.4 fF) + ~25 fF wire
XLs1 s1 0 cparasitic c=85f
XLs2 s2 0 cparasitic c=85f
XLs3 s3 0 cparasitic c=85f
XLsb0 sb0 0 cparasitic c=85f $ 14 drivers x two 1u pmos gates + wire
XLsb1 sb1 0 cparasitic c=85f
XLsb2 sb2 0 cparasitic c=85f
XLsb3 sb3 0 cparasitic c=85f
XLsel sel 0 cparasitic c=30f $ sequencer bridge + wire
XLdpm dpm 0 cparasitic c=25f $ strobe wire to phase_gen
XLdnm dnm 0 cparasitic c=25f
XLdpa dpa 0 cparasitic c=25f
XLdna dna 0 cparasitic c=25f
XLdpb dpb 0 cparasitic c=25f
XLdnb dnb 0 cparasitic c=25f

* ---- the DAC loads ----
* S1 p side: 16 units of 38.3 fF (5u x 5u) from the top plate (plus) to the bottom plate
XCp1_0 tp1 botp1 cap_cmim w=5u l=5u
XCp1_1 tp1 botp1 cap_cmim w=5u l=5u
XCp1_2 tp1 botp1 cap_cmim w=5u l=5u
XCp1_3 tp1 botp1 cap_cmim w=5u l=5u
XCp1_4 tp1 botp1 cap_cmim w=5u l=5u
XCp1_5 tp1 botp1 cap_cmim w=5u l=5u
XCp1_6 tp1 botp1 cap_cmim w=5u l=5u
XCp1_7 tp1 botp1 cap_cmim w=5u l=5u
XCp1_8 tp1 botp1 cap_cmim w=5u l=5u
XCp1_9 tp1 botp1 cap_cmim w=5u l=5u
XCp1_10 tp1 botp1 cap_cmim w=5u l=5u
XCp1_11 tp1 botp1 cap_cmim w=5u l=5u
XCp1_12 tp1 botp1 cap_cmim w=5u l=5u
XCp1_13 tp1 botp1 cap_cmim w=5u l=5u
XCp1_14 tp1 botp1 cap_cmim w=5u l=5u
XCp1_15 tp1 botp1 cap_cmim w=5u l=5u
XRp1 tp1 rest cap_cmim w=35u l=35u $ the rest of the DAC side: 2.45 pF in all on tp1
XWp1 botp1 0 cparasitic c=20f $ bottom-plate wire
RTp1 tp1 v06 1G $ holds the floating top plate at 0.6 V (DC only)
* S1 n side: 16 units of 38.3 fF (5u x 5u) from the top plate (plus) to the bottom plate
XCn1_0 tn1 botn1 cap_cmim w=5u l=5u
XCn1_1 tn1 botn1 cap_cmim w=5u l=5u
XCn1_2 tn1 botn1 cap_cmim w=5u l=5u
XCn1_3 tn1 botn1 cap_cmim w=5u l=5u
XCn1_4 tn1 botn1 cap_cmim w=5u l=5u
XCn1_5 tn1 botn1 cap_cmim w=5u l=5u
XCn1_6 tn1 botn1 cap_cmim w=5u l=5u
XCn1_7 tn1 botn1 cap_cmim w=5u l=5u
XCn1_8 tn1 botn1 cap_cmim w=5u l=5u
XCn1_9 tn1 botn1 cap_cmim w=5u l=5u
XCn1_10 tn1 botn1 cap_cmim w=5u l=5u
XCn1_11 tn1 botn1 cap_cmim w=5u l=5u
XCn1_12 tn1 botn1 cap_cmim w=5u l=5u
XCn1_13 tn1 botn1 cap_cmim w=5u l=5u
XCn1_14 tn1 botn1 cap_cmim w=5u l=5u
XCn1_15 tn1 botn1 cap_cmim w=5u l=5u
XRn1 tn1 rest cap_cmim w=35u l=35u $ the rest of the DAC side: 2.45 pF in all on tn1
XWn1 botn1 0 cparasitic c=20f $ bottom-plate wire
RTn1 tn1 v06 1G $ holds the floating top plate at 0.6 V (DC only)
* S2 p side: 4 units of 38.3 fF (5u x 5u) from the top plate (plus) to the bottom plate
XCp2_0 tp2 botp2 cap_cmim w=5u l=5u
XCp2_1 tp2 botp2 cap_cmim w=5u l=5u
XCp2_2 tp2 botp2 cap_cmim w=5u l=5u
XCp2_3 tp2 botp2 cap_cmim w=5u l=5u
XRp2 tp2 rest cap_cmim w=39u l=39u $ the rest of the DAC side: 2.45 pF in all on tp2
XWp2 botp2 0 cparasitic c=8f $ bottom-plate wire
RTp2 tp2 v06 1G $ holds the floating top plate at 0.6 V (DC only)
* S2 n side: 4 units of 38.3 fF (5u x 5u) from the top plate (plus) to the bottom plate
XCn2_0 tn2 botn2 cap_cmim w=5u l=5u
XCn2_1 tn2 botn2 cap_cmim w=5u l=5u
XCn2_2 tn2 botn2 cap_cmim w=5u l=5u
XCn2_3 tn2 botn2 cap_cmim w=5u l=5u
XRn2 tn2 rest cap_cmim w=39u l=39u $ the rest of the DAC side: 2.45 pF in all on tn2
XWn2 botn2 0 cparasitic c=8f $ bottom-plate wire
RTn2 tn2 v06 1G $ holds the floating top plate at 0.6 V (DC only)
* S3 p side: 1 units of 38.3 fF (5u x 5u) from the top plate (plus) to the bottom plate
XCp3_0 tp3 botp3 cap_cmim w=5u l=5u
XRp3 tp3 rest cap_cmim w=40u l=40u $ the rest of the DAC side: 2.45 pF in all on tp3
XWp3 botp3 0 cparasitic c=4f $ bottom-plate wire
RTp3 tp3 v06 1G $ holds the floating top plate at 0.6 V (DC only)
* S3 n side: 1 units of 38.3 fF (5u x 5u) from the top plate (plus) to the bottom plate
XCn3_0 tn3 botn3 cap_cmim w=5u l=5u
XRn3 tn3 rest cap_cmim w=40u l=40u $ the rest of the DAC side: 2.45 pF in all on tn3
XWn3 botn3 0 cparasitic c=4f $ bottom-plate wire
RTn3 tn3 v06 1G $ holds the floating top plate at 0.6 V (DC only)

.save time v(vdda_pg) v(vref_src) v(vcm_src) v(dpa) v(dna) v(dpm) v(dnm) v(dpb) v(dnb) v(sel) v(clk_s) v(trk)
.save v(s0) v(s1) v(s2) v(s3) v(botp1) v(botn1) v(botp2) v(botn2) v(botp3) v(botn3) i(vs1) i(vs2) i(vs3) i(vpg) i(vhzp) i(vhzn)
.save @n.xd1.xpr.nsg13_lv_pmos[ids] @n.xd1.xpv.nsg13_lv_nmos[ids] @n.xd1.xpcn.nsg13_lv_nmos[ids] @n.xd1.xpcp.nsg13_lv_pmos[ids]
.save @n.xd1.xnr.nsg13_lv_pmos[ids] @n.xd1.xnv.nsg13_lv_nmos[ids] @n.xd1.xncn.nsg13_lv_nmos[ids] @n.xd1.xncp.nsg13_lv_pmos[ids]
.save @n.xd2.xpr.nsg13_lv_pmos[ids] @n.xd2.xpv.nsg13_lv_nmos[ids] @n.xd2.xpcn.nsg13_lv_nmos[ids] @n.xd2.xpcp.nsg13_lv_pmos[ids]
.save @n.xd2.xnr.nsg13_lv_pmos[ids] @n.xd2.xnv.nsg13_lv_nmos[ids] @n.xd2.xncn.nsg13_lv_nmos[ids] @n.xd2.xncp.nsg13_lv_pmos[ids]
.save @n.xd3.xpr.nsg13_lv_pmos[ids] @n.xd3.xpv.nsg13_lv_nmos[ids] @n.xd3.xpcn.nsg13_lv_nmos[ids] @n.xd3.xpcp.nsg13_lv_pmos[ids]
.save @n.xd3.xnr.nsg13_lv_pmos[ids] @n.xd3.xnv.nsg13_lv_nmos[ids] @n.xd3.xncn.nsg13_lv_nmos[ids] @n.xd3.xncp.nsg13_lv_pmos[ids]
.nodeset v(xd1.nu)=0 v(xd1.nd)=0 v(xd1.ub)={vdd} v(xd1.db)={vdd}
.nodeset v(xd2.nu)=0 v(xd2.nd)=0 v(xd2.ub)={vdd} v(xd2.db)={vdd}
.nodeset v(xd3.nu)=0 v(xd3.nd)=0 v(xd3.ub)={vdd} v(xd3.db)={vdd}
.nodeset v(xd4.nu)=0 v(xd4.nd)=0 v(xd4.ub)={vdd} v(xd4.db)={vdd}
.tran 2p 11n

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
* overlap current of each side: the largest of min(|I_a|, |I_b|) over the pairs of switches that
* must never conduct together (vref-vss, vref-vcm, vss-vcm) at each time point, where I_vcm is
* the transmission gate's two devices together
let ir = abs(@n.xd1.xpr.nsg13_lv_pmos[ids])
let iv = abs(@n.xd1.xpv.nsg13_lv_nmos[ids])
let ic = abs(@n.xd1.xpcn.nsg13_lv_nmos[ids]) + abs(@n.xd1.xpcp.nsg13_lv_pmos[ids])
let o1 = (ir + iv - abs(ir - iv)) / 2
let o2 = (ir + ic - abs(ir - ic)) / 2
let o3 = (iv + ic - abs(iv - ic)) / 2
let sh1p = (o1 + o2 + abs(o1 - o2)) / 2
let sh1p = (sh1p + o3 + abs(sh1p - o3)) / 2
let ir = abs(@n.xd1.xnr.nsg13_lv_pmos[ids])
let iv = abs(@n.xd1.xnv.nsg13_lv_nmos[ids])
let ic = abs(@n.xd1.xncn.nsg13_lv_nmos[ids]) + abs(@n.xd1.xncp.nsg13_lv_pmos[ids])
let o1 = (ir + iv - abs(ir - iv)) / 2
let o2 = (ir + ic - abs(ir - ic)) / 2
let o3 = (iv + ic - abs(iv - ic)) / 2
let sh1n = (o1 + o2 + abs(o1 - o2)) / 2
let sh1n = (sh1n + o3 + abs(sh1n - o3)) / 2
let ir = abs(@n.xd2.xpr.nsg13_lv_pmos[ids])
let iv = abs(@n.xd2.xpv.nsg13_lv_nmos[ids])
let ic = abs(@n.xd2.xpcn.nsg13_lv_nmos[ids]) + abs(@n.xd2.xpcp.nsg13_lv_pmos[ids])
let o1 = (ir + iv - abs(ir - iv)) / 2
let o2 = (ir + ic - abs(ir - ic)) / 2
let o3 = (iv + ic - abs(iv - ic)) / 2
let sh2p = (o1 + o2 + abs(o1 - o2)) / 2
let sh2p = (sh2p + o3 + abs(sh2p - o3)) / 2
let ir = abs(@n.xd2.xnr.nsg13_lv_pmos[ids])
let iv = abs(@n.xd2.xnv.nsg13_lv_nmos[ids])
let ic = abs(@n.xd2.xncn.nsg13_lv_nmos[ids]) + abs(@n.xd2.xncp.nsg13_lv_pmos[ids])
let o1 = (ir + iv - abs(ir - iv)) / 2
let o2 = (ir + ic - abs(ir - ic)) / 2
let o3 = (iv + ic - abs(iv - ic)) / 2
let sh2n = (o1 + o2 + abs(o1 - o2)) / 2
let sh2n = (sh2n + o3 + abs(sh2n - o3)) / 2
let ir = abs(@n.xd3.xpr.nsg13_lv_pmos[ids])
let iv = abs(@n.xd3.xpv.nsg13_lv_nmos[ids])
let ic = abs(@n.xd3.xpcn.nsg13_lv_nmos[ids]) + abs(@n.xd3.xpcp.nsg13_lv_pmos[ids])
let o1 = (ir + iv - abs(ir - iv)) / 2
let o2 = (ir + ic - abs(ir - ic)) / 2
let o3 = (iv + ic - abs(iv - ic)) / 2
let sh3p = (o1 + o2 + abs(o1 - o2)) / 2
let sh3p = (sh3p + o3 + abs(sh3p - o3)) / 2
let ir = abs(@n.xd3.xnr.nsg13_lv_pmos[ids])
let iv = abs(@n.xd3.xnv.nsg13_lv_nmos[ids])
let ic = abs(@n.xd3.xncn.nsg13_lv_nmos[ids]) + abs(@n.xd3.xncp.nsg13_lv_pmos[ids])
let o1 = (ir + iv - abs(ir - iv)) / 2
let o2 = (ir + ic - abs(ir - ic)) / 2
let o3 = (iv + ic - abs(iv - ic)) / 2
let sh3n = (o1 + o2 + abs(o1 - o2)) / 2
let sh3n = (sh3n + o3 + abs(sh3n - o3)) / 2
* hz driver: current its plate sources deliver at the end of each step (0.2 ns averages)
meas tran hzp1 avg i(vhzp) from=2.2n to=2.4n
meas tran hzp2 avg i(vhzp) from=4.2n to=4.4n
meas tran hzp3 avg i(vhzp) from=6.2n to=6.4n
meas tran hzp4 avg i(vhzp) from=10.6n to=10.8n
meas tran hzn1 avg i(vhzn) from=2.2n to=2.4n
meas tran hzn2 avg i(vhzn) from=4.2n to=4.4n
meas tran hzn3 avg i(vhzn) from=6.2n to=6.4n
meas tran hzn4 avg i(vhzn) from=10.6n to=10.8n
let hzl = vector(8)
let hzl[0] = abs(hzp1)
let hzl[1] = abs(hzp2)
let hzl[2] = abs(hzp3)
let hzl[3] = abs(hzp4)
let hzl[4] = abs(hzn1)
let hzl[5] = abs(hzn2)
let hzl[6] = abs(hzn3)
let hzl[7] = abs(hzn4)
let hz_leak = 1e6 * vecmax(hzl)
echo "hz_leak_ua = $&hz_leak"
* the figures: benches/driver_settle.py reads the table (it exits non-zero and prints none when
* the table is missing or garbled)
wrdata driver.dat v(vdda_pg) v(vref_src) v(vcm_src) v(dpa) v(dna) v(dpm) v(dnm) v(dpb) v(dnb) v(sel) v(clk_s) v(trk) v(s0) v(s1) v(s2) v(s3) v(botp1) v(botn1) v(botp2) v(botn2) v(botp3) v(botn3) i(vs1) i(vs2) i(vs3) i(vpg) sh1p sh1n sh2p sh2n sh3p sh3n
shell python3 $ROOT/benches/driver_settle.py driver.dat
.endc
.end
