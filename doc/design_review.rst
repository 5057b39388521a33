Design review
=============

The plan of the slice was reviewed before any design work, and again after the first circuit. Each
finding below carries its failing case, its severity, the fix (or the reason for none) and the test
or run that covers it, with the result. Severity is *high* where the case breaks a conversion or a
locked row, *medium* where it spends a budget's margin or misses a limit, and *low* otherwise.

"Schematic" means the transistor schematic with junction areas and estimated wire loads. The
slice benches (function, sine) simulate the blocks from their schematics and the DAC unit array
from its drawn layout, extracted. The block benches run through ``signoff sim
signoff/rovlane_sar.toml BENCH --corner C``; ``make review`` runs the track, driver and comparator
benches at every corner into build/review/, and ``make crossings`` runs the blocks' shortest
benches at the crossings. Figures marked "CI of X" come from the run of ``.ci/run`` on a clean
clone of commit X, where the bridges and the capture bench carry the routed delays; the
whole-slice rows (function, sine, offset) are made anew by ``signoff run`` in every CI run.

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
     - Elements sample with their bottom plates on the input and the termination is sized for
       the rest (design, "Full-scale compensation"); elements 20 and 30 at first, 20, 30, 31 and
       32 on the drawn array (R15).
     - fullscale_err_pct from bench function at every corner; since the revision it is the
       project row fullscale (R15).
     - See R15.
   * - R3
     - No frame reference after reset: released 2-3 bit cycles off the clk_s phase, the slice never
       samples.
     - high
     - The sequencer registers clk_s on clk_b's falling edges and realigns its slot counter every
       conversion.
     - tests/rtl/tb_sequencer.sv and the logic bench (tests/logic/tb_logic.sv, around the model)
       release reset at each of the six phases; bench function releases it 2.5 bit cycles off
       phase after a supply ramp; the reset test runs the routed netlist.
     - First strobe within 2 sampling periods at every phase; startup_conversions 1 at every
       corner (schematic); logic failures 0 and reset_unknowns 0 (CI).
   * - R4
     - A flip-flop in the comparator-to-DAC loop leaves the DAC ready 0.6 ns after the next
       firing at the slow Liberty corner.
     - high
     - The outcome is decoded once in phase_gen and selects, inside each driver, among next states
       that the sequencer precomputed for the four outcomes.
     - Bench driver (t_loop_ns), the slice benches at the slow corners, and the flow's slack with
       the ports' delays from the transistor side (flow/sar_sequencer.sdc).
     - Function and settle met at every corner with the routed candidate path in the deck; sine
       does not run at ff_hot (CI of 324a7e5, pending); the candidate path is R12's.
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
     - The bootstrap fault fails spec:function_tt, the driver fault (vcm switches on vss)
       spec:charge_ratio at tt and ff_hot (0.6024 and 0.6055 against 0.6; 0.5989 and 0.5997 at
       the slow corners, a thin margin: doc/notes/model-circuit-fault.md), the table swap
       spec:logic_bench (349 failures), and the missing via the array's LVS (faults check of
       `signoff run`, CI of 324a7e5). CI time: see R16.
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
     - The sequencer captures on dec, which the outcome lines themselves raise (R12), so driver
       and sequencer act on one outcome. A comparator that is still undecided when clk_b rises
       keeps evaluating, and every comparator waits for the outcome before it resets, so a late
       decision still raises a whole outcome line (doc/notes/phase_gen-late-decision.md).
     - tests/rtl/tb_sequencer.sv, decisions 950 ps after firing for every code centre; bench
       capture (1 mV decisions whose outcome comes after clk_b's rise at the slow corners); bench
       sine at ss_cold, whose first conversion has a 20 uV input at cmpM.
     - Checked again on the changed circuit: make rtl-test passes; capture outcome_errors 0 at
       every corner; sine at ss_cold 42.82 dB (CI), where resetting at clk_b's rise gave 34.4 dB.
   * - C2
     - The offset bench tested cmpM at half its A-B spacing and one sign only.
     - medium
     - cmpM is measured at A-B spacings 0, +-2, +-8 and +-32 LSB, every result in max_pair_mv.
     - Bench offset.
     - Built; the offset row itself is R14's. The model reads cmpM's trip point at each spacing
       and sign from the same search (model/decks/comparator.sp, kept equal to the offset bench
       by a test) and uses the one of the cycle it decides in.
   * - C3
     - Driver and sequencer could read different signs from three differing comparators.
     - high
     - One decode for both, k = M ? (A ? 3 : 2) : (B ? 1 : 0), in phase_gen's transistors and in
       the sequencer's table package, with the sign = M. For a negative input A holds the lower
       threshold and B the upper, so the same tree is a thermometer decode for both signs.
     - tests/rtl/tb_table.sv checks code = {sign, k2, k3, k4}; the slice benches.
     - Checked again on the changed circuit: tb_table passes and the function rows are met at
       every corner (CI). The logic bench drives the eight MSB-cycle patterns of the three
       comparators: failures 0 (CI).

Review of the first circuit
---------------------------

The fixes below are in the slice as it stands, with the DAC unit array drawn and extracted. The
crossings column of each block is in doc/notes/crossings.md.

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
     - A cascode on each of the four input half devices, its drain precharged to vdda in reset,
       so that one half's drain swing no longer reaches the other half's gate-drain capacitance
       (doc/notes/strongarm-kickback.md). The latch stays a StrongARM.
     - Bench comparator, kick_mv (project row kick, 1.8 mV at the gates) at every corner;
       project row off_centre.
     - kick_mv 1.13 tt, 1.19 ss_cold, 0.69 ss_hot, 0.82 ff_hot (CI, schematic); the first cell gave
       3.5 mV. off_centre_codes 0 tt, 3 ss_cold, 4 ss_hot, 3 ff_hot (CI, extracted array): not met
       and pending. At ss_hot the misses are the four highest positive levels, which convert to
       the ideal line's codes while the full scale read from the MSB move places them lower, so
       the reading of the full scale is part of the cause (doc/notes/dac_array-full-scale.md).
   * - R11
     - At ss_cold DAC A's residue is still 6 mV from its final value, and moving, when decision 4
       fires.
     - high
     - The time was split first (V3). The vcm gate comes from a fixed 1.30 V rail (vbst), the
       driver has 38 devices, and its S1 selection gates and output switches were widened for the
       48-unit MSB move (doc/notes/dac_driver-settling-split.md, dac_driver-boost-rail.md,
       dac_driver-msb-move.md).
     - Project row settle (settle_err_mv at most 1.8 mV at every corner); bench driver
       (t_res_msb_ns, t_loop_s_ns).
     - settle_err_mv 0.35 tt, 0.70 ss_cold, 0.68 ss_hot, 0.23 ff_hot (CI of 324a7e5, extracted
       array).
       Bench driver: t_res_msb_ns 0.695 ss_cold, 0.702 ss_hot (0.912 and 0.942 before);
       t_loop_s_ns 0.778 ss_cold, 0.697 ss_hot, 0.548 tt, 0.403 ff_hot (schematic).
   * - R12
     - Candidates arrive 1.41 ns after clk_b rises at 1.08 V, after the next firing: a fast
       decision selects the previous cycle's state and is corrected later.
     - high
     - Capture on the outcome line's rise (dec): the 144 candidates are flip-flops on dec behind a
       4:1 choice on k1 and k0, and phase_gen ends each outcome line's write window a few gates
       after the decision, before a new candidate can arrive. The comparators reset only once the
       outcome is decided (C1).
     - tests/rtl/tb_sequencer.sv and tests/rtl/cosim_seq.sp; bench capture (project rows
       cand_setup and cand_hold, routed paths of the sequencer).
     - cand_margin_ps 871 tt, 115 ss_cold, 160 ss_hot, 1267 ff_hot; cand_hold_ps at least 325
       (capture bench, schematic, routed paths, CI of 324a7e5). Flow setup -0.061 ns at the slow
       Liberty: see F1.
   * - R13
     - Power 1.59 mW against 0.9 mW at typical.
     - medium
     - Per-group supplies; cmpA and cmpB not fired in the MSB cycle; strobe buffers for their real
       load; drivers without a ratioed fight.
     - Bench sine: power_mw with p_cmp_mw, p_drv_mw, p_clk_mw, p_ref_mw, p_vcm_mw.
     - power_mw 1.864 at tt: comparators 0.58, vdda_drv with the boost cell 0.55, phase_gen and
       bootstraps 0.59, vref 0.17, vcm -0.03 (CI of 324a7e5, extracted array): not met, pending
       (doc/notes/slice-power.md).
   * - R14
     - max_pair_mv 9.12 mV at ff_hot over 40 seeds; two ss_cold seeds out of the search's reach.
     - medium
     - Real strobe loads, cascoded inputs, a wider cmpM search; four rounds of attempts at the
       pre-latch gain, the latch and reset devices and the input area
       (doc/notes/strongarm-offset-sources.md).
     - Bench offset, 40 seeds at every corner (locked row offset).
     - max_pair_mv 7.05 tt, 6.63 ss_cold, 7.31 ss_hot, 9.21 ff_hot (CI, seed 14 at ff_hot): not
       met, pending. Twice the input area gave 8.17 mV at ff_hot but 75 fF more on each top plate,
       which the full-scale compensation cannot absorb.
   * - R15
     - Full scale 2.028 / 2.068 Vppd at ss_cold (3.4 %) with the termination trimmed at tt.
     - medium
     - On the drawn array the top plate carries 224 fF that does not move with the elements.
       Elements 20, 30, 31 and 32 (7 units) sample with their bottom plates on the input, and the
       termination is 5.6 um square (doc/notes/dac_array-full-scale.md).
     - Project row fullscale (fullscale_err_pct at most 1.5 at every corner).
     - fullscale_err_pct 0.52 tt, 1.59 ss_cold, 1.60 ss_hot, 1.65 ff_hot (CI of 324a7e5):
       not met, pending. The fixed parasitic does not track the MIM's 10 % over corners.
   * - R16
     - About 1,090 PSP devices: sine 33 minutes a corner, CI 205 core-minutes.
     - medium
     - The driver went from 50 to 38 devices; faster solver settings were tried on the same decks
       (doc/notes/slice-simulation-time.md).
     - Run times of the slice benches; CI wall time (README).
     - CI of 324a7e5 took 39.1 minutes and about 227 core-minutes on 8 cores with the model, the flow and
       the logic benches; a function run 7 to 8 and a sine run 18 to 20 minutes a corner with eight
       runs at a time, against 5 and 20, and a model run about 33 s against 25: pending
       (run_budgets). The fastest setting tried saved a fifth of a sine run but moved five codes
       and the SNDR by 0.27 dB, over the 0.2 dB allowed, and is not used.
   * - V1
     - With cmpA and cmpB idle in the MSB cycle no outcome line would rise.
     - high
     - An msb input to phase_gen, changed only while clk_b is high, lets cmpM alone raise s3 or
       s0; the decode takes msb through a latch held while cmpM evaluates.
     - tests/rtl/tb_sequencer.sv (msb only on clk_b's rising edges, high in slot 0); bench driver
       (decision 1 raises s3 from dpm alone); the slice benches.
     - tb_sequencer passes; function bad_codes 0 at every corner (CI of 324a7e5).
   * - V2
     - Capturing on sel's rise races the drivers' selection: the drivers take the next cycle's
       candidate.
     - high
     - Capture on dec, and the write window of each outcome line closes at most 0.14 ns after dec,
       before the earliest new candidate (0.38 ns after dec at the fast Liberty).
     - As R12 (cand_hold_ps).
     - As R12.
   * - V3
     - The settling cure aimed at the wrong part of the transient: the tail near vcm, time
       constant about 0.4 ns.
     - medium
     - The time is split first (doc/notes/dac_driver-settling-split.md, dac_driver-msb-move.md).
     - Bench driver.
     - The split at ss_cold: decode 137 ps, driver stages 673 ps, slew from vref 505 ps, tail
       600 ps, of which rcm about 0.3 ns; at ss_hot the storage write took 103 ps of the MSB
       move before the widened selection gates (schematic).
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
   * - crossings
     - The corners count as closed only where a block still works at the crossings of supply,
       temperature and passives, not only at the four locked corners.
     - medium
     - Each block's shortest bench runs once at five crossings outside CI (slow, -40 C, 1.08 V,
       worst passives; fast, 85 C, 1.08 V; slow, -40 C, 1.32 V; typical with the MIM at either
       end).
     - ``make crossings`` (scripts/crossings.sh, benches/crossings.toml; doc/notes/crossings.md).
     - 24 of 25 met on the final blocks (schematic). Offset 7.96 mV at fast, 85 C, 1.08 V in one
       seed of ten, the weakness of R14. The capture figures at the two mixed crossings use the
       other process's Liberty and wait for the flow.

Review of the model, the logic and the flow
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 22 20 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - F1
     - The routed sequencer's candidate path after a late decision: dec 1.437 ns after the firing
       (1 mV at ss_cold), then dec's tree, a precomputed-candidate register, the mux, the open
       latch and the port buffer take 2.0 ns at the slow Liberty, against 1.43 ns before a 700 mV
       next decision's outcome line rises.
     - high
     - The candidates are flip-flops on dec and no latch follows them (phase_gen's write window,
       R12): dec's pin to the latest candidate pin 1.18 ns at the slow Liberty.
     - Bench flow (setup_slack_ns), bench capture (cand_margin_ps, routed paths), the slice benches
       with the routed bridges.
     - Setup -0.061 ns at the slow Liberty with the 5 % derate, six recorded attempts
       (signoff/pending); cand_margin_ps met at every corner; the function bench's threshold
       levels convert right at every corner.
   * - F2
     - k1 and k0 settle only 90 ps before dec at ff_hot, because phase_gen places dec two gates
       after them, and the flow fans each out to 37 flip-flops.
     - medium
     - dec follows decb through seven inverters: k1 and k0 lead it by 0.49 ns at the slow corners
       and 0.22 ns at ff_hot, and pass the candidates' 4:1 choice before dec's tree.
     - Bench flow.
     - Met with 36 ps to spare at the slow Liberty, 5 % derate.
   * - M1
     - The offset bench's first update window came before the first firing and read the latches'
       operating point as a decision, so cmpA's and cmpB's searches started at -6.4 mV and an
       offset above +6.4 mV would have printed about 6.5 mV with the range check passing.
     - medium
     - No step before the first firing, in the offset bench and in the model's copy of it.
     - Bench offset; model/params.py checks each search's decisions.
     - ff_hot max_pair_mv 9.207 mV after the fix against 9.21 before (schematic).
   * - M2
     - The model's full scale is about 1.5 % high at tt against 0.56 % on transistors.
     - low
     - None yet (doc/notes/model-fullscale.md).
     - Bench model.
     - Listed in signoff/pending; the model rows and the agreement with the transistors are met.
   * - D8, W2
     - vbst came from an ideal 1.30 V source; on vdda_drv alone, ss_cold missed 12 of 16 codes.
     - high
     - Boost cell; vcm transmission gate.
     - Benches function, boost.
     - function: bad_codes 0 at every corner (schematic).
   * - Manual
     - Bootstrap: q falls below vss as tracking starts, so a gate-source exceeds 1.32 V; a release
       just after a clk_s rise gives its first strobe 2.8 periods later.
     - low
     - Words only.
     - Reference manual.
     - Corrected; no row changed.
   * - Late
     - A decision 0.2 mV from the MSB threshold at ss_cold misses the closed candidate latch: code
       12 off.
     - high
     - Candidates registered on dec; outcome lines as write windows.
     - Bench function, threshold levels.
     - 0 bad codes at every corner.
   * - Late2
     - 0.05 mV from the MSB threshold at ss_cold: candidates arrive after the next window closed;
       code 68.
     - high
     - Window ends after the capture, which waits for rdy.
     - Benches function, capture.
     - 0 bad codes, late_setup 342 ps or more (CI of d17b99e).
   * - Strobe2
     - At tt and ff_hot, cmpM within about 1 uV of its threshold raises both strobes: two outcome
       lines in one firing.
     - medium
     - None yet (strobe buffers, doc/notes/strongarm-ff_hot-double-strobe.md).
     - Capture bench's late firing, 30 uV there.
     - Listed in signoff/pending.
