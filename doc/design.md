# rovlane-sar slice design

The slice is a 7-bit, 80 MS/s differential SAR ADC on IHP SG13G2 (sg13_lv devices, cap_cmim
capacitors) that resolves two bits per cycle. Bootstrapped switches sample the input onto the top
plates of two differential capacitive DACs, A and B. Three StrongARM comparators decide on them:
cmpA on DAC A, cmpB on DAC B, and cmpM on the average of A and B through split input pairs. One
conversion is one MSB cycle and three 2-bit cycles with no pre-charge phase. The MSB transition
and the set-up of the first thresholds are merged into one move, and every later move takes the
DACs straight to the next thresholds, returning elements to common mode rather than to the opposite
reference. A SystemVerilog sequencer frames the conversion, captures the decisions and presents
the next DAC states in advance, so that no flip-flop sits between a decision and the DAC.

The input is 2 Vppd differential full scale at 0.6 V common mode, so one LSB is 15.625 mV
differential. The code is offset binary (0 is the most negative input). The reference is 1.0 V
and the common mode 0.5 V. The supply range is 1.08 to 1.32 V and the temperature range -40 to
85 C. The analog supply comes in three groups so that each group's power can be measured: the
comparators (vdda_cmp), the drivers with their boost cell (vdda_drv), and phase_gen with the
bootstraps (vdda_clk).

## Normal operation

### Sampling

While trk is high, each input pin reaches the top plates of A and B on its side through two
bootstrapped nmos switches driven from one boosted gate node, so that A and B sample at the same
instant. Every element's bottom plate sits at vcm, except elements 20, 30, 31 and 32 of each DAC, whose
drivers are off (hz) and whose bottom plates are tied to their own side's input through small
switches on the same boosted node (see Full-scale compensation). The comparators are in reset
with their tails precharged to vdda, so their idle input devices sit in depletion and load the
top plates with a small, steady capacitance.

Tracking ends at clk_s's rising edge, which reaches trk through one gate. The bootstraps then
release the top plates, elements 20, 30, 31 and 32 return to vcm, and the charge on each top plate holds
the sampled input.

### The MSB cycle

On clk_b's first falling edge in the conversion, clkc_m rises and cmpM alone decides the sign from
the sampled input. cmpA and cmpB stay in reset, because msb holds clkc_ab low. With msb high,
phase_gen decodes cmpM alone, so a positive input raises s3 and a negative one raises s0.

The drivers then make the merged MSB transition. The upper DAC goes straight to 48 units (its
three S1 elements against the sign) and the lower DAC to 16 units (one S1 element against the
sign). With top-plate sampling the comparators see the input plus the DAC, so a threshold is
subtracted by moving elements against the sign. For a positive input DAC A is the upper DAC and
the threshold elements go DOWN. For a negative input B is the upper DAC and they go UP.

### The 2-bit cycles

Decisions 2, 3 and 4 fire all three comparators on the next three falling edges of clk_b. Each
cycle works on a range [L, L+R) of the input's magnitude. The upper DAC sits at L + 3R/4, the
lower at L + R/4, and cmpM, which sees their average, at L + R/2. Because A is the upper DAC for a
positive input and the lower for a negative one, the three decisions form a thermometer for both
signs, and one decode gives the outcome k (0 to 3). The chosen quarter of the range is q = k for
a positive input and q = 3 - k for a negative one.

The outcome line s_k selects, in every driver, the state that the sequencer prepared for outcome
k, and both DACs move straight to the thresholds of the new range. An element that is no longer
needed returns to vcm. On the upper DAC one element of the next segment may be switched with the
sign to split a threshold where that keeps more elements in place (see Element table).

### End of conversion

Decision 4's candidates are all MID, so every element returns to vcm as soon as the last decision
is made. conv_en then falls and track_en rises, and trk rises to start tracking for the next
sample. The code is {sign, k2, k3, k4}, where k_n is the outcome of decision n, and it appears
with a valid strobe one bit-clock period wide in the last slot of the conversion. With the
quarters q2, q3, q4 of decisions 2 to 4 and the magnitude m = 16 q2 + 4 q3 + q4, the code is
64 + m for a positive input and 63 - m for a negative one.

## Blocks and ports

| block | file |
|---|---|
| bootstrap | cells/bootstrap.sp |
| dac_array | cells/dac_array.sp (written by cells/dac_array.py) and its layout, layout/dac_array.py |
| dac_driver | cells/dac_driver.sp |
| boost | cells/boost.sp |
| strongarm | cells/strongarm.sp |
| phase_gen | cells/phase_gen.sp |
| sar_analog | cells/sar_analog.sp |
| sequencer | rtl/sar_sequencer.sv, its element table rtl/sar_table.sv, the d_cosim wrapper rtl/sar_cosim.sv and its bridges rtl/sar_seq.sp |
| sar_slice | benches/sar_slice.sp, sar_analog and the sequencer as the benches use them |

### bootstrap

One instance a side. It drives both pass devices and the four input-sampling switches of its side
from one boosted node.

| port | dir | meaning |
|---|---|---|
| vin | in | input pin of this side |
| topa, topb | inout | top plates of DAC A and DAC B on this side |
| ba20, ba30, ba31, ba32, bb20, bb30, bb31, bb32 | inout | bottom plates of elements 20, 30, 31 and 32 of A and B, tied to vin while tracking |
| trk, trkb | in | high while tracking, and its complement |
| vdda, vss | supply | vdda_clk in the slice |

### dac_array

Four halves (A and B, p and n), each of 63 switched units and one termination to vcm. Every unit
is its own cap_cmim instance so that each draws its own mismatch, and the top plate is the MIM
side. The layout places the halves in common-centroid rows with A and B interleaved and a ring of
dummy units, and the slice benches simulate its extracted netlist.

| port | dir | meaning |
|---|---|---|
| tap, tan, tbp, tbn | inout | top plates: DAC A p and n, DAC B p and n |
| bap10 ban10 ... bbn32 | in | 36 bottom plates, b + DAC + side + element, in the element order below |
| vcm | in | bottom plate of the four terminations |
| vss | supply | dummy ring |

### dac_driver

One instance per element (18), driving the p and n bottom plates of that element. A selection stage
of transmission gates writes the candidate of the raised outcome line onto two storage nodes,
which a break-before-make stage turns into the vref, vss and vcm switches of each plate. The
switch to vcm is a transmission gate. Its nmos gate (am) swings to the boost cell's rail, because
at 1.08 V the supply leaves the nmos too little gate drive to settle a return to MID within the
bit cycle at the slow corners. Its pmos gate (amb) is am inverted on vdda.

| port | dir | meaning |
|---|---|---|
| u0..u3, d0..d3 | in | candidate of outcome k: u_k for UP, d_k for DOWN, neither for MID |
| s0..s3, sb0..sb3 | in | outcome lines and their complements |
| trk | in | resets the storage to MID while high |
| hz | in | turns every output switch off (tied to trk for elements 20, 30, 31 and 32, to vss for the others) |
| botp, botn | out | bottom plates of the element |
| vref, vcm | in | reference and common mode |
| vbst | in | gate rail of the vcm nmos, from the boost cell |
| vdda, vss | supply | vdda_drv in the slice |
| seg (param) | | 1, 2 or 3 for an element of 16, 4 or 1 units |

### boost

Makes vbst, the rail of the 18 drivers' vcm nmos gates, from vdda_drv: 1.25 V set against vref,
above the supply at 1.08 V and below it at 1.32 V. At each fall of clk_b, when the DACs have
settled and vref is quiet, one clocked comparator decides whether vbst is below 1.25 vref and a
second whether it is below 0.97 vdda. Below the set point the rail is charged through a pmos from
vdda while it is below 0.97 vdda, and by a two-phase charge pump otherwise. An nmos diode from
vdda lifts the rail to vdda - vt while the supply ramps and the logic cannot yet run. The pump's
switches sequence so that a top plate is always held near vdda or vbst, so no device sees two
supplies. A 40 pF pmos gate capacitor holds the rail through a frame of gate charge.

| port | dir | meaning |
|---|---|---|
| vbst | out | gate rail of the drivers' vcm nmos |
| clk_b | in | bit clock; the comparators evaluate while it is low |
| vref | in | reference of the set point |
| vdda, vss | supply | vdda_drv in the slice |

### strongarm

| port | dir | meaning |
|---|---|---|
| inpa, inna | in | input half a |
| inpb, innb | in | input half b, summed with half a on the same integration nodes |
| clkc | in | high to evaluate, low to reset |
| dp, dn | out | strobes, both low in reset, held until reset once one rises; dp rises if (inpa + inpb)/2 > (inna + innb)/2, dn otherwise |
| q | out | SR latch output (1 for dp), not read by the sequencer |
| vdda, vss | supply | vdda_cmp in the slice |

cmpA has both halves on A (tap, tan), cmpB both on B (tbp, tbn), and cmpM half a on A and half b
on B.

### phase_gen

| port | dir | meaning |
|---|---|---|
| clk_s | in | sample clock, whose rising edge ends tracking |
| clk_b | in | bit clock, on whose falling edges the comparators fire |
| track_en, conv_en | in | frame from the sequencer |
| msb | in | high in the MSB cycle |
| dpa dna dpm dnm dpb dnb | in | strobes of cmpA, cmpM and cmpB |
| rdy | in | toggles once per capture, after the sequencer's candidates |
| trk, trkb | out | trk = track_en AND NOT clk_s, and its complement |
| clkc_m | out | rises with clk_b's fall while conv_en is high, falls once clk_b is high and the decision has been taken; clocks cmpM |
| clkc_ab | out | as clkc_m for cmpA and cmpB together, and low while msb is high |
| s0..s3, sb0..sb3 | out | outcome lines and their complements |
| k1, k0 | out | the outcome as two bits |
| dec | out | the decision has been taken, the sequencer's capture clock |
| vdda, vss | supply | vdda_clk in the slice |

The outcome decode is

    s3 = dpm AND (dpa OR msb)      s2 = dpm AND dna
    s1 = dnm AND dpb               s0 = dnm AND (dnb OR msb)
    k1 = s3 OR s2                  k0 = s3 OR s1

so that k = M ? (A ? 3 : 2) : (B ? 1 : 0) for the comparators' decisions M, A and B. Each s_k
rises as soon as the two comparators it needs have decided, and all four are low while the
comparators reset. k1 and k0 come one gate after the decode. msb enters the decode through a latch
that is held while cmpM evaluates.

The decision is taken (capb falls) once an outcome is decided and the candidates of the previous
capture are at the drivers: phase_gen toggles its own copy of rdy on dec, and ready = (tog ==
rdy) falls a few gates after dec and rises when the sequencer's rdy follows. capb then holds until
the comparators reset. dec rises when capb has fallen and the decode, delayed through four
inverters, has too, so k1 and k0 lead it by 0.41 ns at the slow corners (0.17 ns at ff_hot) and
pass the sequencer's 4:1 choice before its flip-flops take them. tog is cleared while conv_en is
low and clk_s high, between conversions, as the sequencer clears rdy.

The outcome lines are the drivers' write window. sb_k is one gate from the comparators' strobes
(a three-high nmos stack with wcb) and s_k one inverter after it, so a line rises with its
decision. wcb falls two gates after dec's own condition, so each line pair ends at most 0.44 ns
after dec at the slow corners (0.22 ns at ff_hot), whatever the comparators still hold, and
before a new candidate can reach a driver (0.88 ns after dec at the slow Liberty,
0.37 ns at the fast). A driver follows its candidates while its window is open, so a line that rose before its
candidates arrived still takes them: the window cannot close before dec, which waits for rdy,
and stays open long enough after rdy for a driver to follow the latest candidate (rdy_cover:
the window's end 0.91 ns after rdy at the slow corners, less the 0.19 ns a driver takes).

A comparator clock falls at clk_b's rise only once the decision has been taken. A flag for each
clock is set once capb has fallen (or while the clock is low), held while clk_b is high and
cleared while it is low. A comparator that is still undecided when clk_b rises, or whose decision
waits for rdy, goes on holding its outcome and is reset a few gates after the decision is taken.
Its outcome line then rises fully, and the drivers and the sequencer both act on it. Resetting it
at clk_b's rise instead left a short pulse that moved some drivers while the sequencer captured
nothing, which happened about once in a hundred conversions at ss_cold.

### sar_analog

The analog top: two bootstraps, the array, three comparators, phase_gen, the boost cell and 18
drivers. DAC A and DAC B carry identical loads. The slice draws on nothing but its supplies, vref,
vcm and the two clocks.

| port | dir | meaning |
|---|---|---|
| vinp, vinn | in | input |
| vref, vcm | in | reference and common mode |
| clk_s, clk_b | in | sample clock (80 MHz) and bit clock (480 MHz), rising edges aligned |
| track_en, conv_en, msb | in | frame from the sequencer |
| cand0..cand143 | in | candidate states from the sequencer |
| dec, k1, k0 | out | capture clock and outcome for the sequencer |
| vdda_cmp, vdda_drv, vdda_clk | supply | comparators, drivers, phase_gen with the bootstraps |
| vss | supply | ground |

### sequencer

Synthesisable on sg13g2_stdcell, and run in ngspice through d_cosim with Verilator. Its bridges
(rtl/sar_seq.sp) carry the routed design's delays at the corner's supply (slow Liberty below
1.14 V, typical below 1.26 V, fast above), which flow/bridge_delays.py writes from the timing
reports of the flow (see Routed sequencer): the frame outputs from clk_b's rise at the pin, the
candidates from dec's rise at the pin, at the latest candidate pin, so a late decision's
candidates reach the drivers when they do in the routed design, and rdy from dec's rise on its one
path. At typical the d_cosim instance sees dec, k1 and k0 400 ps late and the candidates' buffers
are 400 ps shorter, because the instance loses outputs when dec and clk_b's rise share a time step
(doc/notes/sequencer-cosim-lost-output.md); rdy, which comes sooner than that after dec, reaches
phase_gen 0.1 ns later there than in the routed design, which only makes a capture wait longer.

| port | dir | meaning |
|---|---|---|
| clk_b | in | bit clock, on whose rising edges the frame changes |
| clk_s | in | sample clock, sampled on clk_b's falling edges |
| rst_n | in | active-low reset, asserted asynchronously and released synchronously |
| dec, k1, k0 | in | capture clock and outcome from phase_gen |
| track_en, conv_en | out | frame |
| msb | out | high in slot 0, the MSB cycle, and changed only on clk_b's rising edges |
| cand[143:0] | out | candidate states of the next decision |
| rdy | out | toggles at every capture, after that capture's candidates; cleared with the frame |
| code[6:0] | out | {sign, k2, k3, k4}, offset binary |
| valid | out | high in slot 5 after a whole conversion |

### sar_slice

| pin | dir | meaning |
|---|---|---|
| vinp, vinn | in | 2 Vppd differential full scale at 0.6 V common mode |
| vref, vcm | in | 1.0 V and 0.5 V |
| clk_s, clk_b, rst_n | in | clocks and reset |
| code0..code6, valid | out | code (code0 is the LSB) and strobe |
| vdda_cmp, vdda_drv, vdda_clk, vddd, vss | supply | analog groups, sequencer supply, ground |

## Signals between blocks

| signal | from | to | meaning |
|---|---|---|---|
| trk, trkb | phase_gen | bootstraps, drivers | tracking (trk is also hz of elements 20 and 30) |
| clkc_m | phase_gen | cmpM | fires in every cycle |
| clkc_ab | phase_gen | cmpA, cmpB | fires in the three 2-bit cycles only |
| dpX, dnX | comparator X | phase_gen | decision strobes |
| s_k, sb_k | phase_gen | 18 drivers | outcome k, one-hot once decided, for the write window only; all low in reset |
| k1, k0, dec | phase_gen | sequencer | outcome and its capture clock |
| track_en, conv_en, msb | sequencer | phase_gen | frame and MSB cycle |
| cand | sequencer | drivers | next state of every element for each outcome |
| rdy | sequencer | phase_gen | toggles once the candidates of a capture are out |
| code, valid | sequencer | slice pins | result |

## Timing of one conversion

A conversion lasts one clk_s period of 12.5 ns, six bit-clock slots of 2.083 ns. Times are from the
sampling edge, without gate delays.

| t (ns) | slot | event |
|---|---|---|
| 0 | 0 | clk_s and clk_b rise, trk falls at the sampling instant, conv_en rises and msb is high |
| 1.04 | 0 | clk_b falls and cmpM fires for decision 1 (the sign), the drivers make the MSB transition within the outcome line's write window, and dec registers decision 2's candidates |
| 2.08 | 1 | clk_b rises, the comparators reset, k1, k0 and then dec fall, and msb and track_en fall |
| 3.13, 5.21, 7.29 | 1, 2, 3 | decisions 2, 3 and 4, each followed by its moves and capture |
| 8.33 | 4 | conv_en falls and track_en and trk rise, with every element at MID |
| 10.42 | 5 | code changes and valid rises for one bit-clock period |
| 12.5 | 0 | next sampling edge |

Tracking lasts from trk's rise to the next sampling edge, about 4 ns less the bridge and gate
delays. Each bit cycle must hold the decision, the decode and selection, and the settling of the
drivers and DACs before the next firing:

| step | budget at the slow corners (ns) |
|---|---|
| comparator resolves 1 mV | 0.7 |
| decode and selection | 0.25 |
| drivers and DAC settle to 1/8 LSB (1.8 mV at the comparator) | 1.0 |
| total, against 2.083 | 1.95 |

## Element table

Per DAC and side the array holds S1 (elements 10, 11 and 12 of 16 units), S2 (20, 21 and 22 of 4
units), S3 (30, 31 and 32 of 1 unit) and one termination unit at vcm, 64 units in all. The unit is
a 5 x 5 um cap_cmim (about 38 fF). An element is in one of three states:

| state | p bottom | n bottom | differential top plate |
|---|---|---|---|
| UP | vref | vss | rises |
| DOWN | vss | vref | falls |
| MID | vcm | vcm | unchanged |

The thresholds are counted in units of the input's magnitude after the sign:

| after decision | range R | upper DAC | lower DAC |
|---|---|---|---|
| 1 | 64 | 48 | 16 |
| 2 | 16 | 16 q2 + 12 | 16 q2 + 4 |
| 3 | 4 | 16 q2 + 4 q3 + 3 | 16 q2 + 4 q3 + 1 |
| 4 | | all MID | all MID |

Elements against the sign fill a segment from its first element (10, 20, 30). The lower DAC is
always plain. The upper DAC uses one element with the sign, always the last of its segment (22 or
32), in these cases, and is plain otherwise:

| after decision | condition | upper DAC |
|---|---|---|
| 2 | q2 <= 2 | q2 + 1 S1 against, element 22 with the sign |
| 3 | q2 <= 2 and q3 = 3 | q2 + 1 S1 against, element 32 with the sign |
| 3 | q2 = 3 and q3 <= 2 | three S1 and q3 + 1 S2 against, element 32 with the sign |

This is TABLE_LEAST in rtl/sar_table.sv, the table the sequencer uses. On ideal capacitors it
draws 22.73 Cu·V from vref per conversion on average over the 128 codes, the least of any causal
table under these rules, against 24.98 Cu·V for the plain base-4 table (model/charge_count.py,
run by `make rtl-test`). The same package holds the decode, so the sequencer, its tests and the
model share one table.

The elements are indexed e = 0 to 17 in the order a10 a11 a12 a20 a21 a22 a30 a31 a32 b10 ... b32.
The candidate vector holds, for element e and outcome k, cand[8e + 2k] = u (UP) and
cand[8e + 2k + 1] = d (DOWN). u = d = 1 never occurs. Driver e takes u_k = cand[8e + 2k] and
d_k = cand[8e + 2k + 1].

The exhaustive test (tests/rtl/tb_table.sv) converts the centre and both edges of every code
through ideal comparators whose inputs come from the top-plate charge equation, with the expected
codes computed from the input level. With no top-plate parasitic every transition must sit at its
ideal threshold.

## Full-scale compensation

With top-plate sampling the input is stored on every capacitance whose bottom plate is at vcm
while tracking, plus the top plate's parasitic Cp (comparator inputs, switch junctions, wiring),
while each unit moves only Cu. Left alone, Cp would be a gain error of Cp / 64 Cu.

Elements 20, 30, 31 and 32 (7 units) therefore sample with their bottom plates on their own side's
input and go to vcm after the sampling edge. The input then sees 56 Cu + Ct + Cp, which equals
64 Cu when the termination is Ct = 8 Cu - Cp. After the sampling edge each top plate carries the
input times 64 / (63 + Ct/Cu + Cp/Cu), and each unit moves it by vref times Cu over the same
total, so the thresholds fall at the ideal input levels. On the drawn array Cp is about 5.9 Cu
(comparator inputs 120 fF, the pass device about 15 fF and 89 fF of wiring that does not move with
the elements), and the termination is 5.6 um square (48 fF). A unit then moves the differential
top plate by about 0.9 LSB. Because Cp (MOS and wiring)
and Cu (MIM) do not track over corners, the full scale must be checked at every corner, and it must
stay within 1.5% of 2 Vppd. The voltage-dependent part of Cp is distortion, so the comparators are
in the same reset state at every sampling edge.

## Decision capture

A driver's storage node follows the selected candidate line while its outcome line is high, and
phase_gen ends every outcome line two gates after the capture (its write window, see phase_gen).
The candidates at the drivers may therefore change from the window's close until the next
decision's window closes, and they should be there when its earliest outcome line rises, which is
the next firing plus the fastest decision and the decode (0.79 ns at the slow corners, 0.38 ns at
ff_hot, for a 700 mV residue), so that its moves have the rest of the bit cycle to settle.

The sequencer registers the candidates themselves on dec's rising edge. dec follows the decode,
which is the drivers' own condition, so the driver and the sequencer cannot disagree on an
outcome. Each of the 144 candidate flip-flops takes the next decision's state for the outcome on
k1 and k0, through a 4:1 choice among values that the decision's number and the held sign settled
one capture earlier, so only dec's clock tree, a flip-flop's clock to output and the port buffer
lie between dec and a candidate pin: 1.11 ns at the slow Liberty, 0.48 ns at
the fast (flow/run.sh, routed, without derate). phase_gen delays dec past k1 and k0 by 0.41 ns at the slow
corners (capture bench's deck, schematic) so that the choice settles before the flip-flops take
it, and ends the write window at most 0.44 ns after dec, before the earliest candidate
(0.88 ns at the slow Liberty, 0.37 ns at the fast).

A late decision's candidates can reach the drivers after the next decision's outcome line has
risen. The drivers then follow them in that line's window, which phase_gen closes only after the
next capture, and the next capture waits for rdy: the sequencer toggles rdy at every capture on a
flip-flop of its own, and phase_gen takes the next decision only once rdy has followed, then keeps
the window open long enough for a driver to follow the latest candidate (rdy_cover). So a late
candidate delays its move instead of making a wrong one, and the decision after it compares
against the DACs' own next state.

The setup case is a 1 mV MSB decision at the slow corners followed by a large-input decision, and
a decision as late as still lets the next firing come (1 uV at cmpM at the slow corners, about
1.3 ns after its firing); in each an S2 driver's storage must have followed its next candidate
before the next window closes. The hold case is the write window against the earliest candidate.
The capture bench measures them on transistors with the bridges' delays (cand_margin_ps,
late_margin_ps, cand_hold_ps); the constraints time the candidates against the next earliest
outcome line and the window's close, and rdy against the latest moment that still leaves the
waiting decision's comparators reset before the firing after it, and flow/bridge_delays.py checks
that rdy and rdy_cover come after every candidate's ramp at each corner.

## Budgets

| item | budget |
|---|---|
| tracking time constant with the 50 ohm source | at most 0.6 ns |
| full scale | 2 Vppd within 1.5% at every corner |
| DAC settled before every firing | 1/8 LSB, 1.8 mV at the comparator |
| comparator offset sigma | at most 1.5 mV for each comparator at every corner |
| trip-point shift when a neighbouring comparator decides a large input | at most 1.8 mV at the gate nodes |
| device voltages | every gate-source and gate-drain at most 1.32 V at vdd = 1.32 V; not met in the bootstrap at the start of tracking, where q falls below vss |
| power at typical (mW) | comparators 0.40, phase_gen 0.12, drivers 0.18, bootstraps 0.03, vref and vcm 0.07, margin 0.10 |

## Real-number model

model/sar_model.sv is a timed real-number model of the slice for the chip's simulations and for
the records that are too long for transistors: code density, long spectra and the reference charge
of every code. Its analog part (sar_analog_model) has the transistor slice's ports toward the
sequencer, so the RTL sequencer can drive it, and it follows these equations:

- Each top plate holds its sampled charge. Its voltage is that charge plus the sum over the
  elements of C_e times the bottom-plate level, over the sum of the element, termination and fixed
  top-plate capacitances.
- A comparator decides the sign of its gate differential less its trip point. cmpM's trip point
  is taken at the present A-B spacing and sign. A decision takes t(v) = t1mV - tau ln(|v| / 1 mV)
  after the firing, and each neighbour's decision shifts the trip point by its measured kick.
- A bottom plate moves to its state's measured level, starting tdel after the outcome line and
  settling with its class's time constant. The charge drawn from vref is the driver's own charge
  for that move with the top plate held, plus C_e times the change of bottom less top for every
  element whose bottom sits at vref while the top plate moves.
- Tracking settles through the bootstrapped switch's on-resistance and the source resistance.
- The capture (dec) comes DEC_DELAY after the decision, or CAPTURE_DELAY after the sequencer's rdy
  has followed the previous capture if that is later; the write window closes WINDOW after dec,
  and a driver follows its candidates while it is open (sar_analog_model's localparams, typical).

model/params.py makes the parameter file at one corner and mismatch seed from five block decks
(model/decks/): the extracted array's capacitances by charge, the comparators' trip points with
the offset bench's own search, their decision times and kick, each driver class into its real
load, and phase_gen's decode and tracking times. model/params.md lists every key. The model bench
(model/bench.sh, bench model) then runs model/tb_model.sv in Icarus: a ramp with at least 64 hits
a code for DNL and INL, the transistor sine bench's 64-point record, a 4096-point record, and every
code centre once with the pre-charge-free sequence and once with the conventional one on the same
array and sampled state. model/measure.py gives dnl_lsb, inl_lsb, sndr_db and charge_ratio.

In the conventional sequence each cycle both DACs step to the middle threshold of the new range,
then a pre-charge step sets A a quarter range beyond it and B a quarter range short of it. An
element that must move back switches to the opposite reference instead of returning to vcm, and
elements return to vcm only at the next sample. charge_ratio is the mean vref charge over all 128
codes of the pre-charge-free sequence over that of the conventional one.

## Routed sequencer

flow/run.sh takes the sequencer through the kit's stock OpenROAD flow for sg13g2_stdcell with the
slow and fast Liberty (CORNERS slow fast), then times the routed design with OpenSTA at the slow,
typical and fast Liberty with a 5% derate, and reports its power at typical from the activity of
the reset test at 80 MS/s. flow/sar_sequencer.sdc constrains the real paths: clk_b, dec as the
capture clock with k1 and k0 against it, the candidates against the next firing's earliest outcome
line, the candidates' earliest change against the write window's close, rdy against the latest
moment that leaves the waiting decision's comparators reset before the firing after it, and the
ports' delays and loads from the transistor side; flow/bridge_delays.py fails the flow if rdy with
phase_gen's rdy_cover ends before the latest candidate's ramp at any corner. The 144 candidates are flip-flops on dec (equal candidates share
one, since yosys merges equal flip-flops). The logic
bench (tests/logic/) runs the RTL around the model with ideal parameters. It checks every code
centre, both edges of every code, seeded random inputs, the eight MSB patterns and reset released
in each of the six slots, with expected codes from the input level. tests/rtl/tb_reset.sv runs the
routed netlist in Icarus with the kit's cell models and counts every output that is unknown after
reset.

## Special cases

### Reset and frame alignment

rst_n resets the sequencer asynchronously. The rising-edge logic is released through a two-flop
synchroniser on clk_b. The sequencer samples clk_s on clk_b's falling edges, 1.04 ns clear of
either clk_s edge, and realigns its mod-6 slot counter at every clk_s rise. The sampler and the
slot counter are released straight by rst_n, so a release in any slot still finds the next clk_s
rise. The sampler resets high, so only a genuine low-then-high pair of samples counts as a rise.

In reset track_en is high, conv_en low, msb high, valid low and the candidates are those of
decision 1. No valid strobe comes before a whole aligned conversion has run, and the first one
comes less than three sampling periods after the release at any phase. A clk_s rise seen outside slot 0
realigns the counter, and the conversion then in progress ends without a strobe.

### A late decision

A comparator whose input is within a fraction of a millivolt of its threshold decides late, and at
the slow corners it can still be deciding when clk_b rises. Its clock then stays high until the
decision is taken (see phase_gen), so its outcome rises late but fully, the drivers make its moves
within its write window and dec registers its next candidates. Those reach the drivers at most
1.11 ns after dec's pin at the slow Liberty, which after a late decision is after the next
decision's outcome line has risen. The drivers follow them in that line's window, which stays open
until the next capture, which waits for rdy, has passed; so the next decision moves the DACs to
its own next state, later than usual, and the decision after it compares against that state.
After a decision as late as still lets the next firing come (1 uV at cmpM at ss_cold, dec 2.02 ns
after its firing), an S2 driver's storage follows its next candidate 0.51 ns before the next
window closes (capture bench, schematic). A near-threshold decision leaves the residue at the edge
of its sub-range, so the decisions after it have at least a unit between the residue and their
thresholds, and a move that settles late still gives them the right answer: DC levels 0.05 mV
from the MSB threshold and within 1 mV of the MSB threshold and of a decision-2 threshold convert
right at every corner (the function bench's threshold levels, schematic blocks, extracted array).

If a decision does not come before the next firing at all, no outcome line rises, the drivers hold
their state and dec does not capture. The sequencer counts captures rather than firings, so the
next firing repeats the same decision against the same thresholds. msb is high in slot 0 only,
because at the slow corners dec rises after clk_b does and the capture of decision 1 comes too late
to hold it. A first firing repeated in slot 1 still gives the sign, since all three comparators
then see the unmoved DACs and agree. A decision still not captured when the conversion ends reads
as k = 2 in the code. Every pattern of three decisions has a defined outcome, so a bubble between
the comparators is resolved by cmpM first.
