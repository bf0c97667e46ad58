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
     - Not built yet: model and logic runs at slow from delay codes 0, 32,
       64 and 96. The lane bench follows the same order in its own code
       search (section 2).
   * - DR2
     - The uncalibrated ODT moves the data centre 38 mV below and 44 mV
       above vref at the extreme corners, which offset calibration cannot
       see.
     - high
     - The centre term learned from the four conditional levels is added to
       every slicer code.
     - The lane bench runs the odt deck at its corner and prints the centre
       error (``odt_centre_error_mv``) beside the centre term it applies
       (``centre_mv``) at all three corners. ``make odt`` runs the deck alone.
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
     - dqs_rx has the CK select, and the lane bench's offset search clocks
       the slicers from CK with the pad shunted to vref. The logic cases and
       the Icarus reset test are not built yet.
   * - DR6
     - The delay range at fast could fall short of 625 ps.
     - high
     - About 10 ps a step at typical or more, loads that do not fall at fast,
       thermometer upper bits.
     - The dqs_delay bench at the three corners, all 128 codes.
   * - DR7
     - A noiseless simulation never gives an observation bit that is high
       half the time, so a search that waits for it never ends.
     - medium
     - Bracketing binary search on the majority of the observation bits.
     - The lane bench's offset search uses that rule. The mismatch bench of
       20 samples is not built yet.
   * - DR8
     - DAC saturation outside offset calibration went unflagged.
     - medium
     - Codes formed in a wider signed adder and flagged before clamping.
     - The lane bench flags and counts clamped codes (``code_flags``). The
       logic cases are not built yet.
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
     - Not built yet. The lane bench aligns each half on its own and prints
       both offsets.
   * - R2
     - At fast, a delay range of one UI only cannot always hold a complete
       passing window when code 0 already passes.
     - high
     - The line is sized for a range of one UI plus a window, about 1015 ps
       at fast, within 25 ps steps at slow.
     - The project's row ``dqs_range_window`` holds the range at fast to
       1015 ps or more on the dqs_delay bench. A model sweep of the
       DQS-to-DQ skew over one UI is not built yet.
   * - R3
     - h1 learned at the training common modes is applied at the mission
       common mode, where the DAC step differs.
     - high
     - Planned: the mean h1 of both halves for all four slicers and a step
       ratio per half before the centre term.
     - The slicer bench prints the step at vref_hi and vref_lo. The logic
       is not built yet.
   * - R4
     - The resolve time measured at midscale from a small input is not the
       worst operating point.
     - medium
     - Resolve time measured at both speculative thresholds, both
       polarities, each after a full-swing opposite bit.
     - The slicer bench reports the worst of those cases as ``resolve_ps``.
