sine: the whole slice converts a coherent sine near Nyquist at -1 dBFS; SNDR and power
* Reset is released at 20.2 ns, after the supplies' ramp, the frame is found in the conversion
* sampled at 25 ns, the boost rail is up by about 45 ns at the slow corners, and the 64 recorded
* conversions are the last complete ones, sampled at 87.5 .. 875 ns after 4 warm-up
* conversions. fin = 31/64 x 80 MHz, 0.8913 V peak differential. power_mw is the mean power of
* the three analog supply groups, vref and vcm over the 64 recorded conversions. benches/sndr.py
* reads sine.dat for sndr_db.

.include sar_slice.sp

* supplies and references, ramped from 0 V over 20 ns: with the boost cell's clocked comparators
* and pump the powered slice has no operating point that gmin or source stepping finds
vcmp vdda_cmp 0 pwl(0 0 20n {vdd})
vdrv vdda_drv 0 pwl(0 0 20n {vdd})
vclk vdda_clk 0 pwl(0 0 20n {vdd})
vddd vddd 0 pwl(0 0 20n {vdd})
vref_src vref_s 0 pwl(0 0 20n {vref})
rref vref_s vref {rref}
vcm_src vcm_s 0 pwl(0 0 20n {vcm})
rcm vcm_s vcm {rcm}

* clocks and reset
vclks clks_s 0 pulse(0 {vdd} {12.5n-15p} 30p 30p {6.25n-30p} 12.5n)
rclks clks_s clk_s {rsrc}
vclkb clkb_s 0 pulse(0 {vdd} {12.5n-15p} 30p 30p {12.5n/12-30p} {12.5n/6})
rclkb clkb_s clk_b {rsrc}
vrst rst_s 0 pwl(0 0 20.2n 0 20.23n {vdd})
rrst rst_s rst_n {rsrc}

* input
* ngspice's SIN takes its phase in degrees: 17.18873 degrees is 0.3 rad
.param fin={31/64*80e6} amp={0.5*10**(-1/20)}
vsigp sigp 0 sin(0.6 {amp} {fin} 0 0 17.18873)
vsign sign 0 sin(0.6 {amp} {fin} 0 0 197.18873)
rsp sigp vinp {rsrc}
rsn sign vinn {rsrc}

x1 vinp vinn vref vcm clk_s clk_b rst_n code0 code1 code2 code3 code4 code5 code6 valid
+ vdda_cmp vdda_drv vdda_clk vddd 0 sar_slice

.save v(sigp) v(sign) v(clk_s) v(rst_n) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(code5) v(code6) v(vdda_cmp) v(vdda_drv) v(vdda_clk) v(vref_s) v(vcm_s)
+ i(vcmp) i(vdrv) i(vclk) i(vref_src) i(vcm_src)
* The sign-off header's gear at reltol 1e-4 takes about twice the iterations, so trap at 1e-3
* (doc/notes/slice-simulation-time.md). TMAX is 90 ps: with 100 ps the run at ff_hot stopped on a
* time step too small at 397 ns.
.option method=trap reltol=1e-3
.tran 10p 890n 0 90p
.control
* ngspice lowers trtol to 1 for the whole circuit when XSPICE devices are present; 7 is its default
set xtrtol=7
run

* power per group
let pcmp = -v(vdda_cmp)*i(vcmp)*1e3
let pdrv = -v(vdda_drv)*i(vdrv)*1e3
let pclk = -v(vdda_clk)*i(vclk)*1e3
let pref = -v(vref_s)*i(vref_src)*1e3
let pvcm = -v(vcm_s)*i(vcm_src)*1e3
let ptot = pcmp + pdrv + pclk + pref + pvcm
meas tran p_cmp_mw avg pcmp from=87.5n to=887.5n
meas tran p_drv_mw avg pdrv from=87.5n to=887.5n
meas tran p_clk_mw avg pclk from=87.5n to=887.5n
meas tran p_ref_mw avg pref from=87.5n to=887.5n
meas tran p_vcm_mw avg pvcm from=87.5n to=887.5n
meas tran power_mw avg ptot from=87.5n to=887.5n

set wr_singlescale
set wr_vecnames
wrdata sine.dat v(sigp)-v(sign) v(clk_s) v(rst_n) v(valid) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(code5) v(code6)
.endc
.end
