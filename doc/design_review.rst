.. ---------------------------------------------------------------------------
.. design_review.rst : review findings of the plan and their coverage
.. ---------------------------------------------------------------------------

Design review
=============

1 Findings
----------

The plan was reviewed before any design work. Each finding below changed the plan, and none eased a limit. The table gives the failing case, its severity, the fix, and
the test or run that covers it. A finding marked pending is listed in ``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - All four tx_mux2 change together, so one tx_mux4 window always holds a transition and one bit in four fails.
     - high
     - tx_mux2 clocked on 2 GHz phases 62.5 ps apart, each tx_mux4 input changing 125 ps after its window opens.
     - ``benches/tx_mux4.sp`` at ss and ff (setup and hold of all four legs), lane bench ``prbs_errors``
     - covered
   * - 2
     - The even slicers' outputs land up to 50 ps after CK while ck4 follows CK by one divider delay, so capture
       depends on the data.
     - high
     - Even pair retimed on CKB by a divider clocked on CKB, odd pair on CK; the same opposite-edge rule into
       rx_word.
     - ``benches/rx_des.sp`` at tt, ss and ff (margins at 10 and 50 ps decision times), lane bench
     - covered
   * - 3
     - A binary interpolator code flips six lines at 31 to 32 and 63 to 0, so a skewed update shows a code 32 away and
       the divider slips.
     - high
     - 16 thermometer lines and two sign lines from registers, one line per step, a sign flipped only at zero weight.
     - ``tests/test_picode.py`` (one line per step, signs at zero weight), ``benches/interp.sp`` (sign-only writes
       print ``sign_move_ps``); the boundary-stepping bench with clk_div running is not built
     - partly covered: boundary bench pending
   * - 4
     - A DAC full scale below h0 pins the data level at 63, and the MM votes cancel near lock.
     - high
     - Full scale at least 1.2 times the largest h0 plus the slicer offset, ff_hr corner, a pinned code is a failure.
     - ``benches/rx_dac.sp`` (full scale and thresholds), lane bench prints ``dac_code`` at every corner, logic
       bench ``pinned_level`` case (DAC transfer scaled to 0.15, then lifted by 200 mV)
     - covered
   * - 5
     - A data level trained before the phase stalls the phase loop away from lock.
     - high
     - Both loops run from the start and through lock and check; starts at the unstable phase and 0.4 UI off with DAC
       codes 0, 31 and 63. The DAC code moves two codes on a frame whose ones all fell on one side.
     - training starts of the model bench (``benches/model.py --case``), all 18 trained on every corner's case of the
       clean-clone CI run, in at most 1,011 words
     - covered
   * - 6
     - Three words of loop latency make a one-code-per-word loop dither over ±3.5 codes.
     - medium
     - Votes summed over 8 words, a step of at most one code, weak integral path, dither budgeted at one step.
     - logic bench ``dither_codes_pp_max``, model bench ``trained_bitN_dither_codes``
     - pending: 4 codes peak to peak after ``trained`` on the logic bench and up to 8 on the model bench's cases
   * - 7
     - The clock lane lies outside the model's time base, so codes trained on the model miss on transistors.
     - high
     - Phase table from the bench's clock source through the whole clock lane to the slicer clock pins, in one time
       origin with the pulse responses.
     - lane bench (``benches/interp.sp`` phase table read by the model), ``model_timing_margin_error_pct``
     - built; the margin agreement is unmet (pending)
   * - 8
     - Without pre-cursor the MM lock sits late in the eye, and a half-width rule hides a negative margin.
     - high
     - Margin measured from the lock to the nearer edge; peaking and a lock-bias register bring the sample near the
       eye's centre.
     - lane bench prints ``lock_bias_ps`` and ``timing_margin_ps`` to the nearer edge
     - covered
   * - 9
     - The pad swing on rx_amp's gate makes the gain vary several-fold across the swing.
     - high
     - rx_term taps its upper leg at (pad + VDD)/2 and ref comes from a replica divider; ±1 pulses equal within 5%.
     - ``benches/rx_amp.sp`` (±1 mismatch), lane bench ``pulse_asymmetry_pct``
     - covered
   * - 10
     - The voltage budget missed the rx_amp offset and the driver's midpoint, either of which makes it negative.
     - medium
     - Budget lines for both, tx_drv pull-up and pull-down matched within 4%, a 110 mV aim at ss.
     - ``benches/tx_drv.sp`` at every corner; the seeded mismatch bench is not built
     - partly covered: mismatch bench pending
   * - 11
     - Interpolator inputs too sharp give a 4.9 ps step, and one RC-CR stage cannot hold ±3.5 dB.
     - high
     - clk_lim fully switched with a rise of at least 35 ps at the interpolator pins at ff; the RC-CR target is its
       ωRC ratio.
     - ``benches/interp.sp`` at every corner (``max_step_ps``); the interpolator mismatch loop is not built
     - unmet at ss_lr and ff (pending)
   * - 12
     - About 480 UI a lane run costs 8 CPU minutes, and a fault aimed at the lane reruns every corner.
     - medium
     - Faults aimed at short benches, interpolator temperature sweeps out of CI, the lane's cost a bit measured.
     - lane bench prints ``cpu_lane_s_per_bit``; README records it
     - covered
   * - 13
     - The polyphase filter loads the amplifier copy, so the limiter may see only 33 to 62 mV at ss.
     - medium
     - clk_lim gain set from the amplitude at its input at ss; the clock lane budgeted at 9.6 mW.
     - ``benches/interp.sp`` (levels at each stage), lane bench ``energy_clock_lane_pj``
     - partly covered: limiter not fully switched at ss (pending)
   * - 14
     - Two capture edges 1 ns apart on a 2 ns word guarantee 0.5 ns, not 0.8 ns.
     - low
     - Edge chosen per bit, 0.5 ns less 125 ps budgeted.
     - logic bench ``word_phases`` case (a word change at every 125 ps of the word, bits 250 ps apart)
     - covered
   * - 15
     - A symmetric divide-by-two can rest at its balanced point in a noise-free transient.
     - low
     - A defined start state in every deck.
     - ``benches/clk_div.sp`` from every divider and clk_c2c state, and from the operating point as the lane deck
       starts
     - covered in the lane decks and the interp deck, which start no divider or clk_c2c with ``.ic`` (finding 16);
       the interp deck fails if an even divider has not started before its first state
   * - 16
     - The order of the two 4 GHz dividers exists only as ``.ic``. In the wrong order ck4o lags ck4e, and the odd
       rx_des lost 57 of 381 bits.
     - high
     - ck4o is ck4e's complement retimed on the CK rise by clk_retime, so the order needs no reset and no ``.ic``.
     - ``benches/clk_div.sp`` at ss and ff (``odd_lead_min_ps``, ``odd_lead_max_ps``, ``order_wrong``),
       ``benches/rx_des.sp`` (capture margins of both copies)
     - covered at ss; ``benches/rx_des.sp`` at ff and its word check are pending
   * - 17
     - The slicer decides several picoseconds after its clock crosses mid-rail, and at ss its outcome depends on
       the previous decision.
     - high
     - Aperture and memory measured at every corner and both temperatures. xa and xb are equalised in the
       precharge, which removes the memory at its cause.
     - ``benches/slicer.sp`` (``aperture_ps``, ``memory_ps``); ``tests/test_lane_measure.py`` (eye, margin and
       error samples at the crossing plus the aperture, with the early and the late edge nearer in turn);
       ``python3 -m tercel.agreement`` with ``benches/clock_code.sp`` at the lane's code, on the lane runs at tt and
       ss_lr and the clean-clone CI lanes at ss, ff and ff_hr
     - covered
   * - 19
     - The threshold pair refers to the input with a gain of 1.70, so the DAC step at the input was 9.8 mV against
       5 to 6 mV, and the slicer offset was 16.9 mV (tt), 15.9 mV (ss) and 20.0 mV (ff) 3σ against 15 mV.
     - medium
     - 400 ohm in front of the threshold gates, as the amplifier's load is in front of the signal gates, and a DAC
       unit of 275 ohm.
     - ``benches/rx_dac.sp`` (``step_mv_max``, ``step_mv_min``, ``threshold_full_scale_mv``) for the step, and
       ``benches/mismatch.py`` (``slicer_offset_3sigma_mv`` at tt, ss and ff, 20 seeds each) for the offset
     - covered: threshold gain 0.98, step 5.17 to 5.49 mV (tt) and 5.29 to 5.77 mV (ff), offset 11.5 mV (tt),
       13.8 mV (ss) and 11.5 mV (ff) 3σ
   * - 26
     - A divider reset released from the word clock lands anywhere in the CK period, and one release in two gives
       the wrong order.
     - high
     - No reset. ck4o is ck4e's complement retimed on the CK rise, with setup of 62.5 ps less the divider's
       clock-to-output.
     - ``benches/clk_div.sp`` from every start state at ss and ff (``retime_setup_ps``)
     - covered
   * - 20
     - clk_pi's unit sources sit at 0.12 V of drain, in triode (35 µA where the mirror gives 50 µA), so a unit's
       weight moves with code and phase, and the step tracks rscale.
     - high
     - Units of 25 µA on 6 fins at gm/ID 15 with 800 Ω loads, 24 fF on each output to smooth the sum of the two
       phases, and a 10 GHz pole at the input of clk_ppf against the clock's third harmonic.
     - ``benches/interp.sp`` at every corner (``unit_drain_mv``, ``monotonic``, ``max_step_ps``)
     - units above their saturation voltage of about 0.1 V (lowest drain 133 mV at ss_lr); the step is unmet at
       ss_lr and ff (pending)

2 Second review
---------------

A second reading of the plan and the specification gave the cases below. Each was checked against the design as
built, and the cases that held for the plan are kept here with their fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A dead bit reads all zeros, casts no votes, keeps its codes still and passes a self-seeding checker, so it
       reports trained.
     - high
     - Seven zeros in a row count as a PRBS error, and lock needs a minimum number of d[k] = 1 samples.
     - ``tests/test_prbs.py`` (the checker's zero-run rule), logic bench ``stuck_low`` case
     - covered
   * - R2
     - rx_word_clk sampled by wclk gives the same edge choice for a word change 0.1 ns and 0.9 ns after wclk rises.
     - high
     - rx_word_clk shifted a quarter word period from the word's change, so one wclk sample picks the safe edge.
     - logic bench ``word_phases`` case over the whole 2 ns
     - covered
   * - R3
     - After training the die warms, the phase drifts and a frozen data level blinds the phase detector.
     - medium
     - Both loops keep running after done.
     - logic bench ``drift`` case after ``trained``
     - covered
   * - R4
     - Lock uses words captured before a safe capture edge is chosen, so votes can pair a decision with the wrong
       error sample.
     - high
     - Capture edge chosen before joint adaptation.
     - logic bench ``word_phases`` case, whose first shift changes bit 0's word at the ``wclk`` rise
     - covered
   * - R5
     - Quiet neighbours on the clock line hide about 2.3 ps of crosstalk jitter that the timing budget omits.
     - medium
     - The clock line's neighbours are driven with PRBS7 in the lane deck. Clock runs at one code with the
       neighbours switching and quiet separate the crosstalk, and its largest edge move over the corners
       (1.91 ps at ss_lr) is a line of the model's timing budget.
     - ``benches/clock_crosstalk.py`` at every corner, model bench ``clock_crosstalk_ps``
     - covered
   * - R6
     - The README drew clk_lim straight into clk_pi; without the I and Q lines' RC the limiters' third harmonic
       reaches the interpolators.
     - low
     - README sections 1 and 2.2 state each line's 50 Ω and 50 fF.
     - ``benches/interp.sp``, ``benches/clock_lane.inc``
     - covered

3 Review of the first lane
--------------------------

The first closed lane was reviewed by reading its blocks, its deck and its measurement code. The findings below
are those whose fix lies in the lane measurements.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 24
     - A closed eye gives a fixed margin of -13.1 ps on both sides, so the model's margin error reads 0% and passes.
     - high
     - A closed eye prints neither ``timing_margin_ps`` nor ``model_timing_margin_error_pct``, so both rows fail.
     - ``tests/test_lane_measure.py`` (``test_closed_eye_gives_no_margin``, ``test_closed_eye_prints_no_margin``)
     - covered
   * - 25
     - The even and odd copies are aligned each on its own, so a whole-word lag between them reads as clean. A
       deserialiser copy that aligns nowhere is dropped when the word copy aligns. The error slicers' outputs are
       never checked.
     - high
     - Both slicers' copies are placed on the decisions by one layout, and the error copies by the data copies'
       layout. A copy that aligns nowhere counts every compared bit as wrong. Error samples of d[k] = 1 are
       checked against the DAC threshold outside one DAC step of it, and their deserialiser copies against them
       (the lane deck runs the error path's word registers as their pin loads). A bit is
       counted once when any stage holds it wrong. An error sample that disagrees with the threshold is printed on
       its own, because the threshold is interpolated between the codes that the DAC deck bisects.
     - ``tests/test_lane_measure.py`` on a synthetic lane record (clean record, one-word and one-group lag between
       the slicers, error copies out of step, stuck and unaligned copies, one flipped bit at the slicer, the
       deserialiser, the word register and the error copy at rx_des); ``tests/test_words.py`` (``place_copies``)
     - covered; read at the sampling instant, the error samples still disagree with the DAC deck's transfer
       (pending)
   * - 18
     - The lock bias is chosen for each corner from the model's eye, which the logic never sees. The model's MM
       lock sat -9.1 ps (tt), +21.6 ps (ss), +0.9 ps (ss_lr) and -19.1 ps (ff) from the eye's centre.
     - high
     - The phase detector is a climb on the data level that the error slicer measures, with one register value
       for every corner (bias 0). The lane runs at the codes that the RTL reached.
     - model bench (``trained_bitN_from_centre_ps`` at every corner); lane bench (``rtl_pi_code``,
       ``rtl_dac_code``, ``rtl_from_centre_ps``), which trains the RTL from reset on its own case and runs the lane
       at bit 3's codes; ``tests/test_lane_codes.py``; ``model/tercel/placement.py`` and ``tests/test_placement.py``
       for the rule's placement on the pulse responses
     - the lane runs at the RTL's codes with no errors in 381 bits at every corner (runs ``build/final/lane_CORNER``),
       and bit 3 locks -2.0 (tt), +3.0 (ss), +1.4 (ss_lr), +9.8 (ff) and -4.3 ps (ff_hr) from its model eye's
       centre; pending: trained
       from 18 starts on the model bench's cases of this revision, the worst bit rests up to 6.5 (tt), 14.6 (ss),
       8.0 (ss_lr), 15.2 (ff) and 26.0 ps (ff_hr) from the centre
   * - 27
     - A bias on sign-sign votes scales with the detector's gain, so one value that centres tt leaves ss_lr 8 ps
       early.
     - high
     - The climb seeks the data level's peak, which needs no bias, instead of the h(-1) = h(+1) point.
     - model bench, the lock's distance from the eye's centre at every corner; lane bench
       (``rtl_from_centre_ps``)
     - pending: the trained loop wanders over the level's flat top (row 18); trained from reset on the lane
       bench's own case, bit 3 locks within 4.3 ps of the model eye's centre at tt, ss, ss_lr and ff_hr
   * - 28
     - CI on two cores cannot hold five lanes at 7 CPU s a bit, block runs made twice and the fault reruns.
     - medium
     - The lane loads the I and Q lines with one merged input stage, runs fourteen of its sixteen word registers
       as pin loads, saves only what it measures and steps at 3 ps. Its skewed sources have tanh edges and set
       no breakpoints, so only the serialiser's own corners do. The phase table comes from eight interpolators in
       one run. Block runs are kept by content in ``build/blocks``, so the interp, model and lane benches and the
       planted faults make each one once a corner. The slicer deck bisects on a bracket placed from its resolve
       time, 8 runs a corner and temperature against 14.
     - README cost table from the clean-clone CI run and the runs of each bench
     - pending: CI fits two cores in 115.8 minutes, but the lane costs 2.8 to 3.2 CPU s a bit and CI 211 to
       220 CPU minutes, against 2 and 200 (README, section 2.5)
   * - 30
     - The capture edge was chosen after lock, so a word changing inside the default edge's window corrupts
       training in 11 to 18% of starts.
     - medium
     - The edge is chosen right after the dividers start and before joint adaptation.
     - logic bench ``word_phases`` case, with words changing at every phase of the word period and skew between
       bits
     - covered
4 Review of the trained lane
----------------------------

The lane that trains on the model was reviewed by reading the logic, the model, the measurements and every changed
block, by short block runs and by training the RTL on cases that the project never uses. The changed plan was
read once more before any of it was built. The findings below carry their fix, test and status.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 31
     - rx_amp is pseudo-differential, so outp stays at the amplifier's output level while outn carries the swing,
       but the error slicer's threshold pair sits near 0.671 vdd and the DAC deck drives the slicer symmetrically
       there. At ff_hr the lane's error slicer fired on none of 105 data ones at 121 to 137 mV against 103 mV.
     - high
     - thp from a replica of rx_amp's reference output and the DAC deck driven as the lane drives it. A trial
       rx_dac of that kind was built and run and not adopted, because its threshold flattened below the data
       level (finding 42, ``doc/failures.md`` section 5). The -1-level rx_dac of finding 45 replaces it.
     - lane bench ``error_sample_disagree_pct`` (row error_slicer_agreement of the project's configuration)
     - pending at ff_hr, see finding 45
   * - 42
     - A threshold device T below outp runs in weak inversion, so the pair's mismatch and any difference between
       dp and the thp gate are multiplied by the ratio of the currents.
     - high
     - The error slicer works at the -1 level (finding 45). thp sits at outp's level L and thn at L + T, so no
       threshold device is below L, and the logic, the model and the lane take error samples of data zeros.
     - mismatch bench at the data-level code, every seed's error slicer with its own seeded rx_dac (row
       error_slicer_offset)
     - covered: 10.6 (tt), 13.1 (ss) and 11.9 mV (ff) 3 sigma over 20 seeds with the rebuilt rx_dac
       (``build/signoff/tercel/spec/mismatch/tt`` of the clean-clone CI run of commit 71b5727), against 79.6,
       101.8 and 44.2 mV with the earlier trial
   * - 32
     - The data-level climb rests anywhere on the level's flat top, up to 18.4 ps from the eye's centre in 314
       trainings on unseen tt cases, with `trained` raised while a bit sits 17 to 23 ps late.
     - high
     - Each bit is placed by an eye scan of all 64 codes that counts the PRBS checker's errors and takes the midpoint
       of the longest open run; the climb is removed.
     - logic bench placement check on every case (``placement_worst_ps``); model bench ``placement_worst_ps`` over
       18 starts at each corner with a case
     - covered at tt, ss, ss_lr and ff_hr within 3 ps plus the phase table's midpoint error (worst -5.4 ps on the
       model bench's cases, +5.5 ps on the logic bench's); pending: the midpoint error itself (row 40)
   * - 33
     - A DAC floor taken from the other bits lets dead bits stop live ones.
     - medium
     - The floor is removed. A bit that fails its scan fails alone and takes no part in level, sweep, lock or check,
       and training ends with ``train_fail`` once the others have passed.
     - logic bench ``dead_bits`` (two and four dead bits) and ``stuck_low``
     - covered
   * - 34
     - The logic bench cannot fail on placement, and runs one open-eye channel and two of four word phases.
     - high
     - A placement limit on each final code (3 ps plus the case's midpoint error); model-bench cases with duty error
       and per-bit offsets at tt, ss, ss_lr and ff_hr; asymmetry zero and reversed; a marginal eye; dead bits; all
       four word phases; two drifts with their errors printed. A planted slip is caught.
     - logic bench; ``tests/test_logic_placement.py`` with ``tests/cases/placement_slip.patch``
     - covered; drift listed as a miss (row 41)
   * - 37
     - The logic is larger and deeper than a 2 ns clock needs.
     - medium
     - The climb's multipliers and probe are removed with the scan. The start pulse is copied into each slice, the
       checker's and level loop's counts are registered before their sums, and the integral term has its own
       register. The popcounts are not shared, and the counters already match their register fields.
     - ``make sta`` cell and flip-flop counts (doc/logic.md, section 8)
     - covered: 42,866 mapped cells and 5,750 flip-flops (``build/sta_timing``), against 43,883 and 5,186 before the
       eye scan; the popcounts are not shared
   * - 38
     - A share of ones above a fixed fraction of the level cannot see the eye's edges.
     - high
     - The scan counts the self-seeded PRBS7 checker's errors at each code and needs exactly two open runs of at
       least 8 codes, one a UI, since the 64 codes span two UIs.
     - logic bench ``asymmetry`` (the +1/-1 asymmetry zero and reversed), ``closed_eye``, ``stuck_low``
     - covered
   * - 39
     - The Mueller-Muller vote is zero away from the data level, so a sweep with the level elsewhere measures nothing.
     - high
     - The level is found at the scanned code first and held while the votes are counted at the scanned code and 4
       codes either side; bias and loop sign come from that sweep.
     - SWEEP registers read by the logic bench; model bench ``bitN_mm_votes_K`` at every corner with a case
     - covered; every bit holds at tt, ss, ss_lr and ff_hr (slopes below TRACK)
   * - 40
     - The midpoint is taken in codes, and the phase table's nonlinearity moves it by up to 10 ps from the time
       midpoint.
     - high
     - A linearity target for the interpolator; until then the placement limit carries the table's midpoint error.
     - model bench ``phase_midpoint_error_ps``; logic bench ``midpoint_error_ps`` of each case
     - pending: +5.1 (tt), +10.1 (ss), -6.8 (ss_lr) and +6.4 ps (ff_hr) on this revision's cases, -8.3 ps on
       ``model_tt.json``
   * - 43
     - The logic misses its 2 ns clock by about 1 ns at the slow corner.
     - high
     - Pipeline the vote, filter and counter paths, share popcounts, shorten counters, and meet 2 ns on the
       synthesised netlist.
     - ``make sta`` (OpenSTA on the synthesised netlist at the slow corner)
     - covered on the synthesised netlist with ideal clocks and no wires: worst setup slack +279.9 ps on ``wclk``
       and +236.2 ps on ``clk2g`` at the slow corner (``build/sta_timing``), against -1,306.5 ps before; the routed
       slack waits for the flow (``signoff/pending``, setup_slack)
   * - 35
     - The model side of the agreement rows was the worst case over 2^13 victim patterns and every neighbour
       pattern at one mean clock crossing, and the lane side 381 PRBS7 bits at each CK and CKB edge, so pattern
       coverage and model error could cancel inside the 20%.
     - high
     - The agreement rows take the fitted edge model on the lane's own victim and neighbour bits at each of the
       lane's sampling instants, against the transistor eye at the same instants and bits. The worst case at the
       lane's mean clock is printed beside them, and both eye edges are compared in ps.
     - ``tests/test_agreement.py``, ``tests/test_lane_measure.py``; lane bench (``model_eye_height_error_pct``,
       ``model_timing_margin_error_pct``, ``model_early_edge_error_ps``, ``model_worst_*``) at tt and ff
     - pending: in the clean-clone CI run's lanes at the worst-placed bit (``build/signoff/tercel/spec/lane/CORNER``,
       transistors against the model) the edges agree within 1.8 ps and the height within 4.1 to 16.0% at every
       corner, the slicers' kickback at the sampling instant being outside the model; the margin row reads 11.9 to
       19.4% but 656% at ss, where the margin is −0.18 ps
   * - 41
     - A held phase has no room for drift, and the drift of the clock path against the data path over
       temperature was not measured.
     - high
     - The model bench measures the drift from clock-lane and pulse runs at 0 and 105 °C at its corner, at one
       code, and prints whether each holding bit's margin at its trained code fits it.
     - ``tests/test_drift.py``; model bench (``clock_path_drift_ps``, ``bit*_holding_margin_ps``,
       ``drift_fits_bits``)
     - pending: the drift from the transistor runs (``build/drift2_CORNER``) is 2.91 ps (tt), 1.92 (ss),
       10.09 (ss_lr), 0.81 (ff) and 0.28 ps (ff_hr). With the eye scan every bit's model margin at its trained
       code holds the drift at every corner in the clean-clone CI run (smallest 10.54, 9.15, 10.86, 7.70 and
       8.22 ps against 2.85, 1.47, 8.82, 0.78 and 1.72 ps), and the logic bench's 15 ps drift case is a listed miss

5 Review of the placed lane
---------------------------

The eye-scan lane was reviewed from a clean-clone CI run, the lane's waveforms at ss and ff_hr, the changed RTL,
benches and pending list, and trainings of the RTL on cases and starts that the project's benches never use. The
findings below carry their fix, test and status. Findings 47 and 49 concern the logic's size and its tracking
loop, and come with that work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 44
     - The benches shared finished block runs through a store, so the model bench's printed CPU was not its
       cost, a planted fault reran only what its patch reached, and two benches could not fail apart.
     - high
     - The store is removed. Every bench makes each run it reads in its own run folder, and a run read twice
       inside one bench is made once (``blocks.Runner``). The interp bench is gone, and the model and lane benches
       print ``interp_monotonic`` and ``interp_max_step_ps`` from their own phase-table run.
     - ``tests/test_runner.py``; model and lane benches at every corner; clean-clone CI
     - covered: the model bench at tt made its seven block runs, its drift runs and its training in 563 CPU s
       (``build/run/model_tt`` of the integration tree, load average 7 to 9), and printed interp_monotonic 1
       and interp_max_step_ps 3.071
   * - 45
     - The plan's 5 to 6 mV step window blocked the repair of finding 31, and the lane's error slicer disagreed
       with its model threshold on 50 to 98% of judged samples at every corner.
     - high
     - rx_dac at the -1 level. thp comes from a half-size replica of rx_amp's reference side and thn from a
       fixed 63-unit string above the replica's output, tapped by a coarse tree without DC current and shifted
       by two short fine chains, so it settles within 1.5 ns of a write. The error slicer reads 1 when
       v > -T, and the logic's detector, level loop and level search, the model and the lane check take data
       zeros. The DAC decks drive the slicer through rx_term and rx_amp with four slicers and two DACs, as the
       lane does, and read the threshold on the pins at the sampling instant.
     - ``benches/rx_dac_string.sp``, ``benches/rx_dac.sp`` and ``benches/rx_dac_settle.sp`` (``dac_monotonic``,
       ``dac_max_step_mv``, ``dac_full_scale_mv``, ``dac_range_ratio``, ``dac_settle_ns``);
       ``tests/test_lane_measure.py`` (right threshold, two steps off, zeros only); lane bench
       ``error_sample_disagree_pct``
     - pending at ff_hr: in the clean-clone CI run of commit 71b5727 (``build/signoff/tercel/spec/lane/CORNER``,
       transistors, 384 bits) no judged zero disagrees at tt, ss, ss_lr and ff (138 to 216 judged), and 26.4%
       of 216 do at ff_hr, where the odd error slicer's threshold lies about 10 mV from the decks' mean of the
       two slicers; monotonic at every corner, full scale 149.7 to 214.6 mV and largest step 3.83 to 4.96 mV
       at the slicer input (``build/run/dac_CORNER`` of the DAC work); a carry write leaves a glitch of up to
       144 mV for about 0.3 ns (pending rows error_slicer_agreement, error_slicer_threshold and dac_settling)
   * - 46
     - The plan asked the scan for one open run around the circle, while 64 codes span two UIs.
     - medium
     - The scan passes a bit only with exactly two open runs of at least 8 codes, one a UI.
     - logic bench cases: open eyes, a marginal eye, the closed eye, stuck and dead bits
     - covered: every placed bit finds exactly two runs, the closed eye and every dead or stuck bit find none
       and fail their scan (``build/run/logic_final`` of the logic work, failures 0)
   * - 47
     - The Mueller-Muller loop never tracks, because no vote slope reaches the tracking threshold.
     - high
     - One tracking threshold for every corner from the vote slope and its noise.
     - model bench slope, noise and track figures; logic bench drift case
     - pending, not built (pending rows review_6 and clock_path_drift)
   * - 48
     - The placement limit took the midpoint error over runs of 20 to 24 codes, while the scan finds 25 to 34,
       and ``benches/model.py --case`` refused the bench's own cases.
     - medium
     - The midpoint error is taken at the run lengths that the scan finds, per start in the logic bench and over
       every start in the model bench. The case path takes each bit's own offset and skew.
     - model bench ``scan_run_codes_min``, ``scan_run_codes_max`` and ``phase_midpoint_error_ps``; logic bench
       per start; ``tests/test_placement.py``, ``tests/test_model_bench.py``
     - covered: runs of 26 to 29 codes and a midpoint error of +4.8 ps at tt (``build/run/model_tt``); the case
       path trains the bench's tt case and the committed ss, ss_lr, ff_hr and tt cases from 18 starts each
   * - 49
     - The logic is too large for a flow that must fit CI on two cores.
     - high
     - About 10,000 cells, once-an-update work shared over the bits in time.
     - Yosys cell count, OpenSTA slack and the flow's cost on two cores
     - pending, not built (pending rows bench_flow and setup_slack)
   * - 50
     - The slicer deck drove both inputs at 0.671 vdd through 400 ohm, while in the lane dp rests at rx_amp's
       output level and dn alone swings through 260 ohm (common mode 74 mV off at ff_hr, 37 mV at ss_lr).
     - low
     - The deck holds inp at the outp level of an rx_term and rx_amp at rest in the same deck and drives the
       signal on inn, both through 260 ohm, and prints its common mode beside the lane's.
     - ``benches/slicer.sp`` at every corner and both temperatures (``cm_deck_v``, ``cm_lane_v``,
       ``cm_error_mv``); ``tests/test_slicer_deck.py``
     - covered: the deck's pins lie -8.2 to +1.2 mV from the lane's level, resolve is at most 43.6 ps (ss,
       105 C), and the planted tail fault reads 57.4 ps at ss (``build/run/slicer`` of the slicer work)
   * - 51
     - The lane's energy left out the serialiser's clock buffers, which ran from the bench supply.
     - low
     - The last stage of every serialiser clock and quarter phase is the block tx_ckbuf on a supply of its own,
       and every deck that drives the serialiser keeps only the source and one bench inverter ahead of it.
     - lane bench ``energy_serialiser_clocks_pj``; ``tests/test_lane_deck.py``, ``tests/test_lane_measure.py``
     - covered: 0.00058 pJ/bit at tt, with the pulse response within 0.0005 mV and tx_mux4's setup and hold
       within 0.0001 ps of the bench buffers' (``build/run/lane_tt`` of the serialiser work)
