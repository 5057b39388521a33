# dac_driver: the returns to vcm miss their budget with the drawn array's wiring

The driver bench now carries the bottom-plate wiring of the drawn array as a load to ground on
both plates of every driven element, the worst net of each class (126, 96 and 41 fF for S1, S2 and
S3, from doc/notes/dac_array-bottom-wiring.md), on top of the cell's own wire estimate. It also
makes decision 1 an MSB cycle on the new phase_gen and adds an S2 element that holds the input
(0.15 and 1.05 V) while tracking and returns to vcm after the sampling edge (t_hz_mid_ns). All
figures below are from the schematic, `signoff sim signoff/rovlane_sar.toml driver --corner C`.

## Attempts

1. The 38-transistor cell as it stood (vcm nmos 16, 4 and 1 um). The moves to vref or vss still
   settled in about 0.95 ns from the strobe, but every return to MID missed. At ss_cold
   t_loop_s_ns was 1.81 (S1 DOWN to MID), the S3 returns took 1.6 to 1.7 ns and t_hz_mid_ns was
   1.41, so the hz element was not settled when the first decision came. ss_hot gave 1.82. The
   plate coming down from vref or from the input is the slow one, because its vcm nmos has its
   source on vcm and so only 0.8 V of gate drive with 0.5 V of body bias, and S2 and S3 now carry
   about twice the load they were sized for.
2. Wider vcm nmos (24, 8 and 3 um) with am's drivers scaled to match (pull-downs 4, 1.5 and
   0.8 um, pull-up stack 8, 3 and 1.5 um). t_loop_s_ns fell to 1.44 at ss_cold and 1.42 at ss_hot,
   t_hz_mid_ns to 1.04 and 0.94, and the S3 returns to about 0.9 ns. The S1 returns stayed at
   1.5 to 1.6 ns. This version is kept (table below).
3. The same cell with a short between botp and botn gated by am (16, 6 and 2 um), so that the
   charge of a plate coming down from vref goes straight to the other plate instead of through
   vcm. The two plates met about 0.45 ns after the strobe, but about 80 mV above vcm, and t_loop_s_ns
   stayed at 1.45 (ss_cold). It added a vref-to-vss path while the short turned off, which showed
   as shoot_ref_ua of 34 uA at ss_hot. Not kept.

## What limits the S1 returns

After attempts 2 and 3 both plates of an S1 element follow the vcm node itself. Turning the vcm
nmos on (and the vref pmos off) lifts the plates and the vcm network by about 80 mV at ss_cold,
and the node then decays through rcm with about 270 ps, against 130 ps before. The longer time
constant comes from the wiring load that now hangs on vcm through every element in MID (twelve S1
plates at 126 fF). Wider switches do not help, because they inject more charge. A cure has to
cancel that charge (a dummy device driven the other way, at the cost of gate energy from the boost
rail) or come from a vcm source of lower impedance than the bench's rcm.

The miss is recorded with the figures of attempt 2, which is the cell as it stands.

| corner | t_loop_s_ns | t_hz_mid_ns | shoot_ua | shoot_ref_ua | p_move_mw |
|---|---|---|---|---|---|
| ss_cold | 1.439 | 1.038 | 174 | 0.007 | 0.133 |
| ss_hot | 1.418 | 0.935 | 158 | 0.97 | 0.133 |
| tt | 1.248 | 0.735 | 62 | 0.29 | 0.147 |
| ff_hot | 1.106 | 0.557 | 48 | 1.18 | 0.167 |

The vss-to-vcm overlap on entry into MID (shoot_ua) was not worked on again in this round. It
is about where doc/notes/dac_driver-boost-rail.md left it.
