Design review
=============

The plan of the lane was reviewed before any circuit was designed. The reviewers had the requirements and the
plan only, worked concrete cases through it by hand, and reported the faults that they could show. The plan
was then fixed. A second reading of the plan later added the cases C1 to C3. The table keeps each finding,
its severity, the fix, and the test or run that now covers it. Figures are from the schematic unless marked.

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
     - Not covered yet. It belongs to the logic and the model, which are not built (``logic`` and ``model``
       on the pending list).
   * - R2
     - A single divider on one slicer clock cannot sample both halves' streams mid-window, and the even and
       odd bits lose their pairing.
     - blocking
     - The odd SR latch outputs are retimed by a ``dff`` on ``ck_e``, outside the tap loop, and one divider on
       ``ck_o`` samples all four streams.
     - The ``demux`` bench drives four slicers at 300 mV and at 2 to 20 mV through the SR latches, the odd
       retiming, the divider and four ``demux4``. Its least first-stage margin is 435 ps at ss and 515 ps
       at ff with no word out of order (signoff run by ``.ci/run``, schematic). Rows ``demux_margin`` and ``demux_order`` hold it at
       ss and ff in every signoff run.
   * - R3
     - A 6-bit trim DAC cannot hold a step of at most 4 mV and a range of 300 mV over corners, and a clipped
       threshold winds up without a flag.
     - serious
     - Seven magnitude bits and sign, step 2 to 4 mV and range at least 300 mV at the summer input at every
       corner. The ``lvl_sat`` flag belongs to the logic.
     - The ``trim`` bench finds the slicer threshold at the summer input against trim code. It gives a step of
       2.86, 3.35 and 2.20 mV and a range of 413, 475 and 316 mV at tt, ss and ff (signoff run by ``.ci/run``,
       schematic). Rows ``trim_step`` and ``trim_range`` hold it at every corner.
   * - R4
     - The tap-1 loop at ss has 20 to 45 ps of slack on the first budget.
     - serious
     - Summer pole at least 3.2 GHz at ss, the SR latch budgeted as two gates, the slicer at a 20 mV input:
       525 ps against 610 ps.
     - The ``tap_loop`` bench at ss takes the ``ck_o`` edge through the odd slicer at 20 mV, the SR latch and the
       tap DAC to 90 % of the step at the even summer output: 392 ps (signoff run by ``.ci/run``,
       schematic), held by row ``tap_loop_ss`` at 560 ps.
   * - R5
     - Offset trimmed at one boost code and the lane run at another leaves about 3 mV after trim.
     - serious
     - Trim at each of the four boost codes and keep four sets.
     - Not covered yet (``logic``, ``model`` and ``offset`` on the pending list).
   * - R6
     - The input short cannot null a live or held input, so the trim follows the data and ends without a flag.
     - serious
     - Training starts in electrical idle, after the coupling time. The short's resistance and the driver
       state go into the model.
     - Not covered yet (``logic`` and ``model`` on the pending list). The short measures about 150 Ω on (156,
       150 and 174 Ω at tt, ss and ff in scratch runs of the ``ctle``).
   * - R7
     - The coupling capacitors charge to the first bit in the operating point, so every run starts 400 mV
       off and disagrees with the model.
     - serious
     - The bench driver holds its mean level for the operating point and a pre-roll.
     - The ``lane`` bench prints the mean differential pad voltage over its first and last PRBS periods: −4.0 and
       +3.1 mV at tt, −4.4 and +3.3 mV at ss and −3.5 and +2.8 mV at ff (signoff run by ``.ci/run``), where
       charged capacitors would leave 400 mV. The last period sits near the 1/127 of the level that a PRBS7
       period averages.
   * - R8
     - The power table summed to 18.75 pJ/bit, over the stretch row.
     - minor
     - Block budget of 27 mW (16.9 pJ/bit).
     - ``lane.energy_pj_per_bit`` gives 8.41 pJ/bit at tt (signoff run by ``.ci/run``, schematic).
   * - C1
     - The time order of the eight bits of ``data[7:0]`` was never defined. The odd bit of each pair is the
       older one, and a logic that reads even first scrambles the word and trains the tap on the wrong bit.
     - serious
     - The order is defined: ``data[4]``, ``data[0]``, ``data[5]``, ``data[1]``, ``data[6]``, ``data[2]``,
       ``data[7]``, ``data[3]``, oldest first, with ``q0`` the oldest output of each ``demux4``.
     - The lane bench reassembles the bits in that order and compares them with PRBS7 (``model/measure.py``,
       ``tests/test_measure.py``). Replaying the transistor demultiplexer outputs through ``rx_digital`` waits
       for the logic (``demux_replay`` on the pending list).
   * - C2
     - Nothing coordinates the change from electrical idle to data with the far end, so step 2 of training can
       run on slicer noise and keep an arbitrary code with no flag.
     - serious
     - After the trim the sequencer waits in a state with a trim-done status bit, and leaves it on a
       data-present control bit or on a time-out with a flag. A late-data case joins the logic bench.
     - Not built yet (``training_handshake`` on the pending list).
   * - C3
     - The drawn ``slice`` is a parent and so in no signoff configuration, which leaves it without DRC, LVS or
       extraction, and the extracted rows could pass on the schematic.
     - serious
     - ``slice`` gets its own configuration of kind analog once drawn, and the lane command extracts the
       current layout and fails if either half still uses the schematic.
     - Not built yet (``slice_layout`` on the pending list).

Checked and found sound in the first review: return loss with a 20 % termination spread, CTLE and summer
headroom at ss, boost at ss under a constant-gm bias, the tap range, the 2.5 ns word interface, bias wake, the
divider's start phase, and the CPU budget.
