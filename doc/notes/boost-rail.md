# boost: regulated rail for the drivers' vcm switch gates

## Design

The cell makes vbst, the rail of the 18 drivers' am gates, from vdda. A clocked comparator
decides at every fall of clk_b whether the rail is below its set point (1.25 vref, so 1.25 V),
which is when the DACs have settled and vref is quiet. A second comparator decides whether the
rail is below 0.97 vdda. Below the set point the rail is charged from vdda through a 40 um pmos
(the direct path) while it is below 0.97 vdda, and through a two-phase charge pump otherwise. An
nmos diode from vdda brings the rail to vdda - vt while the supply is still too low for the
logic.

| port | direction | function |
|---|---|---|
| vbst | out | boost rail, about 1.22 to 1.30 V |
| clk_b | in | bit clock (480 MHz); the comparators evaluate while it is low |
| vref | in | reference of the set point (1.0 V) |
| vdda | supply | drivers' supply group (vdda_drv in the slice) |
| vss | supply | ground |

The pump has two 0.35 pF cap_cmim caps. Cap a kicks while clk_b is high and cap b while it is low,
only in cycles in which the pump is enabled; otherwise cap a stays charged to vdda and cap b stays
kicked. A kick turns the charge switch off, the transfer switch on and then lifts the bottom
plate, and its end turns the transfer switch off, the charge switch on and then lowers the bottom
plate. One switch therefore always holds the top plate, which stays near vdda or vbst, so no
switch sees the doubler's 2 vdda. Each kick moves about Cf (2 vdda - vbst), 0.32 pC at ss and
0.40 pC at tt, into 40 pF, which is about 10 mV. At ff_hot 0.97 vdda is above the set point, so
the pump never runs there and the direct path regulates alone.

Both comparators are StrongARMs with nmos inputs near 1 V and an SR latch behind inverters. vbst
is divided by 0.8 (vfb) and vdda by 0.776 (vdfb) in rhigh strings of about 1 Mohm, each with
speed-up caps whose ratio matches the string's, including its own capacitance.

The decoupling is a pmos gate capacitor (160 x 10/2 um, 40 pF), because cap_cmim would need
about 27,000 um2 for the same value. Its gate leakage at 1.25 V is about a sixth of an nmos gate's.

## Figures

Schematic, `signoff sim signoff/rovlane_sar.toml boost --corner C`. The bench ramps vdda, vref
and vcm from 0 V over 20 ns and then runs three frames of 12.5 ns from 51 ns, in which all 18
drivers leave MID over four moves and return to MID at once.

| corner | startup_ns | vbst_max_v | vbst_min_v | dip_mv | p_boost_mw | vgs_boost_v |
|---|---|---|---|---|---|---|
| tt | 4.38 | 1.2961 | 1.2483 | 36.5 | 0.481 | 1.3163 |
| ss_cold | 23.74 | 1.2942 | 1.2229 | 35.3 | 0.431 | 1.3176 |
| ss_hot | 24.06 | 1.2853 | 1.2190 | 35.8 | 0.430 | 1.3095 |
| ff_hot | 0 | 1.3020 | 1.2563 | 38.2 | 0.289 | 1.32005 |

startup_ns counts from the end of the ramp to the last rise through 1.17 V. At tt and ff_hot the
direct path reaches that level with the supply. The worst dip is always the return of all 18
elements to MID. A run takes about 2 minutes of one core.

p_boost_mw is the boost's own supply over the last two frames. In the first cut of the cell
(set point 1.22 V, 0.5 pF pump caps, 24 pF) it was 0.334 mW at tt, of which about 0.05 mW was
drawn with no load at all (the two comparators, the strings, the clock buffers and leakage), and
the pump took about 2.4 times the load's power against 1.9 for a lossless doubler. The higher set
point and the larger decoupling cost the rest of today's 0.48 mW at tt.

## Area

| part | size |
|---|---|
| pmos decoupling gate | 3,200 um2 |
| cap_cmim (pump caps 462, divider caps 745) | about 1,210 um2, which can sit over the decoupling |
| rhigh strings (10 units, 0.5 um wide, 73 to 84 um long) | about 380 um2 of resistor |
| other transistors | about 180 um of pmos switch width, two small StrongARMs and their logic |

## Open

- The stress row misses by 0.05 mV at ff_hot, where vdda is 1.32 V and a charge switch's gate
  driver undershoots vss while the top plate sits at vdda (see the pending list).
- Offsets were not drawn: the rail's set point moves by 1.25 times the regulation comparator's
  offset (5.5 mV threshold sigma a device).
- The comparators fire every 2.08 ns, about 0.03 mW of the idle draw; clocking the vdda
  comparator less often, or only in cycles after an enable, is the first saving to try.
