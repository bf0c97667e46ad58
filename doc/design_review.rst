=============
Design review
=============

1. Findings
===========

The plan was reviewed against the specification before any circuit was
designed, by reviewers who had no part in it, by reading and hand
calculation only. A second reading of the plan added cases R1 to R4. The
table below keeps each failing case, its severity, the fix that was taken
and the test or run that shows it. A run that is not built yet is named as
such, and its row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - h1 adapted at the reset delay code before the pattern was aligned
       learned 174 mV against a true 90 mV, and the later sweep kept only
       0.22 to 0.375 UI.
     - high
     - Coarse sweep with the DFE off, checker lock, adaptation, fine sweep
       with the DFE on, repeated until the code moves by one step or less.
     - Logic cases ``start_0_ss`` to ``start_96_ss`` of the logic bench,
       each ending with h1 within one code of the model's value and the
       delay code within 0.05 UI of the model's centre. The transistor lane
       still takes its codes from the lane script's own search.
   * - DR2
     - The uncalibrated ODT moves the data centre 38 mV below and 44 mV
       above vref at the extreme corners, which offset calibration cannot
       see.
     - high
     - The centre term learned from the four conditional levels is added to
       every slicer code. The coarse sweep runs at several centre terms
       with the DFE off and keeps the widest window (design note 43).
     - The lane bench runs the odt deck at its corner and prints the centre
       error (``odt_centre_error_mv``) beside the centre term it applies
       (``centre_mv``) at all three corners. ``make odt`` runs the deck alone.
       Logic case ``closed_plain_ff`` trains a byte whose plain eye at vref
       is closed.
   * - DR3
     - The model placed the strobe by the delay line alone, while the real
       aperture follows dqs_rx, the line, clk_gen and the StrongARM.
     - high
     - The strobe-path delay is measured from the DQS pad crossing to the
       slicer clocks for every code and both edges, and the aperture offset
       is found with a small din step.
     - The lane bench builds that table at each corner and prints the
       transistor eye at its code and at 0.2 UI either side, with the offset
       of the eye centre in codes (``eye_centre_codes``).
   * - DR4
     - No link budget stood behind the 0.35 UI margin row.
     - high
     - The link budget of the plan (plain eye 100 to 120 mV at slow,
       threshold error 8 mV or less, duty-cycle error 5 ps or less).
     - The channel bench prints the plain and DFE eye estimates. The model
       bench at slow is not built yet.
   * - DR5
     - A logic clock divided from DQS stops the sequencer and its time-outs
       when DQS is parked.
     - high
     - Logic on the controller clock, CK selected into dqs_rx for
       calibration, strobe-activity flag.
     - Logic cases ``parked_in_calibration`` and ``parked_in_sweep``, whose
       time-outs and flags set, and the Icarus reset test with no strobe,
       which counts unknown outputs (``logic.unknown_outputs``).
   * - DR6
     - The delay range at fast could fall short of 625 ps.
     - high
     - About 10 ps a step at typical or more, loads that do not fall at fast,
       thermometer upper bits.
     - The dqs_delay bench at the three corners, all 128 codes, and the
       logic case ``no_window``. Cases with a pass map that wraps across
       codes 0 and 127 and with two windows of unequal width are not built
       yet.
   * - DR7
     - A noiseless simulation never gives an observation bit that is high
       half the time, so a search that waits for it never ends.
     - medium
     - Bracketing binary search on the majority of the observation bits.
     - The logic's offset search and the lane bench's use that rule, and
       the logic case ``offset_beyond_trim`` sets the flag. The mismatch
       bench of 20 samples is not built yet.
   * - DR8
     - DAC saturation outside offset calibration went unflagged.
     - medium
     - Codes formed in a wider signed adder and flagged before clamping.
     - Logic cases ``level_beyond_dac`` (offset +6 codes, level +27 codes)
       and ``sum_below_zero`` (offset −18 codes, h1 of 19 codes), both
       flagged. The lane bench counts clamped codes (``code_flags``).
   * - DR9
     - CI ran past 30 minutes.
     - medium
     - Faults on short benches, parallel logic cases, 127 bits compared
       after a measured lead-in.
     - CI wall time and bench durations in the README.
   * - DR10
     - The stretch row had no bench.
     - low
     - A lane bench at 2 Gb/s at typical.
     - Not built yet.
   * - DR11
     - The 2 Gb/s strobe-domain clocks were not timed in the logic.
     - low
     - The flow constrains them at 250 and 125 MHz.
     - Not built yet.
   * - R1
     - Each DQ's dividers start in their own state, so two DQs of a byte
       can deliver words of different alignment while every self-synchronising
       check passes.
     - high
     - Planned: a bit and word slip per DQ in the gearbox, set from a marker
       word on all eight DQs.
     - Logic case ``divider_states``, in which the eight DQs' dividers start
       in different states and every DQ presents the marker in the same
       word position. The model's marker gives a slip of 0 in every case,
       so a non-zero slip is not exercised yet.
   * - R2
     - At fast, a delay range of one UI only cannot always hold a complete
       passing window when code 0 already passes.
     - high
     - The line is sized for a range of one UI plus a window, about 1015 ps
       at fast, within 25 ps steps at slow.
     - The project's row ``dqs_range_window`` holds the range at fast to
       1015 ps or more on the dqs_delay bench. Logic case ``skew_one_ui``
       trains eight DQs whose DQS-to-DQ skews step across one UI.
   * - R3
     - h1 learned at the training common modes is applied at the mission
       common mode, where the DAC step differs.
     - high
     - Planned: the mean h1 of both halves for all four slicers and a step
       ratio per half before the centre term.
     - The slicer bench prints the step at vref_hi and vref_lo. The logic
       applies a step ratio per half from a register, and the normal
       training cases use DQs with their own DAC step scales.
   * - R4
     - The resolve time measured at midscale from a small input is not the
       worst operating point.
     - medium
     - Resolve time measured at both speculative thresholds, both
       polarities, each after a full-swing opposite bit.
     - The slicer bench reports the worst of those cases as ``resolve_ps``.

3. Review of the first lane
===========================

The first lane, with all ten cells as first-cut transistors, was reviewed by
readers who had no part in it. One read the cells and bench models, one the
lane bench and its measurement code, and one counted CI's time. The table
below keeps their findings. A finding that is still open has its key in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Each half was aligned on its own, and every decimated half of PRBS7
       is a PRBS7, so swapped halves, a duplicated half and a one-UI slip
       passed with no error.
     - high
     - Each received bit carries the index of the bit sent at its sampling
       time, and one pipeline depth is searched for both halves together.
     - pytest cases in ``tests/test_compare.py`` with swapped halves, a half
       copied into both, a slip of one UI and of one word. The lane prints
       each half's errors and depth.
   * - L2
     - The DAC's unit sources leave saturation at the slow corner, and the
       threshold at code 15 is 17.6 mV off the line.
     - medium
     - The link model and the lane read thresholds measured on the quad's
       block deck at codes 8 to 56 in steps of 8, at the mission and the
       training references, never a line through two codes. The DAC's
       headroom is open (``review_dac_headroom``).
     - ``readeq/quad.py`` at every corner in the lane and model benches,
       ``tests/test_quad.py``.
   * - L3
     - The slicer bench dropped the slowest DFE loop paths, and the mux
       takes 154 ps against 60 ps.
     - medium
     - The slicer bench times every slicer, threshold and polarity through
       its mux to the retime edge of the real deser, and a case with no
       edge stops it (design note 53). The mux is not sped up yet
       (``review_loop_slack``).
     - Project row ``loop_slack``, 282 ps at slow in the CI run of f05f0fd.
   * - L4
     - A parked strobe leaves dqs_rx undefined and the dividers free.
     - high in use
     - Open (``review_parked_strobe``). The logic drives div_rst and its
       cases park the strobe.
     - Logic cases ``parked_in_calibration`` and ``parked_in_sweep``. The
       transistor case is not built yet.
   * - L5
     - The strobe path was sized for one slice while the plan shared it.
     - medium
     - Open (``review_byte_strobe_load``).
     - Not built yet.
   * - L6
     - The deser's word clock races q[0] and obs by one gate delay.
     - medium
     - The divider output is retimed by a flop on late_n, one phase after
       the dividers, and the word registers load from it (design note 46).
     - The lane bench prints ``word_setup_ps`` at the three corners, held
       by the project's row ``word_setup`` at 60 ps or more, with
       known-answer tests in ``tests/test_transient.py``.
   * - L7
     - No secondary ESD protects the thin-oxide receiver gates.
     - medium
     - The DQ input has a kit poly series resistor and small secondary
       diodes in front of the quad, inside the 200 fF pad budget (design
       note 45). The DQS inputs of dqs_rx are open
       (``review_secondary_esd``).
     - The pulse responses, thresholds and lane at every corner run with
       the protected DQ input.
   * - L8
     - A step of the delay code across a thermometer boundary can move an
       edge by 0.16 UI.
     - low to medium
     - The logic moves the code one step at a time and its checker drops
       the words after each step. The strobe sweep steps the code up through
       every boundary while the strobe runs and counts the clock edges
       against the line's input edges. Downward steps are open
       (``review_delay_code_step``).
     - Row ``dqs_edges`` of the dqs_delay bench at the three corners.
   * - L9
     - Wire loads and next-stage loads are missing in places.
     - low
     - Open (``review_wire_loads``).
     - Not built yet.
   * - L10
     - The eye was taken about thresholds extrapolated from two codes, at an
       aperture found at midscale.
     - medium
     - The lane's eye is taken about the thresholds measured at exactly the
       codes applied, at the aperture found at those codes, and the applied
       h1 and centre are printed.
     - Lane bench (``applied_h1_mv``, ``applied_centre_mv``),
       ``tests/test_transient.py``.
   * - L11
     - Printed checks with no row could never fail.
     - medium
     - Rows of the project's own hold the eye centre within two codes of the
       trained strobe code and the clamped codes at zero.
     - Rows ``eye_centre`` and ``clamped_codes``.
   * - L12
     - Rows that the specification wants extracted pass on the schematic.
     - low
     - Pending key ``schematic_rows`` until the quad is drawn.
     - ``signoff/pending``.
   * - L13
     - Mutations of the lane's arithmetic left every test passing, a test of
       the slot count could not fail, and a misspelled pipe-mode command
       passed the log check.
     - medium
     - "no such command" voids a run, and the slot count is tested against
       cores, memory and its cap. The lane's energy, h1, centre, eye-centre
       and sampling-phase arithmetic is in named functions with known-answer
       tests.
     - ``tests/test_spice.py``, ``tests/test_transient.py``.
   * - L14
     - CI costs about 295 CPU-minutes, past the limit on a 2-core machine.
     - medium, high on a small machine
     - Block measurements moved to block decks, one strobe sweep serves two
       benches, the lane transient runs in two segments side by side and the
       logic bench makes model words in batches. Still open (``ci_time``):
       the clean-clone run of 2cff884 took 4706 s and 384 CPU-minutes, most
       of it in the quad's threshold tables. A 10 ps time step was tried
       and not taken (design note 38).
     - CI prints its wall and CPU time.
   * - L15
     - A deck aborts when a source edge falls between time-grid points.
     - medium
     - A source corner that falls on ngspice's time grid was reached by a
       zeptosecond step. Every transient run by ``readeq`` now carries a
       breakpoint floor of 1 fs in its own ``.tran`` card (design note 25).
       The slicer deck runs both of its transients from its own card with
       the floor (design note 40).
     - ``tests/cases/offgrid_edges.py`` run at the three corners,
       ``tests/test_breakpoints.py``.

4. Review of the trained lane
=============================

The lane that trains itself, with the logic on the link model and the
transistor lane at the logic's codes at three corners, was reviewed by a
reader who had no part in it. The reader went through the logic, the lane
bench, the model and the changed cells, and ran two Icarus testbenches of
the sequencer and the sweep. A clean-clone CI run with an empty HOME was
read with it. The table below keeps the findings. A finding that is still
open has its key in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - After training the sequencer holds div_rst, so word_valid is high
       for two cycles at the end of training and never again.
     - high
     - A read state after training with a burst input that releases
       div_rst before the preamble. Not built yet.
     - Pending key ``review_read_state``.
   * - M2
     - Each deser copy counts its own clock from power-up, so the odd
       half's word starts 0 to 3 odd bits from the even half's and most
       coarse passes fail in three power-ups of four.
     - high
     - One divider chain held by div_rst for both halves. Not built yet.
     - Pending key ``review_divider_chain``.
   * - M3
     - A phase that times out leaves its engine running, and a stale sweep
       forces a flag at every later training.
     - medium
     - An abort to every engine on FAIL and on start. Not built yet.
     - Pending key ``review_engine_abort``.
   * - M4
     - rclk100 rises about 0.39 ns before rclk200 at slow while the
       gearbox assumes it rises half a period after.
     - medium
     - rclk100 from the same retimed word clock. Not built yet.
     - Pending key ``review_rclk100``.
   * - M5
     - The fine sweep sets no flag when it finds no complete window.
     - medium
     - A fine no-window flag per DQ in the status. Not built yet.
     - Pending key ``review_fine_flag``.
   * - M6
     - The model and lane benches share one block record and one
       training, and the dqs_delay bench reads the lane's strobe sweep.
     - high
     - Every bench makes its own block simulations at its corner. The
       shared record and the shared strobe sweep are removed, the
       dqs_delay bench runs its own sweep. The lane and model benches run
       the four jobs of the threshold tables beside the strobe path, and
       every ngspice run of every bench waits for one of the machine's
       slots (one for each core and 3 GB).
     - No bench reads a file that another bench wrote
       (``readeq/lane.py``, ``readeq/strobe.py``). Each command bench
       prints its CPU time (``bench_cpu_min``).
   * - M7
     - CI costs 370 CPU-minutes, past the limit on a 2-core machine, most
       of it in the quad's threshold tables found by clocked searches.
     - high on a 2-core machine
     - The strobe sweep runs as one transient on the clock pins of its
       load (design note 55) and the lane transient as one segment at
       6.25 ps (design note 56). The product threshold tables of DC
       currents and clocked gains missed the searched tables by up to
       71 mV and were not taken (design note 54). A search that steps
       the codes in one transient settled too slowly after each step, and
       guesses from the table's bend cut its points by 16 % (design note
       59). Two codes a transient for each half saved 19 % but missed
       2 mV at two codes (design note 62). The strobe sweep at 7.5 and 10 ps missed its A/B (design
       note 60). A shorter warm-up of the threshold search, from the
       operating point or with the mirror gates set on their clocked
       ripple, saved 7 % or moved thresholds by 4 mV (design note 65).
       The slicer bench's loop deck runs on a deser cut to the parts it
       times (design note 66). The tables reach the DAC's end codes so
       that a range fault trains to an end rather than stopping the model
       (design note 68). Still open.
     - CI prints its wall and CPU time, and the README gives each
       bench's cost. Pending key ``ci_time``.
   * - M8
     - The logic bench counts its two listed misses as failures, so the
       planted LMS sign fault cannot be shown caught.
     - medium
     - The listed misses are named with their reasons in
       ``tests/cases/logic_listed_misses.txt`` and printed apart as
       ``listed_misses``. ``failures`` counts every other case that misses
       or cannot run (design note 51). The cut-window rule and the
       quarter-code levels of design note 63 made both listed cases pass,
       so the list is empty.
     - Fault ``lms_sign`` against row ``logic_failures``.
   * - M9
     - The training logic maps to 58,814 sky130hd cells, about four times
       the size the stock flow can take inside CI's budget.
     - medium
     - At most 15,000 cells for the byte. Not built yet.
     - Pending key ``review_logic_size``.

5. Review of the changed plan
=============================

The changes that the review of the trained lane brought to the plan were
read by one more reader who had no part in them, by hand calculation
against the cells as built. One claim was checked by a run of signoff
itself, that mismatch samples run at the typical corner alone. The table
below keeps the findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - One load edge for both halves arrives one inverter after the odd
       half's newest retimed bit, 50 to 80 ps of negative setup at slow.
     - high
     - One counter and two load edges, each half's word registers loaded on
       the word clock retimed on its own late clock. Not built yet.
     - Pending key ``review_divider_chain``.
   * - P2
     - A BL16 read burst with a DDR5-style preamble and postamble has too
       few strobe edges to sample its first bits and to carry its last word
       into the FIFO.
     - high for reads
     - A preamble of at least L + 1 edges and a strobe-domain pipeline
       flushed by the slice. Not built yet.
     - Pending key ``review_burst_reads``.
   * - P3
     - The CPU budgets were set, not derived, and the lane and model cannot
       meet them at a 5 ps step with the decks of that time.
     - high on a 2-core machine
     - Each block deck's cost was counted as devices times points before
       it was changed (design notes 54 to 56). The mismatch bench holds one
       slicer with its DAC and costs 8.3 CPU-minutes for 20 samples
       (design note 52). The threshold tables still cost more than the
       model bench's budget.
     - Each bench's CPU time in the README from the CI run. Pending key
       ``ci_time``.
   * - P4
     - The DAC's clocked current sits about 6 % above its DC current, so a
       gain taken from the operating point reads low and a burst after a
       parked strobe starts with thresholds off.
     - medium, high for reads
     - The DAC was rebuilt so that its clocked current is its DC current
       (design note 71, and R1 and D1 to D3 below).
     - The dac bench at the three corners and row ``dac_park``.
   * - P5
     - Training starts its stream with the strobe already running, so the
       slips it finds do not hold in reads that restart the dividers.
     - high for reads
     - Training starts its stream as a read burst starts. Not built yet.
     - Pending key ``review_read_slips``.

6. Review of the bench-cost work
================================

The work that made every bench measure its own blocks was read by one
reviewer who had no part in it, with the logs of a clean-clone CI run of
d3b7840. The table below keeps the findings, whose IDs follow that review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - After 100 ns of parked strobe the odd slicer's threshold at code 52
       sat 27, 7.5 and 36.75 mV off its steady value at the first decision
       at typical, slow and fast, and the figure was printed at slow alone.
     - high for reads
     - A DAC whose mirror diodes carry a constant current and whose
       outputs stay saturated through every evaluation (design note 71),
       and a StrongARM whose tail is precharged in reset (design note 78).
     - The dac bench at the three corners, row ``dac_park`` (2 mV), and
       the code-step figures. The bisected first decision at slow still
       moves 2.5 mV at one code and half, pending key
       ``review_parked_first_decision``.
   * - R2
     - The tables stopped at a fixed ±400 mV and left code 63 unmeasured,
       while the pad reaches about 527 mV above vref.
     - medium
     - The search's limit is the pad's DC range at the corner (design
       note 77).
     - A pytest case with code 63 at 330 mV, which must be measured, and
       the tables printed by the lane and model benches.
   * - R3
     - The resolve, mux and loop figures came from clock drivers that the
       lane does not have, with an assumed 60 ps setup.
     - medium
     - clk_gen drives the quad and both deser in both slicer decks, and the
       retime setup is bisected (design note 74).
     - The slicer bench at the three corners, rows ``slicer_resolve_all``
       and ``loop_slack``.
   * - R4
     - The DAC fault reran the whole model bench at slow, and the tables
       were widened for it.
     - medium
     - The fault ``dac_clamp_level`` is caught by the dac bench, and the
       tables' codes are set by the pad's reach.
     - signoff's faults check, with the faults' counts printed by CI.
   * - R5
     - The residual offset was not trimmed on the logic's calibration
       path.
     - low
     - The mismatch bench trims through vref_gen's shunt on a clocked
       slicer in one transient (design note 79).
     - slicer_offset on 20 samples, row ``slicer_offset``.
   * - R6
     - CPU-minutes are no budget, because machines of this kind differ
       8.5 times.
     - high on a slow machine
     - Budgets in kit-device time points (design note 76), the new DAC,
       six codes a table, a strobe table of sixteen codes (design note 80)
       and eight cycles of warm-up in each threshold search (design note
       84).
     - Every bench prints its counts and CI prints the total. Pending key
       ``ci_time`` while the total is over its aim.

7. Review of the changed DAC plan
=================================

The DAC and budget changes that the bench-cost review brought to the plan
were read by one more reviewer, by reading the cells and by hand
calculation. The table below keeps the findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - A cascode does not keep the mirror gates still, because its source
       falls with the integrating node.
     - high for reads
     - A static cascode on each side whose drain is fed from the
       integrating node while it is up and from vdd by a matched dump once
       it has fallen, with a clamp during the hand-over (design note 71).
       The cause of the move at code 32 was the bench's reference (design
       note 73).
     - The dac bench's park figures at codes 14, 32 and 52, and the planted
       fault ``dac_clamp_level``.
   * - D2
     - A code step that moves a mirror gate cannot settle within a few
       decisions and still hold the gate through a park.
     - high
     - One mirror diode with a constant current, the code steering the
       binary-weighted outputs.
     - The dac bench's full-scale code steps, decisions 1 to 8, and the
       mirror-gate voltage during the step.
   * - D3
     - A standing current on inj shrinks the slicer's integration window.
     - medium
     - No standing current is added. Both sides together carry 64 units at
       every code.
     - The dac bench's reset level, resolve time and kickback at codes 0,
       32 and 63, and its common current.
   * - D4
     - One reference cannot hold 7 to 9 mV at the mission and both training
       references.
     - medium
     - Rows ``dac_lsb`` and ``dac_lsb_all`` hold the mission step, and the
       training steps are printed.
     - The slicer bench's lsb_mv, lsb_hi_mv and lsb_lo_mv at the three
       corners.
   * - D5
     - Half of the reference run's count could not be reached with the
       named levers.
     - high on cost
     - The park and code-step figures as DAC charge in one transient, each
       deck's count derived before it was built and checked at one corner.
     - CI's total against two thirds of the reference run's. Pending key
       ``ci_time`` while it is over.
