# dac_driver: the vcm switch needed a rail the specification's bench does not supply

## Fault

Every driver's switch to vcm was one nmos (XPC, XNC) whose gate swung to vbst, and every bench fed
vbst from a fixed 1.30 V source through 10 ohm. The specification's bench gives the slice only its
supply (1.08 to 1.32 V), vref and vcm through their resistances and the two clocks, and names a
transmission gate to common mode. With vbst tied to the drivers' supply, the function bench at
ss_cold (`signoff sim signoff/rovlane_sar.toml function --corner ss_cold`, schematic blocks,
extracted array) gave bad_codes 12, startup 18 periods, settle_err_mv 35.4 and a full-scale error
of 24.4 %. At 1.08 V the nmos has about 0.58 V of gate drive instead of 0.80 V, and an element
returning to vcm, above all from vref, has not settled when the comparators fire.

## Fix

- The slice makes the rail itself: the boost cell (doc/notes/boost-rail.md) on vdda_drv, set to
  1.25 vref, so its charge counts in the drivers' group. vbst left the ports of sar_analog and
  sar_slice, the benches and the datasheet's pins.
- The switch to vcm is a transmission gate: the nmos (24/14/3u for S1/S2/S3) on the boost rail and
  a pmos (6/4/1u) whose gate amb is am inverted on vdda. The pmos carries returns from vref.
- am's pull-up stack grew from 8/3/1.5u to 10/7/2u, because am's rise, not the switch, was the
  larger part of a return to MID at ss_cold.

## Attempts

| run (ss_cold unless named) | change | result |
|---|---|---|
| function | boost first cut (set point 1.22 V, 24 pF), TG with S2 nmos 9u, stack 10/5/2u | bad_codes 0, startup 1, settle 20.4 mV |
| driver | am pre-charged from vdda before the stack lifts it (two and four devices) | no saving in the rail's charge; not kept |
| boost, four corners | set point 1.25 V, 40 pF, 0.35 pF pump caps, 60u transfer switch | start-up 25.7 ns at ss_cold over its 25 ns row; bottom-plate driver 2.5u/5u gives 23.7 ns |
| function | the above | bad_codes 0, startup 1, settle 2.26 mV: an S2 return from vss before decision 4 |
| driver | S2 nmos 12u, pmos 4u | t_dm_s2 0.932 to 0.918 ns, too little |
| function, then tt, ss_hot, ff_hot | S2 nmos 14u and its stack 7u | bad_codes 0 and startup 1 at every corner; settle 1.43, 0.34, 0.86, 0.19 mV |

The boost's stress row stays 0.05 mV over at ff_hot, where vdda itself is 1.32 V (pending list).
