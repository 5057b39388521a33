# boost: the comparator held its last decision

## Seen

The first comparator drove its NOR SR latch from on and op directly. In a scratch deck that swept
one input 60 mV either side of the other in 100 ns (tt, the cell alone), the comparator that
compares vbst with vdda never changed its decision: its output stayed high with vbst 54 mV above
vdda. The pump was never enabled in the first scratch run of the bench, and the rail stayed at
vdda.

## Cause

The latch gates load on and op unequally, because one gate's output is high and the other's
low. With inputs near vdda the input pair's integration phase is short, so this state-dependent
load outweighs the input.

## Fix

on and op drive minimum inverters, and the SR latch hangs on those. Both inverters present the
same load at the start of each evaluation, since on and op are reset high. In the same sweep the
trip points of the rising and falling halves were then +1.0 and -1.3 mV at tt and +6.3 and
-6.4 mV at ss_cold, which is the decision delay at the sweep's rate.
