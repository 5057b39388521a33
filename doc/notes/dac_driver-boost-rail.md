# dac_driver: the vcm switch on a boost rail, 38 transistors

This note describes the cell on an ideal 1.30 V rail. The rail was a bench source the
specification's bench does not supply; the slice now makes it in the boost cell, and the vcm
switch is a transmission gate again (doc/notes/dac_driver-supply-rail.md).

## Cell

The settling split (doc/notes/dac_driver-settling-split.md) put a third of the time in five driver
stages before the vcm switch turned on and two thirds in a vcm nmos with about 0.1 V of overdrive.
The cell was rebuilt around a gate for that nmos on a fixed rail `vbst` (1.30 V in the benches).
The rail does not follow vdda, so the largest voltage on any device is vbst itself: the vcm nmos
sees at most 1.30 V gate to plate with the plate at vss, the gate driver's pmos 1.30 V source to
gate, and no junction sits above its well. That holds at vdda = 1.32 V by construction, and at
vdda = 1.08 V the vcm nmos gets 0.80 V of gate drive instead of 0.58 V.

A driver is now, per element:
- two 4:1 selection stages of 1u transmission gates onto dynamic storage nodes nu and nd (no
  keeper, since every decision rewrites them and trk resets them while tracking),
- one inverter per bit for the vref pmos gate and one after it for the vss nmos gate,
- am = NOR(nu, nd, hz) on vbst, driving both vcm nmos gates, with no pull-up fight, since its
  three pmos are in series with its own inputs,
- six output switches. The vcm pmos is gone, because at 0.8 V of gate drive the nmos alone is
  strong enough.

That makes 38 transistors against 50 (the slice's 18 drivers go from 900 to 684).

The vcm gate turns on one stage after the storage write instead of five. Break-before-make for
the vref switch comes from thresholds rather than skew: the vref pmos, source at 1.0 V, conducts
only once its gate falls below about 0.55 V, while the vcm nmos next to a plate at vref or vcm
stops once am falls below about 0.95 V. am falls through three parallel nmos and the vref gate
through a 1.5u nmos, so the order holds at every corner.

## Figures

The bench puts six S1 drivers on two DACs (a10 to a12 on A, b10 to b12 on B) with one S2 and one
S3 driver on DAC A. All eight make the same four moves through the shared rref, rcm and a 10 ohm
boost rail, so every move is the worst case of a full S1 move on both DACs at once. The rest of each
DAC side sits on the vcm node. Schematic, `signoff sim signoff/rovlane_sar.toml driver --corner C`:

| corner | t_loop_s_ns | t_loop_ns | worst move | shoot_ref_ua | shoot_ua | e_move s1/s2/s3 fJ | p_move_mw |
|---|---|---|---|---|---|---|---|
| ss_cold | 0.979 | 1.112 | S1 DOWN to MID | 0.003 | 176 | 101 / 31 / 12 | 0.102 |
| ss_hot | 0.956 | 1.092 | S1 DOWN to MID | 0.37 | 160 | 101 / 31 / 12 | 0.101 |
| tt | 0.821 | 0.909 | S1 DOWN to MID | 0.07 | 67 | 114 / 35 / 13 | 0.115 |
| ff_hot | 0.684 | 0.751 | S1 DOWN to MID | 0.42 | 53 | 132 / 40 / 16 | 0.133 |

The budget is 1.0 ns from s_k (t_loop_s_ns). The worst UP or DOWN move is 0.76 ns from s_k at
ss_cold and 0.78 ns at ss_hot. hz_leak_ua stays under 0.007 uA. One run takes about 80 s.

## What is left

The tail of a return to MID now follows the vcm node, not the switch. Turning on the twelve S1
vcm nmos puts their channel and overlap charge (about 200 fC) onto the vcm network, which then
sits about 50 mV high and decays through rcm with about 130 ps (ss_cold). A decoupling capacitor
on vcm makes that worse: it lowers the step but lengthens rcm times C, and the injected charge
has to leave through rcm whatever the capacitor is. So none was added. The vcm node swings between 0.44 and 0.58 V at ss_cold (0.38 and 0.59 V
at ff_hot). vref fell by up to 49 mV at ss_cold (77 mV at ff_hot) when six S1 elements went UP at
once through rref, more than the table ever moves together (four at most). The UP moves still
settle in 0.76 ns from s_k at ss_cold, so no vref capacitor was added either. The boost rail dips
by at most 31 mV through its 10 ohm.

shoot_ua is a vss-to-vcm overlap. Entering MID from vss, am starts to rise as soon as nu leaves
vdda, because its pmos sit on vbst and see 0.22 V of gate drive at 1.08 V before nu has moved.
The vss gate follows only after two vdda stages. With 4u and 2u in the inverter of the S1 vss
gate and a 4u pmos in that of its vref gate, the overlap peaked at 331 uA at ss_cold and moved
about 15 fC from vcm to vss on each S1 entry into MID (t_loop_s_ns 0.965). Light inverters of
their own for the vss gates (42 transistors) cut S2 and S3 to 25 and 9 uA, but S1 rose to 417 uA,
since the light chain switches only at vdda/2. That version was not kept. The kept sizes (a 6u
pmos for the vref gate, 4u and 1.5u for the vss gate) halve the overlap to 176 uA for 14 ps more
t_loop_s_ns at ss_cold. Closing it fully would need a pull-up stack that waits for the vss gate,
which means five pmos in series or a pull-up fight. The figure stays as printed.
