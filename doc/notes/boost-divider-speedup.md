# boost: the divider lagged the rail by 80 ns

## Seen

In the third scratch run of the bench at tt the rail rose to 1.40 V after start-up, although the
comparator's threshold was 1.25 V. vfb sat at 0.71 of vbst, against the string's 0.80.

## Cause

The speed-up capacitors (150 and 37.5 fF) set vfb to the capacitive ratio during the ramp, and
the string's own capacitance to substrate (about 14 fF a unit) made that ratio 0.6 to 0.7 instead
of 0.8. The difference decays through the string's parallel resistance, about 80 ns with 2 Mohm.

## Fix

The string is now 1 Mohm, and the capacitors were sized by an AC run of the divider with the
string's capacitance included, so that the ratio at 0.34 to 1 GHz is within 0.2 % of the string's
(0.8196 at tt and 0.8184 at ff_hot at 0.34 GHz against 0.8197 for the rail's divider). Below
about 10 MHz the ratio dips by up to 0.8 %, which is 10 mV at the rail for a full step and decays
within about 30 ns.
