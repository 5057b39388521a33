sine: the whole slice converts a coherent sine near Nyquist at -1 dBFS; SNDR and power
* The slice (cells/sar_analog.sp on transistors, the sequencer in d_cosim) at the corner's
* supply. rst_n is released at 20.2 ns; the frame is found in the conversion sampled at 25 ns
* and conversions run from the one sampled at 37.5 ns: 4 warm-up + 64 recorded conversions (the
* last 64 complete ones in the record, sampled at 87.5 .. 875 ns). fin = 31/64 * 80 MHz =
* 38.75 MHz, -1 dBFS (0.8913 V peak differential, 0.4456 V a side about 0.6 V), ideal sources
* through rsrc a side; clocks from ideal sources through rsrc with 30 ps edges; vref and vcm
* through rref and rcm.
* Prints (deck): power_mw = mean power delivered by the vdda, vref and vcm sources over the 64
*   recorded conversions (87.5 .. 887.5 ns); pvdda_mw, pvref_mw, pvcm_mw its parts. The measures
*   sit in the .control block: a dot .meas makes ngspice's batch mode run the whole analysis a
*   second time.
* Prints (benches/sndr.py on sine.dat): sndr_db, enob_bits, tone_lsb.

.include sar_slice.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref_src vref_s 0 {vref}
rref vref_s vref {rref}
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm {rcm}

vclks clks_s 0 pulse(0 {vdd} {12.5n-15p} 30p 30p {6.25n-30p} 12.5n)
rclks clks_s clk_s {rsrc}
vclkb clkb_s 0 pulse(0 {vdd} {12.5n-15p} 30p 30p {12.5n/12-30p} {12.5n/6})
rclkb clkb_s clk_b {rsrc}
vrst rst_s 0 pwl(0 0 20.2n 0 20.23n {vdd})
rrst rst_s rst_n {rsrc}

* input: sin(2 pi fin t + 0.3 rad) differential; ngspice's SIN takes the phase in degrees (0.3 rad =
* 17.18873 degrees)
.param fin={31/64*80e6} amp={0.5*10**(-1/20)}
vsigp sigp 0 sin(0.6 {amp} {fin} 0 0 17.18873)
vsign sign 0 sin(0.6 {amp} {fin} 0 0 197.18873)
rsp sigp vinp {rsrc}
rsn sign vinn {rsrc}

x1 vinp vinn vref vcm clk_s clk_b rst_n code0 code1 code2 code3 code4 code5 code6 valid vdda vddd 0
+ sar_slice

.save v(sigp) v(sign) v(clk_s) v(rst_n) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(code5) v(code6) v(vdda) v(vref_s) v(vcm_s) i(vdda) i(vref_src) i(vcm_src)
* Solver: trapezoidal integration at reltol 1e-3 (the sign-off header's gear at 1e-4 fails the
* operating point of the powered slice and takes about twice the iterations); TMAX 100 ps (fourth
* argument): ngspice's default TMAX is the print step, which would force 10 ps steps throughout;
* the time-step control refines the edges below it (doc/notes/slice-simulation-time.md).
.option method=trap reltol=1e-3
.tran 10p 890n 0 100p
.control
* xtrtol: ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE devices are present
* (the sequencer's bridges); 7 keeps the analog time-step control at ngspice's default.
set xtrtol=7
run
* power: mean power delivered by the three sources over the 64 recorded conversions
let pvd = -v(vdda)*i(vdda)*1e3
let pvr = -v(vref_s)*i(vref_src)*1e3
let pvc = -v(vcm_s)*i(vcm_src)*1e3
let ptot = pvd + pvr + pvc
meas tran pvdda_mw avg pvd from=87.5n to=887.5n
meas tran pvref_mw avg pvr from=87.5n to=887.5n
meas tran pvcm_mw avg pvc from=87.5n to=887.5n
meas tran power_mw avg ptot from=87.5n to=887.5n
set wr_singlescale
set wr_vecnames
wrdata sine.dat v(sigp)-v(sign) v(clk_s) v(rst_n) v(valid) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(code5) v(code6)
.endc
.end
