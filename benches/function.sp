function: the whole slice converts a DC staircase after a supply ramp and an off-phase reset
* Every supply and reference ramps from 0 V over 20 ns and rst_n is released at 30.2 ns, 2.5 bit
* cycles off the clk_s phase. The staircase has 2 warm-up levels and 16 judged levels at the ideal
* code centres 0 9 18 27 36 45 54 63 64 73 82 91 100 109 118 127, each applied 0.5 ns after a
* sampling edge (the first at 37.5 ns) and held for one conversion. Eight levels follow, each
* within a millivolt of a threshold, where a decision comes late at the slow corners: -1.0, -0.2,
* +0.2 and +1.0 mV about the MSB threshold, and -1.0, -0.2, +0.2 and +1.0 mV about the threshold
* of decision 2 between codes 47 and 48, at -0.2522 V on the slow corners' negative full scale of
* 2.017 Vppd (function runs of the slice before these levels). benches/function_judge.py reads
* function.dat.

.include sar_slice.sp

* supplies and references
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
vrst rst_s 0 pwl(0 0 30.2n 0 30.23n {vdd})
rrst rst_s rst_n {rsrc}

* input staircase
vsigp sigp 0 pwl(
+ 0n 0.650781 38n 0.650781 38.03n 0.416406 50.5n 0.416406 50.53n 0.103906 63n 0.103906 63.03n
+ 0.174219 75.5n 0.174219 75.53n 0.244531 88n 0.244531 88.03n 0.314844 100.5n 0.314844 100.53n
+ 0.385156 113n 0.385156 113.03n 0.455469 125.5n 0.455469 125.53n 0.525781 138n 0.525781
+ 138.03n 0.596094 150.5n 0.596094 150.53n 0.603906 163n 0.603906 163.03n 0.674219 175.5n
+ 0.674219 175.53n 0.744531 188n 0.744531 188.03n 0.814844 200.5n 0.814844 200.53n 0.885156
+ 213n 0.885156 213.03n 0.955469 225.5n 0.955469 225.53n 1.025781 238n 1.025781 238.03n
+ 1.096094
+ 250.5n 1.096094 250.53n 0.599500 263n 0.599500 263.03n 0.599900 275.5n 0.599900 275.53n
+ 0.600100 288n 0.600100 288.03n 0.600500 300.5n 0.600500 300.53n 0.473400 313n 0.473400 313.03n
+ 0.473800 325.5n 0.473800 325.53n 0.474000 338n 0.474000 338.03n 0.474400 350.5n 0.474400
+ 350.53n 0.599750 363n 0.599750 363.03n 0.599975 375.5n 0.599975 375.53n 0.600025 )
vsign sign 0 pwl(
+ 0n 0.549219 38n 0.549219 38.03n 0.783594 50.5n 0.783594 50.53n 1.096094 63n 1.096094 63.03n
+ 1.025781 75.5n 1.025781 75.53n 0.955469 88n 0.955469 88.03n 0.885156 100.5n 0.885156 100.53n
+ 0.814844 113n 0.814844 113.03n 0.744531 125.5n 0.744531 125.53n 0.674219 138n 0.674219
+ 138.03n 0.603906 150.5n 0.603906 150.53n 0.596094 163n 0.596094 163.03n 0.525781 175.5n
+ 0.525781 175.53n 0.455469 188n 0.455469 188.03n 0.385156 200.5n 0.385156 200.53n 0.314844
+ 213n 0.314844 213.03n 0.244531 225.5n 0.244531 225.53n 0.174219 238n 0.174219 238.03n
+ 0.103906
+ 250.5n 0.103906 250.53n 0.600500 263n 0.600500 263.03n 0.600100 275.5n 0.600100 275.53n
+ 0.599900 288n 0.599900 288.03n 0.599500 300.5n 0.599500 300.53n 0.726600 313n 0.726600 313.03n
+ 0.726200 325.5n 0.726200 325.53n 0.726000 338n 0.726000 338.03n 0.725600 350.5n 0.725600
+ 350.53n 0.600250 363n 0.600250 363.03n 0.600025 375.5n 0.600025 375.53n 0.599975 )
rsp sigp vinp {rsrc}
rsn sign vinn {rsrc}

x1 vinp vinn vref vcm clk_s clk_b rst_n code0 code1 code2 code3 code4 code5 code6 valid
+ vdda_cmp vdda_drv vdda_clk vddd 0 sar_slice

.save v(sigp) v(sign) v(clk_s) v(rst_n) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(code5) v(code6) v(x1.xa.tap) v(x1.xa.tan) v(x1.xa.tbp) v(x1.xa.tbn) v(x1.xa.clkc_m)
+ v(x1.xa.s0) v(x1.xa.s1) v(x1.xa.s2) v(x1.xa.s3)
* The sign-off header's gear at reltol 1e-4 fails the powered slice's operating point and takes
* about twice the iterations, so trap at 1e-3 (doc/notes/slice-simulation-time.md). TMAX is 90 ps:
* with 100 ps the run at ss_hot stopped on a time step too small at 261.6 ns.
.option method=trap reltol=1e-3
.tran 10p 402.5n 0 90p
.control
* ngspice lowers trtol to 1 for the whole circuit when XSPICE devices are present; 7 is its default
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata function.dat v(sigp)-v(sign) v(clk_s) v(rst_n) v(valid) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(code5) v(code6) v(x1.xa.tap)-v(x1.xa.tan) v(x1.xa.tbp)-v(x1.xa.tbn) v(x1.xa.clkc_m)
+ v(x1.xa.s0)+v(x1.xa.s1)+v(x1.xa.s2)+v(x1.xa.s3)
.endc
.end
