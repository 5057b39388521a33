# Track bench: a one-sided load put rcm into the tracking time constant

The first benches/track.sp had one bootstrap with both DAC loads returned to the bench's vcm
through rcm = 50 ohm. It printed tau_track_ns = 0.52 at tt and settle_ns = 3.27 (to 1/4 LSB),
against about 0.35 ns expected from rsrc (50 ohm) times 4.9 pF plus the switch. At 35.5 ns each DAC
load drew 217 uA, all of which also flowed through rcm and lifted the loads' bottom plates.

This was a fault of the bench rather than the switch. In the slice the p and n sides' tracking
currents flow in opposite directions through vcm and cancel for a differential input, while the
one-sided bench made rcm a series resistance of the common-mode path.

The bench now drives both sides differentially, with two bootstraps and four DAC loads. It gave
tau_track_ns of 0.37 to 0.39 at tt and 0.50 to 0.52 at the slow corners, within the 0.6 ns budget.

Later the bench's ideal switches, which took the bottom plates of elements 20 and 30 to vcm in
hold, were replaced by nmos switches on trkb, and trk and trkb now reach the bootstraps through
100 ohm with 30 ps edges. `signoff sim signoff/rovlane_sar.toml track --corner C` (schematic) then
gave tau_track_ns = 0.372 at tt, 0.490 at ss_cold, 0.500 at ss_hot and 0.316 at ff_hot, and
vgs_max_v between 1.039 and 1.247, within the 1.32 V limit.
