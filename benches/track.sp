track: bootstrapped sampling switches of both sides, tracking and device voltages

.include ../cells/bootstrap.sp

.param tp=12.5n ttr=4n

* supplies and references
vdda vdda 0 {vdd}
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm {rcm}

* input
* Both sides step between 1.05 V and 0.15 V, 1 ns into each hold phase, so that every track phase
* settles a full-scale step. The two sides' tracking currents cancel in rcm, as in the slice.
vsig sig 0 pwl(0 0.15 1n 0.15 1.03n 1.05 13.5n 1.05 13.53n 0.15 26n 0.15 26.03n 1.05 38.5n 1.05 38.53n 0.15)
vsign sign 0 pwl(0 1.05 1n 1.05 1.03n 0.15 13.5n 0.15 13.53n 1.05 26n 1.05 26.03n 0.15 38.5n 0.15 38.53n 1.05)
rsrc sig vin {rsrc}
rsrcn sign vinn {rsrc}

* track phase in place of phase_gen
* Hold 8.5 ns and track 4 ns a period, 30 ps edges, each through 100 ohm standing in for the
* output resistance of phase_gen's trk and trkb drivers.
vtrk trk_s 0 pulse(0 {vdd} 8.5n 30p 30p {ttr-30p} {tp})
vtrkb trkb_s 0 pulse({vdd} 0 8.5n 30p 30p {ttr-30p} {tp})
rtrk trk_s trk 100
rtrkb trkb_s trkb 100

x1 vin topa topb ba20 ba30 ba31 ba32 bb20 bb30 bb31 bb32 trk trkb vdda 0 bootstrap
x2 vinn topan topbn ban20 ban30 ban31 ban32 bbn20 bbn30 bbn31 bbn32 trk trkb vdda 0 bootstrap

* DAC loads
* 56 units and the termination at vcm (2.19 pF, 38.2 um square), element 20 (4 units) and elements
* 30, 31, 32 (1 unit each) on the compensation switches. An nmos on trkb takes each of those bottom
* plates to vcm in hold, as the driver's MID state does.
.subckt dacload top b20 b30 b31 b32 vcm trkb vss
xc top vcm cap_cmim w=38.2u l=38.2u
xc20 top b20 cap_cmim w=10u l=7.66u
xc30 top b30 cap_cmim w=5u l=5u
xc31 top b31 cap_cmim w=5u l=5u
xc32 top b32 cap_cmim w=5u l=5u
xm20 b20 trkb vcm vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm30 b30 trkb vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm31 b31 trkb vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm32 b32 trkb vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends dacload
xla topa ba20 ba30 ba31 ba32 vcm trkb 0 dacload
xlb topb bb20 bb30 bb31 bb32 vcm trkb 0 dacload
xlan topan ban20 ban30 ban31 ban32 vcm trkb 0 dacload
xlbn topbn bbn20 bbn30 bbn31 bbn32 vcm trkb 0 dacload

.tran 2p 50n

* periods 3 and 4, after start-up: track from 33.5 ns (rising to 1.05 V) and 46 ns (to 0.15 V)
.meas tran t10 when v(topa)=0.24 rise=1 from=33.5n
.meas tran t90 when v(topa)=0.96 rise=1 from=33.5n
.meas tran tau_track_ns param='(t90-t10)/log(9)*1e9'
* within 1/4 LSB (3.9 mV) of the input on one side
.meas tran tset_r when v(topa)=1.0461 rise=1 from=33.5n
.meas tran tset_f when v(topa)=0.1539 fall=1 from=46n
.meas tran settle_ns param='max(tset_r-33.5n, tset_f-46n)*1e9'

* largest gate-source or gate-drain voltage of the devices that see the boosted gate
.meas tran gsa max par('v(x1.g)-v(vin)') from=20n to=50n
.meas tran gda max par('v(x1.g)-v(topa)') from=20n to=50n
.meas tran pz max par('v(x1.p)-v(x1.z)') from=20n to=50n
.meas tran gz max par('v(x1.g)-v(x1.z)') from=20n to=50n
.meas tran gvdd max par('v(x1.g)-v(vdda)') from=20n to=50n
.meas tran vgs_max_v param='max(max(gsa, gda), max(max(pz, gz), gvdd))'

* boost at the end of tracking, the lower of the two input levels
.meas tran bh find par('v(x1.g)-v(vin)') at=37.4n
.meas tran bl find par('v(x1.g)-v(vin)') at=49.9n
.meas tran boost_v param='min(bh, bl)'
.end
