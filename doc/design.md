# rovlane-sar: design of the first circuit

How the blocks of the slice connect, which signal means what, and the timing that each block can
rely on. The plan and its budgets are the project's architecture (sections cited as "Architecture
§N"); this page fixes the names that the files share. Figures here are targets, not results: a
result names the run that made it (doc/design_review.rst, README).

## Conventions

- Supplies: `vdda` (analog blocks), `vddd` (sequencer and its bridges), one ground `vss`.
  Bench references: `vref` (1.0 V through `rref`), `vcm` (0.5 V through `rcm`).
- One LSB is 2 Vppd / 128 = 15.625 mV differential at the input. With ideal capacitors a DAC unit
  moves the differential top plate by one LSB; with the real array the comparators see a step
  scaled by 64·Cu / C_total (about 0.93).
- Devices: `sg13_lv_nmos` / `sg13_lv_pmos` (XM... instances), capacitors `cap_cmim`, wire loads
  the kit's `cparasitic` (c = ...). Every MOS has as/ad/ps/pd (diffusion 0.34 um long per side
  unless shared). No V, I, E, G, F, H, B, S, W source or switch, and no XSPICE element, inside
  `cells/`.
- Element states: UP (p bottom at vref, n bottom at vss: differential top plate rises), DOWN
  (p at vss, n at vref), MID (both at vcm).

## Signals

| signal | from -> to | meaning |
|---|---|---|
| `trk`, `trkb` | phase_gen -> bootstrap, dac_driver | track = track_en AND NOT clk_s; high while sampling switches conduct (clk_s's rising edge ends it, two gates from the pin) |
| `hz` | dac_driver input | all output switches off: tied to `trk` for elements 20 and 30 (their bottom plates sample the input, see "Full scale"), to vss for the others |
| `clkc` | phase_gen -> strongarm ×3 | comparator clock = NOT clk_b AND conv_en; high = evaluate, low = reset |
| `dpX`, `dnX` (X = a, m, b) | strongarm -> phase_gen | decision strobes: both low in reset; in evaluation `dp` rises if v(inp) > v(inn), else `dn` rises; stays until reset |
| `qX` | strongarm -> sequencer | SR latch output, the decision held through the reset phase: 1 = v(inp) > v(inn) |
| `s0`..`s3`, `sb0`..`sb3` | phase_gen -> dac_driver ×18 | the outcome, decoded once: s3 = dpm·dpa, s2 = dpm·dna, s1 = dnm·dpb, s0 = dnm·dnb (one-hot once decided, all low in reset), with complements |
| `sel` | phase_gen -> sequencer | all three comparators decided: (dpa OR dna) AND (dpm OR dnm) AND (dpb OR dnb); the sequencer captures on its fall |
| `track_en`, `conv_en` | sequencer -> phase_gen | frame, changed on clk_b rising edges only |
| `u_E_k`, `d_E_k` | sequencer -> dac_driver E | precomputed next state of element E for outcome k (u = UP, d = DOWN, neither = MID) |

Comparator nodes: cmpA's both input halves on DAC A's top plates, cmpB's both on B's, cmpM's
half a on A and half b on B.

## Full scale (design review R2)

With top-plate sampling, the input is stored on every capacitance whose bottom plate sits at vcm
while tracking plus the top plate's parasitic Cp (the comparators' idle inputs, the pass device's
junction, wire), while each unit moves only Cu: a gain error of Cp / 64 Cu (about 9% here).
The slice uses Architecture §5's way (a): elements 20 and 30 of each DAC (5 units) sample with
their bottom plates on their own side's input, through nmos switches whose gate is the
bootstrap's boosted node (cells/bootstrap.sp); their drivers are off (`hz`) while tracking and
take the plates to vcm once tracking ends. The input then sees 58 Cu + Ct + Cp, and the
termination Ct = 6 Cu - Cp makes that 64 Cu; Ct is trimmed on the function bench's full-scale
figure. (A first cut that isolated the comparators with join switches, way (b), was dropped:
doc/notes/cmp_join-mid-range.md.)

## Outcome decode (one table for driver, sequencer and model)

The three decisions give the outcome k (0..3) by one fixed tree, in the driver's selection stage
and in the sequencer alike:

    k = M ? (A ? 3 : 2) : (B ? 1 : 0)

MSB cycle: sign = (k >= 2), that is cmpM alone. 2-bit cycles: for a positive input DAC A holds
the upper threshold L + 3R/4 and DAC B the lower one L + R/4; for a negative input the roles swap
(A lower, B upper), so that the same tree is a thermometer decode for both signs and the quarter
is q = k (positive) or 3 - k (negative). Every one of the eight patterns has a defined outcome.
With these roles the code is the decisions themselves:

    code[6:0] = {sign, k1, k2, k3}

## Elements and the sequencer's output vector

Per DAC X in (a, b): S1 elements 10, 11, 12 (16 units each), S2 elements 20, 21, 22 (4 units),
S3 elements 30, 31, 32 (1 unit), plus one termination unit at vcm. Element E = X + id, e.g. a10.
Order of the elements: a10 a11 a12 a20 a21 a22 a30 a31 a32 b10 ... b32 (index e = 0..17).
Candidate bits: `cand[8*e + 2*k + 0]` = u (UP) and `cand[8*e + 2*k + 1]` = d (DOWN) for outcome
k; u = d = 1 never occurs.

When the candidates are valid: the candidates for decision n (n = 1 MSB, 2, 3, 4) stand from the
capture of decision n-1 (falling edge of `sel`) until the capture of decision n. Decision 4's
candidates are all MID (every element returns to vcm as soon as the last decision is made).

## Timing of one conversion (12.5 ns, six bit-clock slots of 2.083 ns)

| t (ns) | event |
|---|---|
| 0 | clk_s and clk_b rise: sampling instant (track falls); sequencer starts slot 0; conv_en rises |
| 1.04 | clk_b falls: decision 1 (sign); each driver moves as soon as its outcome line rises |
| 2.08 | clk_b rises: comparators reset, `sel` falls, sequencer captures decision 1; track_en falls |
| 3.13, 5.21, 7.29 | decisions 2, 3, 4 |
| 8.33 | conv_en falls, track_en rises; capture of decision 4; all elements at MID |
| 10.42 | code updated and valid high for one bit-clock period (slot 5) |
| 12.5 | next sampling edge |

The sequencer registers clk_s on clk_b's falling edges and realigns its slot counter each
conversion (Architecture §3; design review finding R3).

## Blocks and files

| block | file | subcircuit and ports |
|---|---|---|
| bootstrap | cells/bootstrap.sp | `bootstrap vin topa topb ba20 ba30 bb20 bb30 trk trkb vdda vss` |
| dac_array | cells/dac_array.sp | `dac_array tap tan tbp tbn` + 36 bottoms `bap10 ban10 ... bbn32` + `vcm vss` |
| dac_driver | cells/dac_driver.sp | `dac_driver u0 u1 u2 u3 d0 d1 d2 d3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk hz botp botn vref vcm vdda vss` params `seg` = 1, 2, 3 |
| strongarm | cells/strongarm.sp | `strongarm inpa inna inpb innb clkc dp dn q vdda vss` |
| phase_gen | cells/phase_gen.sp | `phase_gen clk_s clk_b track_en conv_en dpa dna dpm dnm dpb dnb trk trkb clkc s0 s1 s2 s3 sb0 sb1 sb2 sb3 sel vdda vss` |
| sar_analog | cells/sar_analog.sp | analog top: every block above, A and B loads identical |
| sequencer | rtl/sar_table.sv, rtl/sar_sequencer.sv, rtl/sar_cosim.sv, rtl/sar_seq.sp | logic, element table, d_cosim wrapper, its bridges |
