# boost: the direct path held the rail at vdda

## Design

The rail charges straight from vdda through a 40 um pmos (the direct path) while it is below
vdda, and through the pump above. The direct path brings the 20 pF of decoupling up with the
supply ramp, which the pump alone could not do in time, and at ff_hot, where vdda (1.32 V) is
above the 1.22 V set point, it is the only path in use.

## Seen

A second comparator first compared vbst with vdda directly. Once the direct path had brought the
rail to vdda, both inputs were equal within the direct path's drop, the comparator kept saying
"below", and the pump stayed disabled. In scratch runs of the bench the rail sat at vdda from the
end of the ramp until 30 ns (tt) and 35 ns (ss_cold). A 4 % wider input device gave the
comparator an offset of 4 to 20 mV over the corners, about the direct path's drop under load, so
that was not kept.

## Fix

vdda is divided by a string of the same units as the rail's divider (vdfb = 0.795 vdda), and
the second comparator compares vdfb with vfb (0.82 vbst). Its decision lo means vbst below
0.97 vdda, so the pump takes over 32 mV (ss) to 36 mV (tt) below vdda whatever the direct path's
drop. The ratio comes from the string, not from device sizes. At ff_hot 0.97 vdda is 1.28 V,
above the set point, so the pump never runs there.
