# Model parameters: the comparators' offsets must be the offset bench's own

The model takes cmpA's, cmpB's and cmpM's trip points at each seed from a copy of the offset
bench's circuit and search, so that the model and the offset row see the same comparators.

**First attempt.** The eight firings of the kick searches were appended to the offset bench's 40
firings in one deck, with two new integrator nodes and the extra terms in the DAC commands. At tt,
seed 1 (scratch ngspice run of the deck with the corner's header), the nine trip points moved by
0.02 to 0.20 mV against the offset bench's run at the same seed (`signoff sim
signoff/rovlane_sar.toml offset --corner tt --samples 2`): cmpM at +2 LSB read 1.286 mV against
1.487 mV. A second attempt that reused the bench's integrators moved them by up to 0.22 mV.

**Cause.** The devices draw the same mismatch, since they are instanced in the same order, but any
change to the circuit changes the time steps. The top plates float, so the charge that each firing
kicks onto them and the integration error accumulate differently, and each search ends within
0.1 mV of its trip point on either side, so two runs that differ at all can differ by 0.2 mV.

**Fix.** `model/decks/comparator.sp` is the bench's circuit and search line for line, with only
saved vectors and a table written at the end, and the kicks have their own deck
(`model/decks/kick.sp`). The trip points then equal the bench's to every printed digit at tt,
seeds 1 and 2 (`signoff sim signoff/params_probe.toml model --corner tt --samples 2`, a scratch
configuration that lists the model bench). A test holds the copy in step with the bench. For the
same reason the search was not shortened: fewer firings would shorten reaches that seeds have
already needed (offset-search-reach.md), and any change moves the offsets by up to 0.2 mV.
