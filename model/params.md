# Model parameters

The model bench simulates the slice's blocks at one corner and mismatch seed, writes `params.txt`,
and runs the real-number model on it. `model/params.py` makes the file from five decks in
`model/decks/`, each of which includes the corner's header (models, seed, temperature, bench
parameters) and the listed cells, with the DAC array as extracted from its layout.

`params.txt` is plain text with one `name value` pair a line in SI units (V, F, C, s, ohm), and
`#` starts a comment. Every key below appears exactly once. The model fails on a missing key, an
unknown key or a line it cannot read, so a new key is added here and in the model together.

In the names, d is the DAC (a, b), s the side (p, n), e an element (10 11 12 20 21 22 30 31 32)
and c an element class (s1, s2, s3 for the elements 1x, 2x, 3x).

## Keys

| key | unit | meaning |
|---|---|---|
| `vdd` `vref` `vcm` `rref` `rcm` `rsrc` | V, ohm | the corner's supply and bench sources |
| `vin_cm` | V | input common mode, 0.6 |
| `c_<d><s>_<e>` | F | element capacitance, bottom plate to its own top plate |
| `c_<d><s>_t` | F | termination unit, vcm to the top plate |
| `cb_<d><s>_<e>` | F | the element's bottom plate to everything but its own top plate |
| `ctop_<d><s>` | F | the top plate to everything that is not an element or the termination |
| `vos_a` `vos_b` | V | trip points of cmpA and cmpB at their gates |
| `vos_m_0` | V | trip point of cmpM, A and B at one level |
| `vos_m_p2` `vos_m_m2` `vos_m_p8` `vos_m_m8` `vos_m_p32` `vos_m_m32` | V | trip point of cmpM with A 2, 8 or 32 LSB above (p) or below (m) B |
| `cmp_t1mv` | s | firing to the outcome line's rise for 1 mV at the gates |
| `cmp_tau` | s | regeneration time constant |
| `kick_up` `kick_down` | V | shift of a comparator's trip point while its neighbour decides a large positive or negative input |
| `lvl_<c>_<state>_<s>` | V | final bottom-plate level of side s in state mid, up or down |
| `qref_<c>_<from>_<to>` | C | charge drawn from vref by one move between mid, up and down (six keys a class) |
| `tdel_<c>` | s | outcome line's rise to the bottom plates' half-way point |
| `tau_<c>` | s | settling time constant of the bottom plates after the half-way point |
| `ron_trk` | ohm | on-resistance of a bootstrapped sampling switch at 0.6 V |
| `t_trk` | s | trk's rise to the sampling edge |

A trip point is the gate differential at which a comparator changes its decision: it decides high
(dp) above it. For cmpM the differential is the mean of DAC A's and DAC B's. The comparator model
is t(v) = `cmp_t1mv` - `cmp_tau` ln(|v| / 1 mV), for v the gate differential less the trip point,
and no less than its value at 100 mV.

## How each figure is made

**Array** (`array.sp`). Every port of the extracted array is held by a source at its level in
conversion (top plates 0.6 V, bottom plates and vcm 0.5 V) and stepped by 10 mV in turn. The
charge that each holding source delivers during a step, over the step, is its capacitance to the
stepped port, so the element and termination capacitances come with the seed's MIM mismatch and
the extracted wiring. The top plates carry the loads that `sar_analog` hangs on them: the three
comparators in reset and the two bootstraps in hold, whose compensation switches also load the
bottom plates of elements 20, 30, 31 and 32. `ctop` is a top plate's whole capacitance less its
elements and termination, so it holds the array's own wiring (including its coupling to the other
top plates), the comparators' idle inputs and the pass devices' junctions. The drivers' own output
junctions and wiring are part of the driver figures instead.

**Comparators** (`comparator.sp`). The deck is the offset bench's circuit and search, line for
line, so every device draws the same mismatch as there and the nine trip points are exactly that
bench's at the same seed: the gate differential before a search's last firing, moved by its last
step (0.1 mV) against that firing's decision. A search whose decisions all went one way ends at the
edge of its reach, and the run fails. The firing-to-strobe time of every firing whose input lies
between 0.5 and 20 mV from the comparator's trip point (about 20 a comparator) is fitted by least
squares to the regeneration law. `cmp_tau` is the largest of the three comparators' fitted time
constants, and `cmp_t1mv` is the slowest comparator's fitted time at 1 mV plus phase_gen's delay
from the decisive strobe to the outcome line.

**Kick** (`kick.sp`). The same three comparators, in the offset bench's circuit, search again:
cmpA from its trip point while DAC B sits 2 x 16 LSB above it, so that cmpM decides +16 LSB, and
cmpB from its own while DAC A sits 2 x 16 LSB below it, so that cmpM decides -16 LSB. The two cases
mirror each other, since cmpM's halves are alike. Each search has steps of 1.6 to 0.2 mV (reach
3 mV), and `kick_up` and `kick_down` are the new trip points less `vos_a` and `vos_b`.

**Drivers** (`driver.sp`). The drivers of elements 10, 20 and 30 of DAC A drive their elements on
the extracted array, whose top plates are held at 0.6 V and whose other bottom plates are held at
vcm. Each driver has its own vref source through `rref` and its own vcm source through `rcm`, so
its charge and settling are its own; the slice's drivers share these resistances, which the model
adds. Outcome line s3, its complement and the candidates come from sources with 50 ps edges
through 100 ohm, the complement falling ahead of s3 by as much as phase_gen's does at the corner
(72 ps at tt), and the boost rail is 1.3 V through 10 ohm. With its top plate held, an S1 element
moves about a quarter more charge than on the slice's floating top plate, so `tdel` and `tau` are
somewhat longer than the driver bench's. The moves are mid to up, up to down, down to mid, mid to
down, down to up and up to mid, one every 2 ns. For each move the bottom-plate difference (p less
n) gives the half-way time and the settling: `tau` is the time from 10 % to 1 % of the swing left,
over ln 10. `tdel` and `tau` are the largest of the six moves, `lvl` is the level at the end of a
move (the mean of the two moves that end in that state), and `qref` is the integral of the vref
source's current over the move, with overlap, junctions and any shoot-through.

**phase_gen and sampling** (`phase_gen.sp`, run before the driver deck). phase_gen with the
slice's loads runs one frame: the sampling edge, one decision of outcome 3 with cmpA's strobe
20 ps after cmpM's, and track_en falling and rising through the sequencer's own bridge and
flip-flop models (copied from `rtl/sar_seq.sp` when the deck is written) on the clk_b rises of
slots 1 and 4. The decode delay is from cmpA's strobe to s3, both at half supply, and sb3's lead on
s3 goes to the driver deck. With the slot-4 edge at 8.33 ns, t_trk = 12.5 ns + (clk_s to trk
falling) - 8.33 ns - (clk_b of slot 4 to trk rising). A bootstrap on trk and trkb holds through
the frame and then tracks at 0.6 V with its top-plate pins 10 mV above the input; `ron_trk` is that
voltage over the switch's current, read 1.8 and 2.2 ns after trk rises, and the two reads must
agree within 2 %. The gate takes about 1.0 ns (tt) to 1.5 ns (ss_cold) after trk's rise to boost
fully, and `t_trk` does not subtract it.

This deck runs at reltol 1e-3, which moved the decode delay, `t_trk` and `ron_trk` by less than
0.2 % at tt against the header's 1e-4 and halved its time. The driver deck keeps 1e-4, because
1e-3 moved `tau_s3` by 12 %.

## Failures

`params.py` exits non-zero, and writes no `params.txt`, when a deck's ngspice run exits non-zero
or logs an error, a table is missing, short or garbled, a search ends at the edge of its reach, a
comparator decides against an input inside the fit range or has too few firings there, an element
does not move or does not settle to 1 % within its move, the array's capacitances differ by more
than 0.5 fF between the two directions of a pair, the switch's resistance is still moving, or a
corner variable is missing.
