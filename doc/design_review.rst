Plan review
===========

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each row below
is a failing case that they showed, its severity, the fix now in the plan, and the test or run that covers it. A row
whose test belongs to later work says so, and its part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The two 1:4 demuxes of a wire divided their own slicer clocks with no reset, so the odd half could start a
       state late and pair bits out of order, which no word rotation repairs.
     - Serious
     - One synchronously reset /2 and /4 in ``rx_demux`` serves both halves.
     - ``tests/test_demux.py`` starts the demux from each of its four divider states; the lane resets the dividers
       before it compares.
   * - R2
     - One 250 MHz clock captured 32 demux outputs of unrelated phase, so some always sat in the capture window.
     - Serious
     - A 4-entry FIFO per wire, written on the wire's ``ck4`` and read on ``ck250``.
     - The logic bench's ``ck4_phase_sweep`` case sweeps every wire's ``ck4`` over a whole ``ck250`` period, and a
       monitor counts FIFO reads closer than 1 ns to their write.
   * - R3
     - PRBS7 marks no word boundary, so alignment locks on any rotation.
     - Serious
     - The framing word 16'h00FF, and a search of all 16 rotations.
     - The logic bench's ``bus_words_skewed`` case offsets each wire by 0 to 15 bits and one wire by a whole word.
   * - R4
     - The sequencer ran on clocks derived from the forwarded clock, so a missing clock stopped its time-out.
     - Serious
     - Sequencer and registers on the APB clock, and a clock-present detector.
     - The logic bench's ``flag_no_clock`` case, and the reset test with no forwarded clock.
   * - R5
     - A constant 0 satisfies the PRBS7 recurrence, so a stuck wire passed the self-synchronising checker.
     - Serious
     - The checker counts every run of more than 7 equal bits as an error.
     - The logic bench's ``flag_stuck_wires`` case; ``tests/faults/rx_checker_no_runs.patch`` must fail it.
   * - R6
     - A code written in one step moves the delay by up to 860 ps at ss and swallows clock edges.
     - Serious
     - The loop moves a code by one step per word clock; dividers and FIFOs are reset once codes are final.
     - The deskew bench ramps the code from 0 to 127 one step at a time and back, and counts output against
       input edges, lost and added apart (rows ``deskew_ramp_edges`` and ``deskew_ramp_added_edges``, at every
       corner). The logic bench asserts on every cycle that no code moves more than one step per word clock.
   * - R7
     - A twofold ff-to-ss spread was assumed, so 6 bits could not give both 25 ps steps at ss and 600 ps at ff.
     - Serious
     - A 7-bit code over 128 thermometer unit loads, budgeted for a threefold spread.
     - The deskew rows at every corner (``deskew``).
   * - R8
     - An open transmitter end reflects near-end crosstalk and the receiver's echo back into the receiver.
     - Serious
     - An AC back-termination at the transmitter pad, and a channel that carries near-end crosstalk.
     - The lane with both neighbours toggling. ``tests/test_link.py`` shows that the model's penalty rises when the
       back-termination is removed, ``make budget`` prints both, and ``tests/faults/tx_driver_open_termination.patch``
       opens it in the schematic and must fail the ``crosstalk_penalty`` row of the ``model`` bench.
   * - R9
     - The model's 1e-12 statistical eye cannot match a noiseless transient.
     - Serious
     - For agreement the model replays the lane's exact sequences with no noise and no jitter.
     - ``Link.replay`` gives the noiseless slicer input for exact sequences (``tests/test_link.py``). The agreement
       rows come from the lane bench, where the model replays the lane's own sequences at every corner.
   * - R10
     - Return loss at 250 MHz drifts to about -9.3 dB at ss for a stage centred at tt.
     - Moderate
     - Input resistance of 50 to 62 ohm and 400 MHz or more held at ss, with a -11 dB target there.
     - The return-loss row at every corner (``match``).
   * - R11
     - Shorting the slicer inputs trims the slicer only, not the DC-coupled ``rx_s2d``.
     - Moderate
     - In calibration ``rx_s2d`` ties its input to a replica inverter's trip point.
     - CI's ``offset`` bench: ``rx_s2d`` in calibration and both slicers with mismatch, 30 samples at tt, the
       logic's search (rows ``slicer_offset_trimmed``, ``slicer_offset_raw_sigma`` and ``offset_flagged_slicers``).
   * - R12
     - The trim code's width, step and range disagreed between parts of the plan.
     - Minor
     - One definition: 6-bit offset binary at 1.5 mV per step.
     - The ``trim_step`` row of the project's configuration holds the step from the model's block simulations to
       1.2 to 1.8 mV at tt, ss and ff. It reads 2.12 mV at ss in ``signoff sim`` lane runs of the lvt front end.
       Pending (``trim_step``).

Second review
-------------

A second reading of the plan found three more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Alignment finds a valid rotation on every wire but cannot see that one wire delivers its word a whole word
       clock after another, so every bus word is wrong with no flag.
     - Serious
     - A distinct marker word sent on all wires at once among the framing words, and a per-wire whole-word delay
       that lines the markers up.
     - The logic bench compares whole 256-bit bus words after training (``training_converges``,
       ``bus_words_skewed``, ``ck4_phase_sweep``).
   * - S2
     - No check ran DRC or LVS on the drawn front end, and the benches simulated its schematic.
     - Serious
     - A configuration of kind analog for ``rx_frontend``, and lane, match, ctle and agreement on the netlist
       extracted in the same run, failing where it is missing.
     - ``signoff/rx_frontend.toml`` runs DRC, LVS, extraction and ``frontend_boost_high`` on the drawn block, and
       its fault (``tests/faults/rx_frontend_unstrapped_finger.patch``) fails LVS. The project's and the crossings
       configurations simulate ``rx_frontend`` from its extraction with parallel fingers merged, which signoff
       holds to the schematic and to Magic's capacitance; a missing file fails the run. ``model/blocks.py``
       refuses a netlist whose ``rx_frontend`` is not a flat extraction (``tests/test_blocks.py``), and the lane
       deck simulates the netlist it is given (``tests/test_lane.py``).
   * - S3
     - No launch or capture edge was defined between the transistor blocks and the RTL.
     - Serious
     - ``rx_demux`` changes ``q`` after ``ck4`` rises and the FIFO captures on ``ck4`` falling; the transmit RTL
       launches on ``ck250`` rising into the serializer's stated window.
     - The demux test checks the window at tt; the lane captures on ``ck4`` falling. ``make windows`` measures the
       demux's ``q`` window after ``ck4``, the serializer's input window after ``ck250``, the transmit ``ck125``
       lag and the ``rx_div`` skew at ss and ff into ``flow/boundary_windows.tcl`` (commit 8a01215), which both
       tops' constraints read; the ``flow`` bench's slack rows in CI.

Review of the first lane
------------------------

The first lane (transistors at tt, ss and ff on fixed codes) was read as netlists and waveforms, its benches and
measurement code were mutated, and its short benches and lane were run at corners that the three locked corners do
not cover. A case whose fix belongs to later work says so, and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At ss, -40 °C, 1.71 V the self-biased regular-threshold inverters of the front end run near subthreshold:
       return loss -8.56 dB, transimpedance 40 ohm at 1 GHz, and the lane's clock never reaches ``ck4``.
     - Serious
     - Every self-biased PMOS of the front end, rx_s2d and rx_clk_s2d's limiting stages is pfet_01v8_lvt, and
       rx_tia and the CTLE's input buffer share one unit (``doc/blocks/frontend.md``; the main stage until the narrow
       first stage, X1).
     - ``signoff/armorlane_crossings.toml`` holds the return loss, the CTLE boost and the chain offset at ss, -40 °C
       and fs, 125 °C, and the lane's PRBS and threshold-margin rows at ss, -40 °C with the far transmitter at
       1.89 V. ``make crossings`` runs every short bench and the lane at the eight crossings (``doc/crossings.md``).
   * - V2
     - The whole chain's offset at the slicer input reaches +161 mV at sf, 125 °C, 1.89 V, beyond the ±47 mV trim,
       and the replica calibration cannot see it.
     - Serious
     - rx_tia and the CTLE's input buffer share one unit, so their trip points move together; the CTLE's branch
       enables are wide enough that the bias replica sits on the load's trip point. The offset at zero pad current
       is -14.6 to +0.5 mV with the narrow first stage. The far transmitter's swing against the pad's trip point shifts the eye and is left to the
       margin. No calibration on data is built.
     - ``benches/chain.sp`` prints the offset and the far transmitter's shift (the ``chain_offset`` row of the
       crossings configuration, ±47 mV); ``threshold_margin`` (40 mV) gates the lane at tt, ss and ff and at ss,
       -40 °C. The mismatch run is the ``offset`` bench (pending ``slicer_offset_trimmed``).
   * - V3
     - The two neighbours' PRBS7 were shifted copies, so every simultaneous edge pair opposed and their crosstalk
       cancelled.
     - Serious
     - Neighbour sequences under which all four pairings of simultaneous edges occur.
     - The lane counts the pairings on the neighbours' driver inputs and fails if one is missing
       (``measure/crosstalk.py``, tested in ``tests/test_measure.py``).
   * - V4
     - The code behind every lane figure was untested: five mutations at once left every test passing.
     - Serious
     - Tests of the analysis end to end.
     - ``tests/test_lane.py`` runs ``analyse()`` on a synthetic lane with planted errors, a known eye and known
       currents, a run cut short must fail, and each of the five mutations (``tests/faults/lane_*.patch``) must
       fail a test.
   * - V5
     - The delay codes were fitted on the lane's own earlier runs.
     - Serious
     - Codes from the logic trained on the model.
     - The lane bench trains the RTL in Icarus around the model at each corner and prints the codes with their
       source.
   * - V6
     - The channel's pulse test compared the ladder with itself, so a doubled resistance passed.
     - Moderate
     - Compare the ladder with the scikit-rf line's S21.
     - ``tests/test_channel.py``.
   * - V7
     - The eye measure floats its threshold, so an offset eye reads as open.
     - Moderate
     - A threshold margin at the trained phase and the slicer's real threshold.
     - ``threshold_margin_mv`` from the lane, with tests in ``tests/test_measure.py``.
   * - V8
     - The deskew bench read each code cold, drove the clock buffer weakly and let a lost and an added edge cancel.
     - Moderate
     - One ramp transient in steady state, the real drive, lost and added edges counted apart.
     - CI's ``deskew`` bench (``benches/deskew.sp``) at every corner, with ``tests/test_deskew.py`` for its
       measures. It takes 9 to 10 CPU minutes a corner in CI against a budget of 5 (pending, ``deskew_bench_time``).
   * - V9
     - CI took over an hour.
     - Moderate
     - The deskew and lane costs above.
     - The clean-clone CI run of commit e50b75c took 42 minutes on 8 cores (2.6 of tests, 22.5 of the main phase
       of ``signoff run``, 16.4 of fault reruns), under the 45 allowed and above the 30 aimed at (then pending as
       ``ci_time``; the clean-clone runs of b3750fe took 24.5 minutes on eight cores and 74.5 on two). The lane takes 6 to 10 CPU minutes a corner and the deskew bench 9 to 10.
   * - V10
     - ``m=`` on an instance of the project's own subcircuit does not reach the kit devices inside.
     - Minor
     - Multipliers on the device lines.
     - Design notes; every multiplier in ``circuits/`` sits on a kit device line.
   * - V11
     - ``io_esd`` has no rail clamp, and the TIA gate sits on the pad with no secondary resistor.
     - Minor
     - None yet: the specification budgets 150 fF of pad and ESD and names no charged-device level.
     - Not analysed. Pending (``esd_cdm``).

Review of the corners
---------------------

The landings that closed most of the corners were read as netlists and records, the clean-clone CI was run, and
short probes were run on the landed circuits. The cases below are answered here; the other cases of that review
belong to later work and stand in ``signoff/pending`` where a row or part is missing.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The first stage was no longer narrow: 1270, 960 and 1676 MHz at tt, ss and ff, 0.8 dB below DC at 1 GHz at
       tt, with 0.8 dB of peaking near 500 MHz.
     - Serious
     - rx_tia narrowed by 7.2 pF of MIM at its gate behind a 17 ohm series resistor, its core of 200 units sped up
       and unloaded (Y1), and the CTLE's boost kept for the stage's loss.
     - The locked rows ``tia_bandwidth`` and ``tia_loss`` at tt from ``match`` (479 MHz and 8.2 dB in
       ``signoff sim``), ``tia_peaking_db`` printed at every corner, the return loss at every corner and at both
       crossings of the crossings configuration, and the lane's rows on the codes that the model then chooses.
   * - X2
     - The chain's offset outran the trim: 68.8 mV worst after trim over 30 samples, 18 slicers flagged, a raw
       sigma of 37 mV and a systematic -30 mV in calibration.
     - Serious
     - Calibration on the mission path (Y3) and a coarse trim at rx_s2d (Y4). The systematic offset, traced by a
       run that changed only the slicers' source, is the slicers' kickback into rx_s2d's unequal output impedances
       (about 21 mV, budgeted: the mission path carries it too). rx_ctle's and rx_tia's arrays now carry ``mult``
       beside ``m``, without which the mismatch run took each array as one unit.
     - ``slicer_offset_trimmed`` and ``offset_flagged_slicers`` over the 30 samples of the ``offset`` bench (4.35 mV
       worst and no slicer flagged in ``signoff sim`` of the circuits and deck of ee246c9 and in the clean-clone CI of
       6969946), and the 200-sample run of ``make offset200`` (6.66 mV worst, no slicer flagged), both recorded in
       ``doc/blocks/slicer.md``.
   * - X3
     - Training on the model misplaced the trims: the model took the slicer's threshold from a slicer behind
       300 ohm, while the chain in calibration read -30 mV.
     - Serious
     - The block simulations measure the threshold against the fine and the coarse codes behind rx_s2d, both
       slicers clocked with their kickback, and the noise in calibration with rx_s2d on its low-pass; the model
       calibrates on that.
     - The trims that the RTL trains on the model at tt against those the offset bench's search finds on the
       transistors without mismatch, recorded in ``doc/blocks/slicer.md``: coarse 17 on both, fine 33 and 32 on the
       model with a balanced pattern through calibration against 34 and 34; the lane prints its codes and their
       source.
   * - X4
     - The trim step followed the process skew: 0.68 to 2.84 mV over the crossings and 2.16 mV at ss, since the
       units' gate bias was an inverter's trip point while the input pair's gm follows rx_s2d's common mode.
     - Serious
     - Not mended. Three attempts are recorded in the design notes; the best, the units' gates on the slicer
       inputs' own common mode through two high-value resistors and every unit one lvt device, read 1.58 to
       1.65 mV at tt, ss and ff, but its bias node sits 0.2 us behind its resistors, slower than the calibration's
       trials, and the offset bench was not run on it.
     - ``trim_step`` at tt, ss and ff from the model bench, ``trim_step`` at ss, -40 C from the lane and
       ``trim_step_fast_hot`` at fs, 125 C from the model bench in the crossings configuration, all in
       ``signoff/pending`` with the carry (``trim_carry_step``); ``make crossings`` at the eight crossings.
   * - X8
     - The odd slicer sampled 0.13 to 0.2 UI late with no mismatch: the even-to-odd interval was 527 to 599 ps.
     - Serious
     - rx_clk_s2d's first two limiters are AC coupled and biased at their own trips by feedback resistors, and the
       ck path's first inverter is half width to match the ckb path's pass gate: 502 to 505 ps at tt, ff and ss,
       -40 C and 534 ps at ss in the clock deck. A duty-cycle loop was tried twice and not adopted (design notes).
     - ``sampling_interval`` (500 ± 30 ps) in every lane of the project's and the crossings configuration, printed
       by ``make crossings`` at the eight crossings; missed at ss, and in ``make crossings`` of f4251a8 at ss
       with low passives (569 ps) and ff, 125 C, 1.71 V (534 ps), and listed in ``signoff/pending``.
   * - X5
     - The model was linear where the chain limits: 28.7 % (later 52 %) above the lane's eye at ff with high
       passives.
     - Moderate
     - The replay passes the linear waveform at the CTLE output through rx_s2d's static transfer, swept over the
       rails at the corner in the block simulations, then through rx_s2d's own frequency shape (Y7).
     - ``model_height_error`` at tt, ss and ff and at the eight crossings in ``make crossings`` (1.9 to 17.6 % in
       the run of f4251a8); ``tests/test_transfer.py`` and the transfer's cases in ``tests/test_blocks.py``.
   * - X6
     - The lane stalled at fs, -40 C, 1.71 V after a failed operating point in its clock deck.
     - Moderate
     - The clock deck's 1 Gohm shunt at every node, added for a false operating point at sf, 125 C, also ended the
       stall; its comment names the case. A design-time run of that deck at code 5 finished in 99 CPU seconds.
       At fs, 125 C, 1.89 V the lane then stopped twice more, in the slicer deck's coarse window and on the error
       line of an operating-point try that ngspice abandoned; both are mended (design notes).
     - The lane at all eight crossings in ``make crossings`` (0 errors of 128 at each in the run of f4251a8);
       ``tests/test_lane.py`` for the ngspice check.
   * - X7
     - The fault reruns took a third of CI, mostly the delay decoder's fault rerunning the 10-minute deskew bench
       at every corner.
     - Moderate
     - The fault is aimed at ``delay_steps``, the same ramp over codes 0 to 15 (``benches/delay_steps.sp``, about
       50 CPU seconds at tt), whose row ``delay_steps_monotonic`` holds the smallest step at 0 ps or more;
       ``deskew_monotonic`` stays on the full bench.
     - The fault in CI; a design-time run at tt gave 6.69 ps without the fault and -7.09 ps with it.

Review of the plan for the narrow first stage and the offsets
--------------------------------------------------------------

One reviewer read the changed plan against the specification and the built circuits. The cases on the first stage,
the CTLE, the offsets, the forwarded clock and the model are answered here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - With the core's pole near 1 GHz (the CTLE's coupling MIM on rx_tia's output), a 450 MHz stage that does not
       ring loses about 11 dB at 1 GHz, beyond the 5 to 9 dB row.
     - Serious
     - The CTLE takes its input through a buffer of four tracking units, so its coupling caps and main stage leave
       rx_tia's output, and the core's NMOS fingers share drains. The core's pole with its load, gate held, is
       3.25 GHz at tt and 2.39 GHz at ss.
     - ``core_pole_mhz`` from the ``tia`` bench (``make tia``, and ``make crossings`` at the crossings), and
       ``tia_bandwidth`` with ``tia_loss`` in one AC run of ``match``.
   * - Y2
     - A fixed input capacitance moves the input pole as 1/Rin, and with Rin of 63 ohm at ss the return loss at a
       450 MHz centre is about -9.5 dB.
     - Serious
     - 200 core units and RF of 390 ohm hold Rin at the gate to 51.4 ohm at ss (37.7 ohm at tt), and a 17 ohm
       series resistor at the pad keeps the real part near 50 ohm at 250 MHz. Rin at the pad is 71 ohm at ss, above
       the plan's 55 ohm, which the return loss shows does not matter: -12.4 dB at ss.
     - ``return_loss`` at tt, ss and ff and at both crossings of the crossings configuration; ``gate_rin_ohm`` from
       the ``tia`` bench; ``make crossings`` at the eight crossings.
   * - Y6
     - The CTLE had no spare boost at ss for a narrower first stage.
     - Moderate
     - A single main unit against 14 high-pass units: 18.5 dB at code 7 at ss, 16.8 to 19.0 dB at every corner and
       crossing, 0.4 dB or less at code 0.
     - The boost rows at every corner and at both crossings; the model's chosen code, printed by the lane (3 at tt,
       6 at ss).
   * - Y3
     - Calibration on a replica swaps rx_s2d's mismatch for the replica's: the trims null A(V_ref - V_trip) while
       the mission error is A(V_ctle - V_trip).
     - Serious
     - In calibration rx_s2d's transconductor takes a low-pass of the CTLE output (500 kohm and 1 pF, 320 kHz),
       its mean with the far transmitter sending PRBS7 or the quiescent level with no pad current, so the trims null
       the chain's offset and the far transmitter's shift on the path that carries data. The replica is gone.
     - The ``offset`` bench: the front end, rx_s2d in calibration and both slicers under mismatch, the residual
       measured with rx_s2d back on the CTLE output; the logic bench's case of a far transmitter not sending PRBS7.
   * - Y4
     - The offset did not fit the fine trim without a coarse one.
     - Serious
     - A 5-bit sign-and-magnitude coarse trim at rx_s2d's outn, about 18 mV a unit at tt (14.7 to 20.3 mV over
       corners and crossings) and about ±260 mV, searched first by two successive approximations, one on each
       slicer's decisions, whose midpoint leaves each slicer's fine trim half their difference. The range is wider
       than the ±120 mV first planned: the spread at the slicer is 47 mV sigma, mostly rx_ctle's high-pass branches.
     - ``slicer_offset_trimmed`` and ``offset_flagged_slicers``; the logic bench's cases of a coarse code at an end
       code (flagged) and of slicers too far apart (flagged).
   * - Y5
     - A small forwarded clock puts its edges where mismatch says: the first limiter against its minimum replica,
       about 14 mV sigma apart, moved each edge of the smallest clock by up to 110 ps.
     - Serious
     - The replica is gone: each of the first two limiters is biased at its own trip by a feedback resistor and
       AC coupled, so neither carries a replica's mismatch. Over 30 samples at the smallest clock the duty error
       fell from up to 24.2 % to 0.16 to 5.71 %, not yet the 3 % row; a duty-cycle loop was tried twice (design
       notes).
     - The ``clock`` bench: rx_clk_s2d behind the real front end at 83 mV, with rx_clkbuf, rx_delay and the slicer
       clock pins, under mismatch over 30 samples at tt (``clock_duty_error``, listed in ``signoff/pending``).
   * - Y7
     - A DC sweep from the pad cannot stand for the chain's compression, since the CTLE's high-pass branches carry
       no DC.
     - Moderate
     - rx_s2d's input is swept over the rails, in place of the CTLE output, in the block simulations, and the
       replay applies that transfer at the CTLE output.
     - ``model_height_error`` at the eight crossings in ``make crossings``.
   * - Y8
     - A coarse search adds CI time.
     - Moderate
     - The bench is noiseless, so a coarse trial is 4 ns and 8 decisions and a fine trial 12 ns and 8 decisions,
       the searches 60 ns, and the step limit 30 ps; a sample costs about what the replica bench's did.
     - The clean-clone CI time in the README.

Review of the narrow stage, the mission-path offsets and the corners
---------------------------------------------------------------------

One reviewer read the landed circuits, decks and lanes. The cases that the drawn front end and the routed logic
answer are entered here so far, with Z1's and Z2's figures, Z3's tables, Z4's record and Z8's tests; Z5 is not
entered yet and stands open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - Every post-cursor is negative, so a long run is the weakest bit: peak distortion puts the worst-case eye
       25 % below the PRBS7 eye at ss.
     - Serious
     - Not built: the CTLE's zero and the scrambler mode are not changed. The model prints the worst-case eye (peak
       distortion over the whole pulse at its best phase, noiseless) in the link budget and beside the linear
       PRBS7 eye of the lane's own sequences in the model stage (``model_worst_case_height_mv``,
       ``model_prbs7_linear_height_mv``), and ``make budget`` draws it on the eye: 320.0 mV at ss, code 6, on
       the committed parameter set of ss.
     - The model and lane benches at every corner; ``tests/test_link.py`` (a pulse with known cursors, both
       polarities, its best phase) and ``tests/test_model_stage.py`` (a quarter post-cursor beside the PRBS7 eye).
   * - Z2
     - rx_s2d's two outputs are far from balanced: at ss the slicers' common mode moves by about 110 mV either way
       with the data.
     - Moderate
     - Not built: no balanced single-to-differential stage yet. The lane prints the slicer inputs' common-mode
       swing, peak to peak over the compared bits (``slicer_common_mode_swing_mv``).
     - The lane bench at every corner; ``tests/test_lane.py`` gives it a known ripple and a steady common mode.
   * - Z3
     - The first stage spends three quarters of the energy: rx_tia's core at gm/ID of 6.0 per volt in the NMOS and
       3.3 in the PMOS at tt.
     - Moderate
     - Not built: the core is not resized. The device tables that a resizing starts from are built (``make
       tables``), and the front end's record gives the rows that show what half the current would need.
     - ``energy`` at tt and the first stage's rows once the core is resized; the tables' own tests
       (``tests/test_tables.py``) for the sweeps' reading.
   * - Z4
     - A stale line in the front end's record said that no mismatch run covers the CTLE.
     - Minor
     - The record's list of limits says what the offset bench covers: rx_frontend, rx_s2d and both slicers under
       mismatch at code 3 with no pad current, 30 samples, with the logic's coarse and fine searches; and that no
       other bench runs the front end under mismatch (``doc/blocks/frontend.md``).
     - Reading; no test.
   * - Z6
     - The receive logic neither closed timing nor routed within CI's time: 30,830 cells, setup missed by 2.47 ns
       at the slow corner on 17-cell paths, detailed routing at 19,773 violations after two passes.
     - Serious
     - The error count takes a registered mismatch word and a registered bit count, the rotated word is registered
       before its compares, and the offset search is one engine stepped over the wires, which decides from
       registered counts: 26,710 cells in ``make cells``. Port budgets follow the tree (``flow/post_cts.tcl``),
       global routing offers less of met1 and met2, and diodes go in before detailed routing. Design-time runs
       closed the receive top with +0.31 ns of setup and +0.08 ns of hold and no route violation, but in about 107
       CPU minutes, not 20 (``doc/blocks/logic.md``).
     - The four flow rows in CI (``flow`` bench) and the flow's CPU time in the logic record; the CI times in
       the README; the flow's CPU aim stands in ``signoff/pending`` as ``wire_slice_flow``.
   * - Z7
     - The first stage's rows leave about 200 fF for wiring at tia_out: 300 fF more there took the match deck to
       527 MHz and 9.31 dB at tt, outside both rows.
     - Moderate
     - rx_tia's array is folded around one 15 um output spine with the feedback resistor beside it and the CTLE's
       input buffer across a 4 um gap. The extraction gives 155 fF at tia_out and about 0.3 pF more at the gate,
       its Miller share included; with the 30 um input MIMs that gave 444 MHz and 9.24 dB at tt, so the MIMs are
       28 um, which gives 491 MHz and 8.42 dB on the extraction (``doc/blocks/frontend.md``).
     - ``tia_bandwidth`` and ``tia_loss`` on the extraction at tt in every CI run, and the record's table of node
       capacitance.
   * - Z8
     - Eight slips in the measurement and model code pass the tests.
     - Moderate
     - One test for each, a known answer that only the right code gives.
     - ``tests/test_lane.py`` (the sampling interval against the UI and from the receive reset),
       ``tests/test_measure.py`` (the eye width to a sample), ``tests/test_transfer.py`` (Transfer's finite check,
       through_s2d on a swing that ends high, the slope check alone), ``tests/test_training.py`` (one coarse code
       for every wire) and ``tests/test_blocks.py`` (each trim window's own limit). Each of the eight slips,
       applied to a scratch copy of the code, failed its test; no patch of them is kept.

Review of the plan for the routed logic
---------------------------------------

One reviewer read the changed plan (the receive logic pipelined and shrunk so that both tops route clean in CI)
against the specification and the built RTL.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The cell budget was below the logic that stays per wire: the wires' lanes and FIFOs, the registers and the
       top's own logic come to about 17,550 cells before any training logic, so the receive top cannot go under
       about 21,000.
     - Serious
     - The budget is about 21,000 cells, set from a synthesis of what stays. The receive top maps to 26,710 cells
       in ``make cells`` (31,493 before), the training block to 8,647 (13,887); the record gives each part before
       and after (``doc/blocks/logic.md``). It stays above the aim: the training block keeps about 83 flip-flops a
       wire with their next-state logic.
     - ``make cells`` and the flow's own count in the logic record; the flow's CPU time in CI.
   * - L2
     - A deskew engine shared over the wires costs sixteen sweeps (278 us), which breaks the time-outs, for about
       6 % of the cells.
     - Serious
     - Deskew stays parallel. Only the offset search shares one engine, stepped over the wires: 45.8 us of
       calibration, 2,300 APB clocks at 50 MHz, which the README gives with TIMEOUT.
     - The logic bench's cases with their time-outs: ``flag_transmitter_idle_in_calibration`` calibrates under a
       TIMEOUT of 4,096 APB clocks (81.9 us) and ends in its flags, not a time-out; ``training_converges`` runs at
       the reset TIMEOUT around the model at tt, ss and ff.
   * - L3
     - Pipelining the error count removes the line that the logic fault patches.
     - Minor
     - The patch drops the runs from the registered mismatch word instead.
     - The fault in CI; on a copy of 32da69a with the patch the stuck-wire case fails.


Review of the hardened wire slice
---------------------------------

One reviewer read the plan to harden the receive logic as one wire slice placed sixteen times against the
specification, the built RTL and flow, and the stock flow's support for hardened blocks. The RTL is split into the
slice (``armorlane_rx_wire``) and the shared training (``armorlane_rx_train``); the slice's run through the flow and
the receive top around it are not landed yet, so H1 to H5 stand in ``signoff/pending`` (``wire_slice_flow``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - With two corners the stock flow's abstract writes only slow and fast views, while its rule for hardened
       blocks waits for a typical one, so sixteen slices without a view would leave every path across their edges
       unconstrained, with a warning only.
     - Serious
     - The flow script runs the slice to its abstract and then the receive top with the slice's LEF and both views
       in the slow and fast library lists; the flow bench fails on an unlinked instance or an unconstrained
       endpoint in either top.
     - Partly built: the flow runs the slice to its abstract and the bench fails on a missing, empty or wrong slice
       view, an unlinked instance or an unconstrained endpoint in either top (tests/test_flow.py); the receive top
       does not yet place the slices (``wire_slice_flow``).
   * - H2
     - The slice's own path from ``ck250`` to ``ck125`` is timed once, with both clocks aligned at its pins, and no
       later run sees it; a skew between the two trees in the top beyond its hold slack mixes words with every
       slack positive.
     - Serious
     - A two-sided skew budget between the slice's ``ck250`` and ``ck125`` pins in its constraints, and the flow
       bench holds every slice of the top within it at both corners.
     - Partly built: the slice's constraints carry the 0.6 ns budget both ways, the word path crosses through a
       held pair with about a byte period either side, and the bench's skew reading and its failure beyond the
       budget are tested on small reports; no top places the slices yet, so no skew is measured
       (``wire_slice_flow``).
   * - H3
     - A slice routed up to met5 would block the top's met5 straps, and no check runs the power grid.
     - Serious
     - The slice routes on met1 to met4 with its grid's pins on met4; the top runs ``check_power_grid`` on both nets
       and the bench fails on an unconnected instance.
     - Built for the flat tops: ``flow/top_checks.tcl`` runs ``check_power_grid`` on VDD and VSS in both tops and
       the bench fails on an unconnected net (tests/test_flow.py); the slice routes on met1 to met4 with met4 grid
       pins; its placement under met5 waits for the hardened top (``wire_slice_flow``).
   * - H4
     - OpenROAD's abstract carries no antenna values, so the broadcasts along the row of slices pass the antenna
       check while the layout breaks the rule.
     - Serious
     - A run-time copy of the slice's LEF with ``ANTENNAGATEAREA 0.06 ;`` on each input pin, on which the top's
       repair acts.
     - Partly built: ``flow/slice_lef.py`` writes the copy, with the slice's own input diodes' area
       (tests/test_slice_lef.py); no top reads it yet (``wire_slice_flow``).
   * - H5
     - The flow's budget came from quiet trials, and the bench would not count the slice's run.
     - Serious
     - The budget is set from a clean-clone CI run pinned to two cores, and the bench reads the slice as a third run
       for every figure.
     - Built: the bench prints each of the three runs' figures and CPU minutes and the worst of the four rows
       (tests/test_flow.py); the README gives the newest clean-clone runs.
   * - H6
     - The slicer inputs' common mode moves with the data, about 2 mV of threshold at ss against a 96 mV margin.
     - Minor
     - Beyond the specification: a balanced ``rx_s2d``.
     - Pending with the datasheet (``datasheet``), which gives the swing at every corner.
   * - H7
     - The design notes' open findings said that calibration ties ``rx_s2d``'s input to its replica and that the
       model picks CTLE code 7.
     - Minor
     - The notes now say that calibration reads the low-passed CTLE output, and give the codes that the CI run of
       0b6b92a chose.
     - Reading: ``doc/design_notes.md``, "Open findings".
