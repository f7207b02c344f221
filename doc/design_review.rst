Design review
=============

The plan of the lane was reviewed before any circuit was designed. The reviewers had the requirements and the
plan only, worked concrete cases through it by hand, and reported the faults that they could show. The plan
was then fixed. A second reading of the plan added the cases C1 to C3, and a reading of the first landed lane
added D1 to D5 and E1 to E5, and the drawn cell, the flow and the deck tests added L1 to L4. A review of the
trained lane, the drawn cell and the flow added F1 to F5, G1 to G5, H1 and H2, a review of the clock and
data recovery plan added K1 to K8, and a power-up run of the front end added M1. The table keeps each
finding, its severity, the fix, and the test or run that now covers it. "The CI run" is the clean-clone
``.ci/run`` named in the README's results, and its transistor figures are on the extracted ``slice`` wherever
a bench holds it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - The degenerated CTLE loses DC gain with boost, so the median "1" level falls as the inner eye opens.
       Keeping the code with the largest median level keeps the least equalised code.
     - blocking
     - The level compared is the top of the inner eye. After the tap settles on the median, the threshold
       runs up 1 and down 15 (fractional steps) to the level that one "1" in sixteen falls below.
     - The ``model`` bench prints the median level, the inner level and the model eye of every boost code at
       every corner (CI run, model). The logic case ``median_against_inner`` gives boost code 0 the largest
       median level and checks that the code with the largest inner level is kept. ``eye_height_ss`` and
       ``eye_width_ss`` are met on the trained codes.
   * - R2
     - A single divider on one slicer clock cannot sample both halves' streams mid-window, and the even and
       odd bits lose their pairing.
     - blocking
     - The odd SR latch outputs are retimed by a ``dff`` on ``ck_e``, outside the tap loop, and one divider on
       ``ck_o`` samples all four streams.
     - Rows ``demux_margin`` and ``demux_order`` at ss and ff (433 ps at ss and 514 ps at ff, no word out of order, CI run). The
       order check now leaves out the first word, which one divider start phase fills with the state before
       the pattern. The lane's own compare and the logic's checker check the pairing at every corner.
   * - R3
     - A 6-bit trim DAC cannot hold a step of at most 4 mV and a range of 300 mV over corners, and a clipped
       threshold winds up without a flag.
     - serious
     - Seven magnitude bits and sign, step 2 to 4 mV and range at least 300 mV at the summer input at every
       corner. A threshold at the end of the range sets ``lvl_sat`` and is never kept as the largest.
     - Rows ``trim_step`` and ``trim_range`` on the drawn cell's trim DAC against the schematic one (CI run;
       2.84, 3.75 and 2.38 mV at tt, ss and ff after L1). The ``offset`` bench no
       longer searches the range, so the margin over the data level is the trim bench's range less a sample's
       raw offset. The logic case ``level_saturates`` checks ``lvl_sat`` and that the saturated code is not
       kept.
   * - R4
     - The tap-1 loop at ss has 20 to 45 ps of slack on the first budget.
     - serious
     - Summer pole at least 3.2 GHz at ss, the SR latch budgeted as two gates, the slicer at a 20 mV input:
       525 ps against 610 ps.
     - Row ``tap_loop_ss`` on two extracted ``slice`` cells (502 ps), with
       ``tap_loop_step_ss`` (342 mV) so that a loop whose decision never flips cannot pass,
       ``tap_loop_ss_cold`` (495 ps at −40 °C) and ``tap_loop_slack_ss`` (125 ps to the next ``ck_e`` edge),
       CI run.
   * - R5
     - Offset trimmed at one boost code and the lane run at another leaves about 3 mV after trim.
     - serious
     - Trim at each of the four boost codes and keep four sets.
     - The model scales the CTLE's offset with its DC gain at each code. The logic case ``normal_training``
       adds slicer and CTLE offsets and checks each code's four trims against a bisection on the model and that
       the kept code's own set is on the pins. ``offset_trimmed`` is 3.25 mV worst over 60 samples on the
       extracted cell (CI run), after L1.
   * - R6
     - The input short cannot null a live or held input, so the trim follows the data and ends without a flag.
     - serious
     - Training starts in electrical idle, after the coupling wait. The short's resistance and the far end's
       state go into the model.
     - The model takes the short's resistance from its fit (160, 151 and 182 Ω at tt, ss and ff, CI run) and
       the far end's state as an input. The logic cases ``far_end_live`` and ``far_end_held`` end in a correct
       trim or in ``trim_timeout``, never a silent wrong code.
   * - R7
     - The coupling capacitors charge to the first bit in the operating point, so every run starts 400 mV
       off and disagrees with the model.
     - serious
     - The bench driver holds its mean level for the operating point and a pre-roll.
     - The ``lane`` bench prints the mean differential pad voltage over its first and last PRBS periods: −4.0 and +3.1 mV at tt, −4.4 and +3.3 mV at ss and −3.5 and +2.8 mV at ff
       (CI run), where charged capacitors would leave 400 mV.
   * - R8
     - The power table summed to 18.75 pJ/bit, over the stretch row.
     - minor
     - Block budget of 27 mW (16.9 pJ/bit).
     - ``energy_tt`` gives 8.58 pJ/bit at tt (CI run).
   * - C1
     - The time order of the eight bits of ``data[7:0]`` was never defined. The odd bit of each pair is the
       older one, and a logic that reads even first scrambles the word and trains the tap on the wrong bit.
     - serious
     - The order is defined: ``data[4]``, ``data[0]``, ``data[5]``, ``data[1]``, ``data[6]``, ``data[2]``,
       ``data[7]``, ``data[3]``, oldest first, with ``q0`` the oldest output of each ``demux4``.
     - The ``lane`` and ``dfe`` benches replay the transistor demultiplexer outputs through ``rx_digital``,
       whose checker runs on ``word[15:0]``, and fail if it disagrees with the bench's own compare: 0 errors
       in 272 bits at tt, ss and ff (CI run).
   * - C2
     - Nothing coordinates the change from electrical idle to data with the far end, so step 2 of training can
       run on slicer noise and keep an arbitrary code with no flag.
     - serious
     - After the trim the sequencer waits in ``wait_data`` with ``trim_done`` set, and leaves it when
       ``data_present`` is written or on ``data_timeout``.
     - The logic cases ``late_data`` and ``data_timeout`` (CI run).
   * - C3
     - The drawn ``slice`` is a parent and so in no signoff configuration, which leaves it without DRC, LVS or
       extraction, and the extracted rows could pass on the schematic.
     - serious
     - ``slice`` has its own configuration of kind analog (``signoff/slice.toml``: DRC, LVS, extraction and
       the ``offset`` bench on the extraction), and in ``signoff/grorx.toml`` it carries its layout key, so
       every bench that holds it simulates the extraction. The lane bench fails unless signoff's netlist
       defines ``slice`` flat, with extracted wiring capacitance and no leaf instances, and both halves of
       ``circuits/lane.spice`` are ``slice`` instances.
     - The lane bench at tt, ss and ff in the CI run, on the extraction. Unit tests in
       ``tests/test_lanelib.py`` refuse a schematic ``slice``, one with no wiring capacitance, a missing one and a
       lane with one half on another subcircuit.
   * - D1
     - The receiver pad sat between ``rxp`` and ``rxn`` in the lane deck, while the channel and the
       return-loss bench put 200 fF from each pad to ground.
     - minor
     - One pad model, each pad to ground, in every deck.
     - The lane deck and the phase deck (``benches/lanelib.py``) and the ``input`` bench; the lane bench's tests
       check the pad instances of the generated deck.
   * - D2
     - No lane run in CI carried tap current, and the summer limits, so the eye rows read its swing more than
       the equaliser.
     - serious
     - A DFE lane bench at ss with the lowest boost code and the tap that the logic trains there, and the
       summer's limiting in the model.
     - Rows ``dfe_errors_ss``, ``dfe_bits_ss``, ``dfe_model_agreement_ss`` and ``dfe_tap_error_ss`` (taps 11 and 13,
       0 errors in 272 bits, 6.4 % model error, CI run).
   * - D3
     - Raw slicer offset sigma near 13.5 mV at the summer input, and the ff trim range only 4 % over what the
       error slicer needs.
     - serious
     - Wider latch, input and trim pairs in the slicer, a 20/0.25 summer pair, and a trim DAC reaching 357 mV
       at ff.
     - The ``offset`` bench, 20 samples at each of tt, ss and ff, prints raw and trimmed offset of each
       sample on the extracted cell, in both configurations (CI run). The range margin was 28 mV at ff on the
       schematic, before the range search left the offset bench.
   * - D4
     - The trim bench clocked the slicer from an ideal pulse and fed it ideal 20 µA sources.
     - minor
     - The clock through a 100 Ω source and ``clkbuf``, the currents from ``bias``.
     - ``benches/trim.sp`` (rows ``trim_step`` and ``trim_range``, CI run).
   * - D5
     - The pulse run that set the clock phase took 8 to 13 minutes a corner, and the lane timed out under load.
     - serious
     - The phase from a small deck without the divider and demultiplexers, 312 bits sent, the kit's ngspice
       settings in every deck folder, ``method=trap``, CPU seconds printed.
     - The README's budget table from the CI run: the lane on the extracted cell took 21.3, 19.6 and 32.6
       minutes of wall time at tt, ss and ff against a 75-minute time-out.
   * - E1
     - CI would not fit once the chain, the extraction and the flow land.
     - serious
     - Offset samples sharing every transient, the DFE lane as its own bench, the idle run as a make target,
       CI under 60 minutes.
     - The CI run took 80 minutes with the extracted cell and the flow, over the 60 allowed (``ci_time`` on the
       pending list). An offset sample on the extraction took 94 s of wall time on average at ff, over the plan's
       90 s (``offset_cost``). The idle run is a recorded make target (``make idle``).
   * - E2
     - The tap loop bench is built from leaves, so the drawn cell would never enter it, and its window
       ignores duty cycle and skew.
     - serious
     - The loop bench on two ``slice`` instances, with the ``ck_o`` to ``ck_e`` interval measured in the same run.
     - ``benches/tap_loop.sp`` builds both halves as in the lane on two ``slice`` cells, with the divider on
       ``ck_o``. Rows ``tap_loop_slack_ss`` (the loop against the measured 627 ps window), ``clk_duty_e``,
       ``clk_duty_o`` (49.3 to 50.2 %) and ``clk_skew`` (−2.1 to −1.4 ps) at tt, ss and ff, CI run.
   * - E3
     - A live or held far end during the trim leaves a silent wrong trim.
     - serious
     - A coupling wait register resetting to 12,000 word clocks (60 µs); after a walk stops at c, votes at
       c − 3 and c + 3 of at least 15 of 16 each way, else up to three retries and ``trim_timeout``.
     - The logic cases ``far_end_live`` (ends in ``trim_timeout``) and ``far_end_held`` (a correct trim after the
       reset value of the wait), CI run.
   * - E4
     - The DFE lane row could not fail, because the lane is error-free at boost 0 with taps 0 to 12.
     - serious
     - The DFE bench also prints its model error and the trained tap against round(h1 / step).
     - ``dfe_model_agreement_ss`` and ``dfe_tap_error_ss``: h1 of 53.4 mV and a step of 5.72 mV give
       an ideal tap of 9, and the trained taps miss it by up to 3 steps (CI run). A planted LMS sign
       slip ends the taps at −31 in the logic bench.
   * - E5
     - One leaf file cannot be both drawn and schematic, because LVS refuses the wire loads.
     - minor
     - Wire loads of nets that cross the cell's edge move into ``lane.spice`` and the benches.
     - The leaves inside ``slice`` carry no wire-load capacitor, and the cell's LVS matches (CI run). The
       summer outputs, the data slicer outputs, and the error slicers' trim and output nets carry their
       estimates in ``circuits/lane.spice``, ``benches/tap_loop.sp``, ``offset.sp``, ``trim.sp`` and the model
       fit's decks. The ``ctle`` and ``input`` benches carry those of the CTLE and summer outputs, and the
       generated ``demux.sp`` those of the slicer outputs. The error trim DACs' ``sig`` and ``dump`` nodes
       carry static currents only and have no estimate.
   * - L1
     - The drawn slicer keeps 13 to 17 mV of its last decision at ss, so a trim walk can stop 12 to 14 mV off
       and the step near code 0 reads 1.6 to 4.5 mV.
     - blocking
     - Precharge devices twice as wide (2.8 µm on the latch nodes, 2 µm on the pair drains) for the 7.4 fF of
       wiring that each of those nodes carries in the drawn cell.
     - ``offset_trimmed`` and ``offset_trimmed_drawn`` over the 60 locked samples and ``trim_step`` at tt,
       ss and ff on the extraction (CI run); the tap-1 loop rows at ss hold with the added clock load.
   * - L2
     - ``rx_digital`` misses setup by 5.9 ns at the slow corner, because the adaptation, the error-slicer
       codes, the select and the trim walk chain wide adds and compares in one 5 ns cycle.
     - blocking
     - Those paths registered, adding one to three clocks where the settle count already waits out every
       change. Adds and compares of 10 to 22 bits in one cycle remain.
     - The ``flow`` bench (``flow_setup_slack`` pending with its figure, CI run); the logic bench's 11 cases
       with the added latency.
   * - L3
     - Four deck measurements print a figure for a broken input (the sweep's end as the CTLE corner, a 10¹² ps
       demultiplexer margin, −4 order errors), so a dead stage could pass.
     - serious
     - Each prints nothing when its input never crosses or its clock is missing.
     - ``tests/test_decks.py`` and ``tests/test_search_decks.py`` run every deck's own measurement against
       stand-in circuits with known answers, broken inputs and both orders of every worst pick.
   * - L4
     - The wake row rests on the model alone, and the model's wake waits for every bias current within 1 %.
     - minor
     - A recorded transistor run of idle (``make idle``).
     - ``tests/cases/idle_tt.json``: 10 word clocks to the first error-free word after 1 µs of idle at tt on
       the extracted cell, against 28 from the model, with 0 errors in 160 bits before and 512 after; rerun
       on the present cell after L1's change.
   * - F1
     - Training moved on, and codes changed, in idle: ``adapt`` was entered on ``data_present`` alone, a
       window closing in idle could end a phase, and a vote registered as idle rose still stepped a walk.
     - serious
     - No vote, window, phase or state moves while ``idle`` is set, and each step repeats its settle count
       after idle.
     - Logic cases ``idle_in_wait_data``, ``idle_at_window_end`` and ``idle_on_vote``, each with every code
       and the state unchanged until idle ends and training completing after it (CI run, model at tt).
   * - F2
     - The 32-bit counters tore when read in halves while the low half wrapped.
     - serious
     - Reading a low half copies the high half into a shadow that the high address returns.
     - Logic case ``counts_across_carry``.
   * - F3
     - Setup was missed at ss by 19- to 22-bit adds and compares at the full word rate (−1.49 ns).
     - blocking
     - The trainer runs on one word clock in eight behind a clock gate, with adds of at most four bits and
       registered carries, and multicycle paths of 8 for setup and 7 for hold.
     - ``flow_setup_slack`` and ``flow_hold_slack`` at slow and fast with the 5 % derate: setup +0.197 and
       +1.057 ns, hold +0.504 and +0.119 ns (CI run).
   * - F4
     - The register read path took about 5.1 ns.
     - serious
     - The address is registered and ``reg_rdata`` follows two clocks later.
     - ``flow_setup_slack``; every register read of the logic cases at the new latency.
   * - F5
     - The logic drew about 13 mW at tt in every state, more than idle saves.
     - serious
     - The trainer's clock gate is off outside training.
     - The flow's power at tt, 6.73 mW in ``run`` and 10.45 mW in training with ``rx_cdr`` included, in the
       README beside the lane's 13.8 mW.
   * - G1
     - The trim and offset decks' clock made one decision, not two, at ss and −40 °C.
     - serious
     - A clock with its rest state held as in the lane deck, no tilt, and a read refused unless ``ck_e`` rose
       twice before it.
     - ``trim`` and ``offset`` at every corner (CI run); ``make crossed`` on the extraction
       (``tests/cases/crossed_corners.csv``); the deck tests of ``tests/test_search_decks.py``.
   * - G2
     - The trim step fell to 1.80 mV at ss, 1.71 V and −40 °C.
     - serious
     - 0.5 pF on each trim line and the step rechecked at every corner.
     - ``trim_step`` at tt, ss and ff (CI run) and 2.08 mV at ss and −40 °C on the extraction
       (``make crossed``).
   * - G3
     - The trim lines carried about 95 mV of slicer kickback into the decision.
     - serious
     - A 0.5 pF MIM capacitor on each trim line.
     - ``make crossed`` runs ``trim`` and ``offset`` at 47 % and 53 % duty: step shift 0 mV, zero shift
       0.06 mV and trimmed offset shift 0 mV at tt, against 0.5 mV.
   * - G4
     - The crossed corners simulated schematics while the rows judge the extracted cell.
     - serious
     - ``benches/crossed.py`` builds its decks from signoff's netlists, the extraction included.
     - ``make crossed``, recorded in ``tests/cases/crossed_corners.csv``: every judged row of the short benches
       passes. The ``pi`` deck added there misses ``pi_dnl`` and ``pi_inl`` at the two low res and cap
       crossings and has no figure at ff with high res and cap (``crossed_pi`` on the pending list).
   * - G5
     - ``qdv > vs / 2`` was read by ngspice as a redirection, comparing against 1.0 V.
     - serious
     - ``gt`` with parentheses, and a search that stops with a failure on a mid-rail read.
     - The deck tests with a mid-rail read (``tests/test_search_decks.py``).
   * - H1
     - CI had no room left for the clock recovery (102 minutes of 120 in a clean-clone run).
     - serious
     - The logic and flow rows first, a smaller trainer, and every bench under half its time-out.
     - The README's budget table from the clean-clone CI run of 493f992: every bench within half of its
       time-out, the spec runs over at 43 minutes and the whole run at 66 minutes, over the 60 allowed
       (``ci_time`` on the pending list).
   * - H2
     - The slicer decides after its clock edge, and the model did not know it.
     - serious
     - The model fit measures each slicer's effective sampling delay at every corner and samples at the
       clock edge plus that delay.
     - The model fit's sampling-delay deck (``sampling_delay_s`` in every fitted parameter set of the CI run).
       ``cdr_phase_agreement`` and the transistor phase scan with the loop closed are not run yet, because the
       committed lane does not go through the interpolators (pending).
   * - K1
     - The closed-loop transistor lane does not fit in CI.
     - blocking
     - Every corner's lane starts at the model's lock code with the loop closed, and the pull-in is a ``cdr``
       bench at ss alone.
     - Not covered in CI: the lane through the interpolators runs outside CI only (``edge_path``,
       ``cdr_lane_lock`` on the pending list). There its ``cdr`` bench locked in 18 word clocks from 8 steps
       late at ss and in 33 from 8 steps early at ff with 0 errors (``tests/cases/cdr_lock_ss_lane.csv``,
       ``tests/cases/cdr_lock_ff_lane.csv``, extracted ``slice``).
   * - K2
     - A lock detector on the code's spread never declares lock with a frequency offset.
     - serious
     - Lock is judged on the balance of proportional moves over 64 word clocks, codes compared modulo 64.
     - Logic cases ``lock_plus_300_ppm``, ``lock_minus_300_ppm`` and ``lock_across_wrap``; ``cdr_ppm_errors``
       at every corner (CI run, model).
   * - K3
     - A binary code passes through distant codes when its pins are skewed.
     - serious
     - Codes in Gray code, decoded inside ``pi``.
     - ``pi_glitch`` at tt, ss and ff with up to 300 ps of skew between pins (CI run, schematic); the
       ``pi_quadrant`` fault.
   * - K4
     - Clock-path tails on the one ``bias`` would keep its reference running through idle, so the bias
       fault could no longer fail.
     - serious
     - The clock path has its own ``bias`` with ``en`` tied high.
     - The ``pi`` bench's clock path and the fit's clock-path deck have their own ``bias``; the committed lane
       has no clock path yet. In the CI run the ``bias_wake`` fault gave a wake of 86 word clocks at tt and ss,
       but at ff it also left the clock path's reference dead and ``wake`` without a figure, so the fault is
       not counted as caught (``grorx:faults:bias_wake`` pending).
   * - K5
     - The interpolator cannot drive the terminated clock buffer.
     - serious
     - An unterminated ``pibuf``, and ``pi`` sized for at least 400 mVppd at ss into it.
     - ``pi_swing_ss``, ``pi_duty_e``, ``pi_duty_o`` and ``pi_skew`` in the ``pi`` bench (CI run, schematic).
       ``clk_duty_e``, ``clk_duty_o`` and ``clk_skew`` still come from ``clkbuf`` in the tap-loop deck.
   * - K6
     - The lock point ignores the summer's delay.
     - serious
     - The edge interpolator runs 16 + k codes after the data one, and the level search at the kept boost
       code picks k from −8 to +8.
     - Logic case ``summer_delay_k``; ``jtol_errors`` at every corner (CI run, model).
   * - K7
     - The power table did not sum to its budget.
     - minor
     - The blocks' sum is the budget.
     - ``energy_tt`` (committed lane, without the clock path); ``pi_power_tt`` pending with 7.77 mW.
   * - K8
     - Fixed starting codes can miss the half-UI start.
     - minor
     - Starts at ±4, ±8, ±12 and ±16 steps from the lock code.
     - ``cdr_lock`` at every corner (CI run, model).
   * - M1
     - A ``start`` written once the word clock runs trims the slicers with the CTLE starved by uncharged
       board coupling.
     - serious
     - The datasheet gives a wait of 25 ms after power-up before ``start``.
     - None; every bench starts with the coupling charged.

Checked and found sound in the first review: return loss with a 20 % termination spread, CTLE and summer
headroom at ss, boost at ss under a constant-gm bias, the tap range, the 2.5 ns word interface, bias wake, the
divider's start phase, and the CPU budget. The CPU budget did not hold (E1).
