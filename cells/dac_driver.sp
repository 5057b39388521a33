* dac_driver: one DAC element's bottom-plate driver (p side botp and n side botn): a 4:1
* transmission-gate selection per state bit, a kept storage node per bit, and the output switches
* with break-before-make by stage order and skew. IHP SG13G2 sg13_lv devices.
* 50 transistors for every seg (the first cut had 194).
*
* Ports (input loads from gate width: ~1.4 fF per um of nmos gate, ~1 fF per um of pmos gate)
*   u0..u3, d0..d3  in   the sequencer's precomputed next state for outcome k = 0..3 (u_k = UP,
*                        d_k = DOWN, neither = MID; never both). Load: the drain of one 1u/1u
*                        transmission gate (~1.5 fF); the line charges the storage node (~25 fF
*                        at S1, ~10 fF at S3) through that gate while s_k is high.
*   s0..s3          in   the outcome decoded in phase_gen (one-hot, all low while the comparators
*                        reset). Two 1/0.13 um nmos gates each, ~3 fF.
*   sb0..sb3        in   their complements: two 1/0.13 um pmos gates each, ~2 fF.
*   trk             in   high while tracking: two 0.5u nmos pull both storage nodes low (MID). ~1 fF.
*   hz              in   high: the vcm switches off (am held low, amb high). Tied to trk for
*                        elements 20 and 30 (their plates sample the input through the bootstrap)
*                        and to vss for the others. With hz = trk the state is MID as well, so the
*                        vref and vss switches are off too: all six switches off (benches/driver.sp,
*                        hz_leak_ua). hz high with trk low and a non-MID state is not a use of this
*                        cell. Load: one nmos (10/4/1.6u) and one 0.3u inverter: ~15 fF at S1,
*                        ~7 fF at S2 (elements 20), ~3 fF at S3 (elements 30).
*   botp, botn      out  bottom plates of the element's p-side and n-side units.
*   vref, vcm       in   references (bench: 1.0 V through rref, 0.5 V through rcm, shared).
*   vdda, vss       supply.
*   seg             param 1 = S1 (16 units a side, 613 fF + 20 fF wire), 2 = S2 (4 units, 153 fF),
*                        3 = S3 (1 unit, 38 fF).
*
* States: UP = botp at vref, botn at vss; DOWN = botp at vss, botn at vref; MID = both at vcm.
*
* Selection: the storage node nU (nD) takes u_k (d_k) through the transmission gate of the outcome
* k that phase_gen raises (s_k high, sb_k low) and keeps it after the strobes fall: a forward
* inverter nU -> uB and a weak long-channel inverter uB -> nU that the selection gates overpower;
* trk pulls nU and nD low. Nothing latches on an edge: the node follows the selected line while
* s_k is high, so a driver writes as soon as its outcome is known (s3 / s2 need only cmpM and
* cmpA). The candidate lines must hold while s_k is high (the sequencer changes them after the
* strobes have fallen, Design: "When the candidates are valid").
*
* Output stage (shared by the two sides: the p side's vref switch and the n side's vss switch
* both mean UP, the p side's vss switch and the n side's vref switch both mean DOWN). Stages
* counted from a write of nU / nD:
*   stage 1  vref pmos gates uB (p side), dB (n side) = NOT nU, NOT nD (forward inverters: weak
*            nmos, strong pmos: on slowly, off fast); am pulled low by nmos gated by nU, nD, hz.
*   stage 2  vss nmos gates dD (p side), uD (n side) = NOT dB, NOT uB (delay inverters: strong
*            nmos, weaker pmos: off fast); amb = NAND3(uB, dB, NOT hz), low in MID only: the vcm
*            pmos gates and the gate of am's pull-up pmos.
*   stage 3  am (vcm nmos gates) rises through that pmos once amb is low.
* Returning to MID, the vref switch turns off at stage 1, the vss switch at stage 2 and the vcm
* nmos on at stage 3 (the vcm pmos at stage 2, against the vss gate's fast fall). Leaving MID, the
* vcm nmos turn off at stage 1 (am's nmos overpower its pull-up until amb rises at stage 2) while
* the vref switch turns on at stage 1 through the forward inverter's weak nmos (skew) and the vss
* switch at stage 2. benches/driver.sp prints shoot_ua, the largest current through two switches
* of one side at once over every move, at each corner: 2.7 uA peak at tt, 0.3 and 2.5 uA at the slow
* corners, 13 uA at ff_hot, where the skew is thinnest (doc/notes/dac_driver-break-before-make.md).
* Against the suggested ~40 devices: +4 for the two delay inverters (the vss switches' one-stage
* lag), +6 for amb's NAND3 and the hz inverter (the vcm switches turn on after the vref and vss
* switches are off, and amb drives am's single pull-up pmos: a NOR3 driving ~175 fF of vcm nmos
* gates through a three-high pmos stack took ~0.3 ns to turn them on, doc/notes/dac_driver-mid-
* control.md).
*
* Transmission gate to vcm (Design review, finding R7): sized, not boosted. Operating-point probes
* at ss_cold (nmos passing 0.5 V, gate at vdda, 10 mV across): one finger of 32u 369 ohm, 48u 211,
* 64u 144, 100u 82; 16u 1012 ohm; the pmos beside it ~0.1 Mohm there. A plate coming down from vref
* ends with the nmos in saturation at ~0.1 V of overdrive, so at ss_cold every return to MID
* misses the 0.85 ns target (t_mid_sN_ns, doc/notes/dac_driver-tg-ss_cold.md); doubling the
* nmos widths gained 0.13 ns for twice the energy and was not kept.
*
* Timing (benches/driver.sp, decisive strobe to plates inside 1/8 LSB): worst 1.01 ns at tt,
* 1.95 ns at ss_cold, 1.57 ns at ss_hot, 0.80 ns at ff_hot (see the note files for the runs).

* Fingers: a pmos wider than 3 um is split into an even number of fingers of at most 2.5 um (one
* wide pmos finger carries about half the current per um); an nmos stays one finger (a wide nmos
* finger has the lower threshold). as/ad/ps/pd follow the kit's formulas for even finger counts
* (0.34 um outer, 0.38 um shared diffusion).

* ---- helper gates (names prefixed dd_ so they cannot clash with other cells) ------------------
* dd_inv: inverter; sizes and lengths from the caller.
.subckt dd_inv a y vdda vss wn=0.5e-6 wp=1e-6 lenn=0.13e-6 lenp=0.13e-6
.param ngp={wp > 3e-6 ? 2*ceil(wp/5e-6) : 1}
.param asp={ngp==1 ? wp*0.34e-6 : (wp/ngp)*(0.68e-6+(ngp-2)/2*0.38e-6)}
.param adp={ngp==1 ? wp*0.34e-6 : (wp/ngp)*0.19e-6*ngp}
.param psp={ngp==1 ? 2*(wp+0.34e-6) : 2*((wp/ngp)*(2+(ngp-2)/2)+0.68e-6+(ngp-2)/2*0.38e-6)}
.param pdp={ngp==1 ? 2*(wp+0.34e-6) : (wp/ngp+0.38e-6)*ngp}
XMN y a vss vss sg13_lv_nmos w={wn} l={lenn} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ size from caller
XMP y a vdda vdda sg13_lv_pmos w={wp} l={lenp} ng={ngp} as={asp} ad={adp} ps={psp} pd={pdp} $ size from caller
.ends dd_inv

* dd_tg: transmission gate a <-> y, nmos gate g, pmos gate gb; 1/0.13 um each (the selection).
.subckt dd_tg a y g gb vdda vss
XMN a g y vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1u: writes the storage node (~25 fF at S1) in ~60 ps at tt, beats the 0.3/1 keeper ~20x; 36 per s_k line (~100 fF with wire)
XMP a gb y vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1u: passes the high level that the nmos cannot
.ends dd_tg

* dd_mid: am = high in MID only (the vcm nmos gates). Pull-down: three parallel nmos gated by the
* storage nodes nu, nd and by hz (stage 1: the vcm nmos turn off as soon as a non-MID state is
* written). Pull-up: one pmos gated by amb (stage 2 after a write; amb also turns the vcm pmos
* on), so the vcm nmos turn on at stage 3, after the vref switches (stage 1) and the vss
* switches (stage 2) are off. When nu or nd rises, the nmos overpower the pull-up for the one
* stage until amb rises.
.subckt dd_mid nu nd hz amb am vdda vss wn=1e-6 wp=2e-6
.param ngp={wp > 3e-6 ? 2*ceil(wp/5e-6) : 1}
.param asp={ngp==1 ? wp*0.34e-6 : (wp/ngp)*(0.68e-6+(ngp-2)/2*0.38e-6)}
.param adp={ngp==1 ? wp*0.34e-6 : (wp/ngp)*0.19e-6*ngp}
.param psp={ngp==1 ? 2*(wp+0.34e-6) : 2*((wp/ngp)*(2+(ngp-2)/2)+0.68e-6+(ngp-2)/2*0.38e-6)}
.param pdp={ngp==1 ? 2*(wp+0.34e-6) : (wp/ngp+0.38e-6)*ngp}
XMN1 am nu vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ size from caller
XMN2 am nd vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ size from caller
XMN3 am hz vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ size from caller
XMP am amb vdda vdda sg13_lv_pmos w={wp} l=0.13u ng={ngp} as={asp} ad={adp} ps={psp} pd={pdp} $ size from caller
.ends dd_mid

* dd_nand3: y = NOT(a AND b AND c); nmos in series (a at the output).
.subckt dd_nand3 a b c y vdda vss wn=1e-6 wp=1e-6
XMN1 y a m1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ stack device, size from caller
XMN2 m1 b m2 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ stack device, size from caller
XMN3 m2 c vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ stack device (static hzb at the ground end), size from caller
XMP1 y a vdda vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ size from caller
XMP2 y b vdda vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ size from caller
XMP3 y c vdda vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ size from caller
.ends dd_nand3

* dd_bit: one state bit: 4:1 selection onto the storage node n, keeper, trk reset, and the two
* gate signals it makes: xb = NOT n (a vref pmos gate) and xd = n one stage later (a vss nmos gate).
.subckt dd_bit x0 x1 x2 x3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk n xb xd vdda vss wfn=1e-6 wfp=2e-6 wdn=1e-6 wdp=0.5e-6
XT0 x0 n s0 sb0 vdda vss dd_tg $ outcome 0
XT1 x1 n s1 sb1 vdda vss dd_tg $ outcome 1
XT2 x2 n s2 sb2 vdda vss dd_tg $ outcome 2
XT3 x3 n s3 sb3 vdda vss dd_tg $ outcome 3
XF n xb vdda vss dd_inv wn={wfn} wp={wfp} $ forward inverter: drives a vref pmos gate; weak nmos (slow on), strong pmos (fast off)
XK xb n vdda vss dd_inv wn=0.3e-6 wp=0.3e-6 lenn=1e-6 lenp=1e-6 $ keeper: 0.3/1 both, ~20x weaker than a selection gate, holds n after the strobes fall
XMR n trk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.5u: trk resets the bit (MID), beats the 0.3/1 keeper pmos ~10x
XD xb xd vdda vss dd_inv wn={wdn} wp={wdp} $ delay inverter: drives a vss nmos gate; strong nmos (fast off), weak pmos (slow on)
.ends dd_bit

* ---- the element ---------------------------------------------------------------------------
.subckt dac_driver u0 u1 u2 u3 d0 d1 d2 d3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk hz botp botn vref vcm vdda vss seg=1
* output switch sizes per segment
.param wr  = {seg==1 ? 20e-6 : seg==2 ? 6e-6 : 2e-6}
.param wv  = {seg==1 ? 6e-6  : seg==2 ? 2e-6 : 1e-6}
.param wcn = {seg==1 ? 64e-6 : seg==2 ? 24e-6 : 8e-6}
.param wcp = {seg==1 ? 8e-6  : seg==2 ? 4e-6 : 2e-6}
* gate drivers per segment
* wfn/wfp: forward inverter (vref pmos gate, ~25/8/3 fF): 1/0.5/0.3u nmos turns the vref pmos on slowly
* (skew against the vcm nmos' turn-off), 3/1.2/0.6u pmos turns it off fast
.param wfn = {seg==1 ? 1e-6 : seg==2 ? 0.5e-6 : 0.3e-6}
.param wfp = {seg==1 ? 3e-6 : seg==2 ? 1.2e-6 : 0.6e-6}
* wdn/wdp: delay inverter (vss nmos gate, ~9/3/1.5 fF, and amb's NAND3 input): 2/0.8/0.4u nmos turns the
* vss nmos off fast (before amb falls), equal pmos (its turn-on is a stage after the vcm nmos' turn-off)
.param wdn = {seg==1 ? 2e-6 : seg==2 ? 0.8e-6 : 0.4e-6}
.param wdp = {seg==1 ? 3e-6 : seg==2 ? 1.2e-6 : 0.6e-6}
* wmn/wmp: am's nmos pull-downs and its pmos pull-up (see dd_mid; ~175/66/22 fF of vcm nmos gates)
.param wmn = {seg==1 ? 10e-6 : seg==2 ? 4e-6 : 1.6e-6}
.param wmp = {seg==1 ? 10e-6 : seg==2 ? 4e-6 : 1.5e-6}
* wwn/wwp: amb's NAND3: drives two wcp gates and the wmp pull-up (~25/10/4 fF)
.param wwn = {seg==1 ? 3e-6 : seg==2 ? 1.5e-6 : 0.8e-6}
.param wwp = {seg==1 ? 3e-6 : seg==2 ? 1.2e-6 : 0.6e-6}
* derived finger counts and junctions
.param ngr={wr > 3e-6 ? 2*ceil(wr/5e-6) : 1}
.param asr={ngr==1 ? wr*0.34e-6 : (wr/ngr)*(0.68e-6+(ngr-2)/2*0.38e-6)}
.param adr={ngr==1 ? wr*0.34e-6 : (wr/ngr)*0.19e-6*ngr}
.param psr={ngr==1 ? 2*(wr+0.34e-6) : 2*((wr/ngr)*(2+(ngr-2)/2)+0.68e-6+(ngr-2)/2*0.38e-6)}
.param pdr={ngr==1 ? 2*(wr+0.34e-6) : (wr/ngr+0.38e-6)*ngr}
.param ngq={wcp > 3e-6 ? 2*ceil(wcp/5e-6) : 1}
.param asq={ngq==1 ? wcp*0.34e-6 : (wcp/ngq)*(0.68e-6+(ngq-2)/2*0.38e-6)}
.param adq={ngq==1 ? wcp*0.34e-6 : (wcp/ngq)*0.19e-6*ngq}
.param psq={ngq==1 ? 2*(wcp+0.34e-6) : 2*((wcp/ngq)*(2+(ngq-2)/2)+0.68e-6+(ngq-2)/2*0.38e-6)}
.param pdq={ngq==1 ? 2*(wcp+0.34e-6) : (wcp/ngq+0.38e-6)*ngq}
* state bits: U (p-side vref gate uB, n-side vss gate uD) and D (n-side vref gate dB, p-side vss gate dD)
XBU u0 u1 u2 u3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk nu ub ud vdda vss dd_bit wfn={wfn} wfp={wfp} wdn={wdn} wdp={wdp} $ sizes per segment above
XBD d0 d1 d2 d3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk nd db dd vdda vss dd_bit wfn={wfn} wfp={wfp} wdn={wdn} wdp={wdp} $ sizes per segment above
* MID control: amb = NAND3(uB, dB, NOT hz) low in MID only (vcm pmos gates, am pull-up);
* am high in MID only (vcm nmos gates)
XHZ hz hzb vdda vss dd_inv wn=0.3e-6 wp=0.3e-6 $ minimum: hz is static during a conversion (~1 fF on hz)
XW ub db hzb amb vdda vss dd_nand3 wn={wwn} wp={wwp} $ stage 2: drives two wcp gates and the am pull-up (~25 fF at S1); 3-stack nmos (on edge) slower than the vss gates' fall
XNM nu nd hz amb am vdda vss dd_mid wn={wmn} wp={wmp} $ 10/4/1.6u nmos pull am (two wcn gates, ~175 fF at S1) down and overpower the pull-up until amb rises (6u let ff_hot shoot 95 uA); 10/4/1.5u pmos lifts it in ~0.1 ns at tt
* output switches, p side: UP -> vref, DOWN -> vss, MID -> vcm
XPR botp ub vref vdda sg13_lv_pmos w={wr} l=0.13u ng={ngr} as={asr} ad={adr} ps={psr} pd={pdr} $ 20/6/2u in 2.5u fingers: S1 ~120 ohm at tt (tau ~60 ps on ~0.5 pF with rref), S2 and S3 scaled to their loads
XPV botp dd vss vss sg13_lv_nmos w={wv} l=0.13u as={wv*0.34e-6} ad={wv*0.34e-6} ps={2*(wv+0.34e-6)} pd={2*(wv+0.34e-6)} $ 6/2/1u: Vgs = vdd from vss, S1 ~150 ohm at ss_hot (tau ~80 ps)
XPCN botp am vcm vss sg13_lv_nmos w={wcn} l=0.13u as={wcn*0.34e-6} ad={wcn*0.34e-6} ps={2*(wcn+0.34e-6)} pd={2*(wcn+0.34e-6)} $ 64/24/8u one finger: 144/560/~2000 ohm at ss_cold passing 0.5 V (R7)
XPCP botp amb vcm vdda sg13_lv_pmos w={wcp} l=0.13u ng={ngq} as={asq} ad={adq} ps={psq} pd={pdq} $ 8/4/2u: helps the start of a return from vref (Vsg up to 1 V), nearly off at vcm
* output switches, n side: UP -> vss, DOWN -> vref, MID -> vcm
XNR botn db vref vdda sg13_lv_pmos w={wr} l=0.13u ng={ngr} as={asr} ad={adr} ps={psr} pd={pdr} $ as XPR
XNV botn ud vss vss sg13_lv_nmos w={wv} l=0.13u as={wv*0.34e-6} ad={wv*0.34e-6} ps={2*(wv+0.34e-6)} pd={2*(wv+0.34e-6)} $ as XPV
XNCN botn am vcm vss sg13_lv_nmos w={wcn} l=0.13u as={wcn*0.34e-6} ad={wcn*0.34e-6} ps={2*(wcn+0.34e-6)} pd={2*(wcn+0.34e-6)} $ as XPCN
XNCP botn amb vcm vdda sg13_lv_pmos w={wcp} l=0.13u ng={ngq} as={asq} ad={adq} ps={psq} pd={pdq} $ as XPCP
.ends dac_driver
