# track bench: a one-sided load put rcm into the tracking time constant

**Seen.** The first benches/track.sp (one bootstrap, both DAC loads to the bench's vcm through
rcm = 50 ohm) printed tau_track_ns = 0.52 at tt and settle_ns = 3.27 (1/4 LSB), against about
0.35 ns expected from rsrc (50 ohm) x 4.9 pF plus the switch. Probing the currents: 217 uA into
each DAC load at 35.5 ns, all of it also through rcm, which lifted the loads' bottom plates.

**Cause.** A bench fault, not the switch: in the slice the p and n sides' tracking currents flow
in opposite directions through vcm and cancel for a differential input; the one-sided bench made
rcm a series resistance of the common-mode path.

**Fix.** The bench drives both sides differentially (two bootstraps, four DAC loads): tau_track_ns
0.37-0.39 at tt, 0.50-0.52 at the slow corners (budget 0.6 ns).
