Design review
=============

The plan of the slice was reviewed before any design work, and again after the first circuit. Each
finding below carries its failing case, its severity, the fix (or the reason for none) and the test
or run that covers it, with the result. Severity is *high* where the case breaks a conversion or a
locked row, *medium* where it spends a budget's margin or misses a limit, and *low* otherwise.

"Schematic" means the transistor schematic with junction areas and estimated wire loads. The
block benches run through ``signoff sim signoff/rovlane_sar.toml BENCH --corner C``; ``make
review`` runs the track, driver and comparator benches at every corner into build/review/. The
whole-slice rows (function, sine, offset) are made anew by ``signoff run`` in CI.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 22 20 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - R1
     - The DAC moved with the sign: vin = +0.40 V with A and B switched UP adds to vin, every
       comparator says "above" and the code is 127.
     - high
     - Threshold elements move against the sign.
     - Exhaustive 128-code test of the element table from the top-plate charge equation
       (``make rtl-test``, tests/rtl/tb_table.sv); bench function, both sides of zero.
     - Every code's transition at its ideal threshold. bad_codes 0 at tt, ss_cold, ss_hot and
       ff_hot (schematic, CI of the landed main).
   * - R2
     - Top-plate parasitic is a gain error: Cp of 7 % puts the centre of code 120 at 124-125.
     - high
     - Elements 20 and 30 sample with their bottom plates on the input and the termination is
       sized for the rest (design, "Full scale").
     - fullscale_err_pct from bench function at every corner; since the revision it is the
       project row fullscale (R15).
     - See R15.
   * - R3
     - No frame reference after reset: released 2-3 bit cycles off the clk_s phase, the slice never
       samples.
     - high
     - The sequencer registers clk_s on clk_b's falling edges and realigns its slot counter every
       conversion.
     - tests/rtl/tb_sequencer.sv releases reset at each of the six phases; bench function
       releases it 2.5 bit cycles off phase after a supply ramp.
     - First strobe within 2 sampling periods at every phase; startup_conversions 1 at every
       corner (schematic).
   * - R4
     - A flip-flop in the comparator-to-DAC loop leaves the DAC ready 0.6 ns after the next
       firing at the slow Liberty corner.
     - high
     - The outcome is decoded once in phase_gen and selects, inside each driver, among next states
       that the sequencer precomputed for the four outcomes.
     - Bench driver (t_loop_ns) and the slice benches at the slow corners.
     - Function and SNDR rows met at every corner; the loop time itself is R11's.
   * - R5
     - Offset budget fails 40 fixed seeds once cmpM's spacing counts.
     - medium
     - cmpM measured at every A-B spacing it decides at; sigma budget per comparator.
     - Bench offset, 40 seeds, every corner (row offset).
     - See R14.
   * - R6
     - Offset area breaks Cp, Cu and tracking: inputs at 0.3 Cox give Cp of 370 fF a plate.
     - medium
     - Tail precharged high in reset so that idle inputs sit in depletion.
     - Bench comparator (cin_idle_ff, cin_var_pct); bench track (tau_track_ns).
     - cin_idle_ff about 120 fF a plate, within 4.2 % over 0.15-1.05 V; tau_track_ns 0.37 tt,
       0.49 ss_cold, 0.50 ss_hot, 0.32 ff_hot against 0.6 (``make review``, schematic).
   * - R7
     - The transmission gate to vcm is nearly off at ss_cold (0.58 V of nmos drive at 1.08 V).
     - medium
     - Size or boost the vcm switch; see R11 for the revision.
     - Bench driver, every element class and corner.
     - See R11.
   * - R8
     - Planted faults not catchable as written, and CI too slow.
     - medium
     - Faults aimed at short rows; run budgets per bench.
     - The faults check of ``signoff run``; CI time in the README.
     - The bootstrap fault fails spec:function_tt (faults check of `signoff run`). CI time: see R16.
   * - R9
     - No slow corner at 85 C, where drivers, selection logic and sampling switch are slowest.
     - medium
     - Corner ss_hot added to the locked corners.
     - Every all-corner row.
     - Every row runs at tt, ss_cold, ss_hot and ff_hot.

Cases from the second review of the plan
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 22 20 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - C1
     - At ss_cold an input 1 mV below a threshold decides 0.14 ns before clk_b rises; a flip-flop
       on clk_b could take cmpM's old value while the DAC follows the new one (44 for 31).
     - high
     - Each decision is held once, in the comparator's SR latch. The sequencer captures the three
       latches on sel's fall, after all three have decided, and only a multiplexer follows, so
       driver and sequencer read one decision. The capture on the outcome line (R12) is in the
       revision.
     - tests/rtl/tb_sequencer.sv, decisions 950 ps after firing for every code centre; bench
       function at the slow corners.
     - Every code right with late decisions (make rtl-test); function rows met at every corner in
       CI.
   * - C2
     - The offset bench tested cmpM at half its A-B spacing and one sign only.
     - medium
     - cmpM is measured at A-B spacings 0, +-2, +-8 and +-32 LSB, every result in max_pair_mv.
     - Bench offset.
     - Built. The model's offsets per cycle and sign come with the model (signoff/pending).
   * - C3
     - Driver and sequencer could read different signs from three differing comparators.
     - high
     - One decode for both, k = M ? (A ? 3 : 2) : (B ? 1 : 0), in phase_gen's transistors and in
       the sequencer's table package, with the sign = M. For a negative input A holds the lower
       threshold and B the upper, so the same tree is a thermometer decode for both signs.
     - tests/rtl/tb_table.sv checks code = {sign, k2, k3, k4}; the slice benches.
     - Passes. The logic bench's test of the eight MSB patterns comes with the logic bench
       (signoff/pending).

Review of the first circuit
---------------------------

The fixes below were built and run as a revision of the slice on the extracted array. The revision
holds every locked row but the sine at ss_cold (34.4 dB against 38), so the slice still uses the
first circuit's comparator, drivers, phase_gen and sequencer, and the revised blocks stay in the
project's history (doc/notes/slice-revision-ss_cold.md). Results marked "revision" come from those
blocks; the slice's own figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 22 20 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - R10
     - Kickback on the shared top plates: at tt, vin = +0.852 V, DAC A's residue jumps from
       -7.1 mV to +4.2 mV within 0.2 ns of the last firing and the code is 119 for 118.
     - high
     - A cascode on each of the four input half devices, its drain precharged to vdda in reset, so that one half's large drain swing no longer reaches the other half's gate-drain capacitance (doc/notes/strongarm-kickback.md). The latch stays a StrongARM.
     - Bench comparator, kick_mv (budget 1.8 mV at the gates) at every corner; project row
       off_centre (0 at every corner).
     - Revision: kick_mv 1.13 tt, 1.19 ss_cold, 0.69 ss_hot, 0.82 ff_hot (schematic, bench comparator); the first cell gave 3.51, 3.52, 2.78 and 3.53. off_centre_codes 0 tt, 3 ss_cold, 3 ss_hot, 3 ff_hot on the extracted array: the row off_centre is not met and stays pending.
   * - R11
     - At ss_cold DAC A's residue is still 6 mV from its final value, and moving, when decision 4
       fires.
     - high
     - The time was split first (V3): the vcm nmos had only 0.8 V of gate drive with body bias. The driver's vcm gate now comes from a fixed 1.30 V rail (vbst), the cell has 38 devices instead of 50, and the vcm switch is sized for the drawn array's bottom-plate wiring (doc/notes/dac_driver-settling-split.md, dac_driver-boost-rail.md, dac_driver-array-loads.md).
     - Project row settle (settle_err_mv at most 1.8 mV at every corner); bench driver.
     - Revision: Bench driver, the plates' difference in its 1/8 LSB band: t_loop_s_ns 0.843 ss_cold, 0.860 ss_hot (budget 1.0), 0.599 tt, 0.460 ff_hot. settle_err_mv 0.32 tt, 1.51 ss_cold, 2.32 ss_hot, 0.20 ff_hot on the extracted array: missed at ss_hot, pending.
   * - R12
     - Candidates arrive 1.41 ns after clk_b rises at 1.08 V, after the next firing: a fast
       decision selects the previous cycle's state and is corrected later.
     - high
     - Capture on the outcome line's rise (dec, two gates after k1 and k0), precomputed candidates
       for all four outcomes, one 4:1 mux, and a candidate latch open only while clk_b is high.
     - tests/rtl/tb_sequencer.sv (candidates change only while clk_b is high);
       tests/rtl/cosim_seq.sp (candidates after clk_b's rise); bench capture (cand_margin_ps,
       cand_hold_ps).
     - Revision: tb_sequencer and cosim_seq pass; the slice converts every code-centre input at every corner (function rows met). cand_hold_ps 66 tt, 134 ss_cold, 108 ss_hot, 17 ff_hot; cand_margin_ps 701 tt, -82 ss_cold, -45 ss_hot, 1082 ff_hot for a 1 mV decision: the setup side stays pending (doc/notes/sequencer-capture-timing.md, slice-revision-ss_cold.md).
   * - R13
     - Power 1.59 mW against 0.9 mW at typical.
     - medium
     - Per-group supplies; cmpA and cmpB not fired in the MSB cycle; strobe buffers for their real
       load; drivers without a ratioed fight.
     - Bench sine: power_mw with p_cmp_mw, p_drv_mw, p_clk_mw, p_ref_mw, p_vcm_mw.
     - Revision: power_mw 1.26 at tt: comparators 0.60, phase_gen and bootstraps 0.36, drivers 0.17, vref 0.16, vcm -0.03 (sine bench, extracted array): not met, pending. The comparators fire 10 times a conversion instead of 12; the comparator's 0.79 pJ and phase_gen's clocks are the open parts.
   * - R14
     - max_pair_mv 9.12 mV at ff_hot over 40 seeds; two ss_cold seeds out of the search's reach.
     - medium
     - Strobe loads made real (28/48 fF) and cascoded inputs; more pre-latch gain is the open lever (doc/notes/strongarm-offset-energy.md).
     - Bench offset, 40 seeds at every corner (row offset).
     - Revision: max_pair_mv over 40 seeds 6.74 ss_cold, 7.38 ss_hot, 9.21 ff_hot (one seed over 7.8): pending (doc/notes/strongarm-offset-sources.md).
   * - R15
     - Full scale 2.028 / 2.068 Vppd at ss_cold (3.4 %) with the termination trimmed at tt.
     - medium
     - On the drawn array the top plate carries 224 fF that does not move with the elements. Elements 20, 30, 31 and 32 (7 units) now sample with their bottom plates on the input, and the termination is 5.6 um square (doc/notes/dac_array-full-scale.md).
     - Project row fullscale (fullscale_err_pct at most 1.5 at every corner).
     - Revision: fullscale_err_pct 0.55 tt, 1.57 ss_cold, 1.56 ss_hot, 1.67 ff_hot on the extracted array: the corner spread of the fixed parasitic against the MIM exceeds the budget, pending (doc/notes/dac_array-full-scale.md).
   * - R16
     - About 1,090 PSP devices: sine 33 minutes a corner, CI 205 core-minutes.
     - medium
     - The driver went from 50 to 38 devices (874 PSP devices in the slice instead of about 1,090); the comparators gained 8 each for their cascodes.
     - Run times of the slice benches; CI wall time (README).
     - The slice (first circuit's blocks): CI of this state took 37.8 minutes and about 178 core-minutes on 8 cores, within 180; a function run 6.7-7.5 and a sine run 22-27 minutes a corner, over 5 and 20: pending (run_budgets). Revision: function 7.1-7.9 and sine 26-30 minutes a corner with eight runs sharing the machine.
   * - V1
     - With cmpA and cmpB idle in the MSB cycle no outcome line would rise.
     - high
     - An msb input to phase_gen, changed only while clk_b is high, lets cmpM alone raise s3 or
       s0.
     - tests/rtl/tb_sequencer.sv (msb only on clk_b's rising edges, high in slot 0); the slice
       benches.
     - Revision: tb_sequencer passes with cmpA and cmpB idle in slot 0; the driver bench's decision 1 raises s3 from dpm alone; the slice converts at every corner.
   * - V2
     - Capturing on sel's rise races the drivers' selection: the drivers take the next cycle's
       candidate.
     - high
     - The candidate latch is open only while clk_b is high; its candidates leave through the
       clock tree after the comparators' reset has ended the outcome lines.
     - As R12.
     - As R12.
   * - V3
     - The settling cure aimed at the wrong part of the transient: the tail near vcm, time
       constant about 0.4 ns.
     - medium
     - The time is split first (doc/notes/dac_driver-settling-split.md).
     - Bench driver.
     - Revision: The split at ss_cold: decode 137 ps, driver stages 673 ps, slew from vref 505 ps, tail 600 ps, of which rcm about 0.3 ns (doc/notes/dac_driver-settling-split.md).
   * - V4
     - A neighbour-code row judged against ideal codes fails perfect comparators beyond 33 LSB at
       a 1.5 % gain error.
     - medium
     - off_centre_codes judges against the slice's own line through its measured full scale, per
       sign.
     - tests/test_function_judge.py (a slice 4 % wide passes on its own line and fails on the
       other sign's).
     - Passes.
   * - V5
     - Neutralisation cannot reach the kick budget: overlap gives at most 4.6 mV of the 11.3 mV.
     - medium
     - See R10.
     - Bench comparator, kick_mv.
     - See R10.
