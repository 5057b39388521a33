* dac_driver: bottom-plate driver of one DAC element, IHP SG13G2 sg13_lv

* pmos and nmos with the kit's junction formulas. A pmos wider than 3 um is split into an even
* number of fingers of at most 2.5 um, because one wide pmos finger carries about half the current
* per um. An nmos stays one finger: a wide finger has the lower threshold, which decides the vcm
* switch at low gate drive.
.subckt dd_pmos d g s b w=1e-6
.param ng={w > 3e-6 ? 2*ceil(w/5e-6) : 1}
.param asx={ng==1 ? w*0.34e-6 : (w/ng)*(0.68e-6+(ng-2)/2*0.38e-6)}
.param adx={ng==1 ? w*0.34e-6 : (w/ng)*0.19e-6*ng}
.param psx={ng==1 ? 2*(w+0.34e-6) : 2*((w/ng)*(2+(ng-2)/2)+0.68e-6+(ng-2)/2*0.38e-6)}
.param pdx={ng==1 ? 2*(w+0.34e-6) : (w/ng+0.38e-6)*ng}
XM d g s b sg13_lv_pmos w={w} l=0.13u ng={ng} as={asx} ad={adx} ps={psx} pd={pdx} $ size from caller
.ends dd_pmos

.subckt dd_nmos d g s b w=1e-6
XM d g s b sg13_lv_nmos w={w} l=0.13u as={w*0.34e-6} ad={w*0.34e-6} ps={2*(w+0.34e-6)} pd={2*(w+0.34e-6)} $ size from caller
.ends dd_nmos

* selection gate: candidate line a onto the storage node y while its outcome line is high
.subckt dd_tg a y g gb vdda vss w=1e-6
XMN a g y vss sg13_lv_nmos w={w} l=0.13u as={w*0.34e-6} ad={w*0.34e-6} ps={2*(w+0.34e-6)} pd={2*(w+0.34e-6)} $ size from caller
XMP a gb y vdda sg13_lv_pmos w={w} l=0.13u as={w*0.34e-6} ad={w*0.34e-6} ps={2*(w+0.34e-6)} pd={2*(w+0.34e-6)} $ passes the high level the nmos cannot
.ends dd_tg

.subckt dac_driver u0 u1 u2 u3 d0 d1 d2 d3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk hz botp botn vref vcm vbst vdda vss seg=1

* selection gates
* S1 gets 2u gates: its storage node carries the widest gate drivers, and 1u took 0.1 ns at ss_hot
* to write it, the largest single delay of an MSB move.
.param wsel = {seg==1 ? 2e-6 : 1e-6}

* output switches
.param wref = {seg==1 ? 36e-6 : seg==2 ? 12e-6 : 2e-6}
.param wss  = {seg==1 ? 10e-6 : seg==2 ? 3e-6  : 1e-6}
.param wcm  = {seg==1 ? 24e-6 : seg==2 ? 14e-6 : 3e-6}
.param wcmp = {seg==1 ? 6e-6 : seg==2 ? 4e-6 : 1e-6}

* gate drivers
.param wupn = {seg==1 ? 3e-6   : seg==2 ? 0.9e-6 : 0.3e-6}
.param wupp = {seg==1 ? 6e-6   : seg==2 ? 1.5e-6 : 0.6e-6}
.param wdnn = {seg==1 ? 4e-6   : seg==2 ? 1.2e-6 : 0.6e-6}
.param wdnp = {seg==1 ? 5e-6   : seg==2 ? 0.6e-6 : 0.3e-6}
.param wmn  = {seg==1 ? 7e-6   : seg==2 ? 2e-6   : 0.8e-6}
.param wmp  = {seg==1 ? 10e-6  : seg==2 ? 7e-6   : 2e-6}
.param wan  = {seg==1 ? 1.5e-6 : seg==2 ? 0.6e-6 : 0.3e-6}
.param wap  = {seg==1 ? 3e-6   : seg==2 ? 1.2e-6 : 0.6e-6}

* selection of the outcome's candidates
XTU0 u0 nu s0 sb0 vdda vss dd_tg w={wsel}
XTU1 u1 nu s1 sb1 vdda vss dd_tg w={wsel}
XTU2 u2 nu s2 sb2 vdda vss dd_tg w={wsel}
XTU3 u3 nu s3 sb3 vdda vss dd_tg w={wsel}
XTD0 d0 nd s0 sb0 vdda vss dd_tg w={wsel}
XTD1 d1 nd s1 sb1 vdda vss dd_tg w={wsel}
XTD2 d2 nd s2 sb2 vdda vss dd_tg w={wsel}
XTD3 d3 nd s3 sb3 vdda vss dd_tg w={wsel}

* tracking resets both bits to MID
XMRU nu trk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the floating storage low
XMRD nd trk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMRU

* vref gates
XUBN ub nu vss vss dd_nmos w={wupn} $ slower than am's fall, so the vcm switch is off before the vref switch is on
XUBP ub nu vdda vdda dd_pmos w={wupp} $ turns the vref pmos off fast
XDBN db nd vss vss dd_nmos w={wupn} $ as XUBN
XDBP db nd vdda vdda dd_pmos w={wupp} $ as XUBP

* vss gates, one stage after the vref gates
XUDN ud ub vss vss dd_nmos w={wdnn} $ turns the vss nmos off before am reaches vt
XUDP ud ub vdda vdda dd_pmos w={wdnp} $ vss nmos on with the vref pmos, once am has fallen
XDDN dd db vss vss dd_nmos w={wdnn} $ as XUDN
XDDP dd db vdda vdda dd_pmos w={wdnp} $ as XUDP

* vcm gate on the boost rail: am = NOR(nu, nd, hz)
XMAU am nu vss vss dd_nmos w={wmn} $ takes the vcm gates below vcm + vt before ub reaches the vref pmos threshold
XMAD am nd vss vss dd_nmos w={wmn} $ as XMAU
XMAH am hz vss vss dd_nmos w={wmn} $ as XMAU
XMBH bh hz vbst vbst dd_pmos w={wmp} $ 10/7/2u stack of three: lifts two vcm gates and amb's inverter (~110 fF at S1) in ~0.2 ns at ss
XMBD bd nd bh vbst dd_pmos w={wmp} $ as XMBH
XMBU am nu bd vbst dd_pmos w={wmp} $ as XMBH

* vcm pmos gate on vdda
XMIN amb am vss vss dd_nmos w={wan} $ holds amb low while am sits on the rail
XMIP amb am vdda vdda dd_pmos w={wap} $ lifts both vcm pmos gates before the vref pmos turns on

* p side: UP to vref, DOWN to vss, MID to vcm
XPR botp ub vref vdda dd_pmos w={wref} $ 36/12/2u: a 48-unit MSB move within 1/8 LSB 0.7 ns after s_k at ss
XPV botp dd vss vss dd_nmos w={wss} $ 10/3/1u: tail as fast as the vref side's
XPC botp am vcm vss dd_nmos w={wcm} $ 24/14/3u: the array's bottom wiring doubled the S2 and S3 loads; 14u for S2's returns at ss_cold
XPP botp amb vcm vdda dd_pmos w={wcmp} $ 6/4/1u: carries returns from vref while the plate is high
XWP botp vss cparasitic c={seg==1 ? 20e-15 : seg==2 ? 8e-15 : 4e-15} $ wire to the array

* n side: UP to vss, DOWN to vref, MID to vcm
XNR botn db vref vdda dd_pmos w={wref} $ as XPR
XNV botn ud vss vss dd_nmos w={wss} $ as XPV
XNC botn am vcm vss dd_nmos w={wcm} $ as XPC
XNP botn amb vcm vdda dd_pmos w={wcmp} $ as XPP
XWN botn vss cparasitic c={seg==1 ? 20e-15 : seg==2 ? 8e-15 : 4e-15} $ as XWP

.ends dac_driver
