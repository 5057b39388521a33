# Model parameters: the neighbour kick

The kick is the shift of a comparator's trip point while its neighbour on the shared plates
decides a large input, measured as the comparator bench measures it: a search of the victim's trip
point with the neighbour deciding 16 LSB either way.

**First attempt: decision time instead of a search.** To save firings, cmpA fired three times at
4 mV above its trip point, first with cmpM near its own and then with cmpM deciding +16 and -16
LSB, and the input that its decision time implied (through its regeneration constant) gave the
shift. At tt, seed 1 (scratch ngspice run with the corner's header) this read +1.9 and -0.3 mV,
where searches in the same circuit found +1.11 and -1.11 mV and the comparator bench (nominal,
neighbours in reset) +1.13 and -1.03 mV. cmpA decided 16 ps later with cmpM deciding +16 LSB and
2 ps sooner with -16 LSB: a neighbour's large decision also slows the victim's regeneration, with
either sign, and the decision time cannot tell that from a trip-point shift. The kick deck now
searches, four firings a sign.

**Second fault: the search did not start at the trip point.** The first kick searches started
1.56 mV below it, because the update window before the first firing (0.04 to 0.54 ns) already
acted on the latches, whose outputs sat at their operating point (0.675 V) and read as a decision.
The deck now takes no step before the first firing. The offset bench has the same window, see
model_params-offset-search-start.md.

**Now.** cmpA searches from its offset while DAC B sits 2 x 16 LSB above it (`kick_up`), and cmpB
from its own while DAC A sits 2 x 16 LSB below it (`kick_down`, the mirror case of cmpM deciding
-16 LSB). At tt, seed 1: +1.118 and -1.099 mV; at ss_cold, nominal: +1.421 and -1.133 mV
(`signoff sim signoff/params_probe.toml model`). The steps run from 1.6 to 0.2 mV, so each kick
is read to within 0.2 mV, and a kick beyond 3 mV ends the search at its edge and fails the run.
