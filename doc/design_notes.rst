============
Design notes
============

Each failure met while the lane was built is kept here with its cause and
the fix that was taken.

1. Pad pulled off vref by the ESD diodes
========================================

During offset calibration the pad sat 15 to 70 mV below vref although the
shunt was closed. The kit's ESD diodes carry a default series resistance
of 600 pohm, which gives ngspice a conductance near 1e11 S, and the solver
then loses about 8 uA to rounding at a pad near 1.2 V. The diodes of
dq_pad are now instantiated with ``rs_int=0``, as the kit's own ESD
wrappers do, and the error fell below 1 uV.

2. Floating DQS inputs in calibration decks
===========================================

The first offset-search deck left DQS_t and DQS_c unconnected, because the
far end drives nothing during calibration. The operating point then failed
on a singular matrix in dqs_rx and ngspice spent minutes in gmin and source
stepping. Every deck now gives DQS_t and DQS_c their pads and ODT, as on
the die, so the inputs rest at VDD.

3. Subcircuit expansion time of the kit transistors
===================================================

A lane deck spent about 40 s in ngspice's subcircuit expansion before its
first time step, and 1600 kit transistors took 41 s where 400 took 2 s.
Each kit MOSFET is a subcircuit that carries its own binned model cards,
and the expansion grows with the square of the instance count. The lane
bench therefore runs each search (offset calibration, aperture) as one
ngspice session in pipe mode that alters sources between transients, so
the circuit is expanded once.

4. An isolated DQS pulse does not toggle dqs_rx
===============================================

The first strobe-delay table sent one DQS pulse for each code so that the
line would be empty whenever the code changed. Through the 10 dB channel a
single 625 ps pulse reaches the pad with too little differential swing, and
dqs_rx never switched. The table is now measured with the strobe running
throughout. Each code is set just before the edge that measures it enters
the line and held until that edge and its falling partner have left, and
each clock edge is matched to the strobe edge nearest the previous code's
delay.

5. Operating point of the strobe-path deck
==========================================

The deck of the strobe path with the quad and both deserialisers as its
load failed its transient operating point, although a plain ``op`` of the
same deck converged. Every deck now sets ``option rshunt=1e12``, which
places 1 Tohm from each node to ground (under 2 pA at 1.8 V), and the
operating point converges.

6. Strobe edge moved at a thermometer boundary
==============================================

In the first strobe table the rising edge at code 16 came out 100 ps early,
while codes 15 and 17 sat on the 11 ps line. Code 16 flips the four low
bits and the first thermometer bit together, and the code had been set only
100 ps before the measuring edge entered the line, so the decoder was still
settling when the edge passed its first loads. The table now sets each code
300 ps ahead of its edge and holds it for four strobe periods. The same
hazard applies whenever the logic moves the code while the strobe runs,
which is why the code is moved one step at a time.

7. One mismatch draw for all copies of a device
===============================================

A first DAC showed 1.35 LSB of DNL on mismatch sample 1. The kit's mismatch
expressions scale with the instance parameter ``mult``, not with the
simulator's ``m``, so ``m=N`` alone gave N copies one shared draw. The DAC
and slicer cells now write ``m=N mult=N``, as the kit's netlisters do.

8. Lane runs killed for memory
==============================

The first runs of the lane bench at the slow and fast corners together were
killed by the kernel. A deck that holds the whole lane takes 1.5 GB, and
2.8 GB with the channel and far end, because every kit transistor carries
its own copy of the binned models, and the two corners had eighteen ngspice
processes between them. All benches now share one count of ngspice
processes, one for each core and for each 3 GB of memory, taken by locking
slot files under ``build/``.

9. Even and odd clocks with different edges
===========================================

In the lane at typical, clk_e rises in 97 ps and clk_o in 59 ps, because
clk_gen matched the delay of its two paths with a wider PMOS in the odd
driver. The StrongARMs integrate during the rising clock edge, so the
threshold DAC step measured in the lane came out larger on the even half
than on the odd half. clk_gen now has identical drivers on both paths, with
an always-on pass gate in the even path in place of the odd path's extra
inversion, and the steps in the lane are 8.47 and 8.34 mV at typical. The
lane bench also measures the step of every slicer in place and forms each
code with its own step.

10. Aperture search too short at the slow corner
================================================

The first clean sign-off run stopped the lane bench at the slow corner,
because the aperture search ran four CK periods and the slow strobe path
placed the odd half's decision after the end of the transient. The search
now runs six periods, and a sample outside the waveform still fails the
bench rather than reading a clamped value.

11. Words after a divider reset in the link model
=================================================

The first link model kept a DQ's random divider phase through a divider
reset, so the first word after div_rst was released started up to three
strobe periods late, and the data held under reset used that offset too.
Its known-answer test against PRBS7 caught it. A held divider now clears
the offset, and the first word after release starts on the next rising
strobe edge, as the deserialiser's reset does.

12. Divider reset glitching in the training logic
=================================================

The first sequencer formed div_rst in a combinational block that set it
high by default and low in the running states. Icarus showed a zero-width
high pulse each time the block ran, and every pulse reset the strobe-domain
FIFO pointers, so the FIFO counted words with no strobe and the activity
flags came up while DQS was parked. The sequencer's outputs towards the
slices, div_rst among them, now come from flops.

13. PRBS checker that never locked
==================================

The strobe sweep told the checker to ignore every word whenever it was not
measuring, idle included, so the lock after the coarse sweep waited for a
clean word that never came and ended by time-out. The sweep now masks words
only while it steps the delay code or drops the words after a step.

14. Fine centring with a fixed span
===================================

The first fine sweep checked six codes on either side of each coarse edge.
With the DFE on the window is wider than the coarse one, its right edge lay
beyond the span, and every DQ of the typical case reported no complete
window. Each fine edge search now starts at its coarse edge and walks
outward while the code passes, or inward while it fails, up to 24 codes.

15. Fine window running off the delay line
==========================================

In the skew case one DQ's coarse window lay near code 0. With the DFE on,
its left edge moved below code 0, the fine search found no failing code on
that side, and the DQ was flagged although a complete window existed one
UI later. A fine search that finds no complete window now keeps the
previous window and centre, and only a coarse sweep without a complete
window sets the flag.

16. No-window case with a window in it
======================================

The first no-window case shortened the delay line to 127 ps and expected
every DQ to be flagged. With the model's noise and jitter the passing
window at the typical corner is only about 100 ps wide, and on a line of
51 ps placed across an eye edge the noise still left runs of passing codes
between failing ones, so several DQs found complete windows and were
rightly not flagged. The case now places a 51 ps line inside every DQ's
eye, where each code passes, and expects all eight flags.

17. Time steps of the strobe table and the lane transient
=========================================================

Two time-step cuts were compared at the typical corner on 20 December 2026
and neither was taken. The strobe table's decks run with a 5 ps step. With
the same step and a 20 ps maximum, clk_e at code 0 moved from 2086.55 to
2115.23 ps and codes 0 to 15 differed by 22.5 to 32.2 ps, more than a
delay step. The PRBS7 lane transient (176 bits, delay code 29, slicer codes
46, 20, 46, 20) at 5 ps against 2 ps gave identical word bits and the same
energy, 3.586 pJ/bit, but the eye moved from 283.4 to 282.3 mV, 0.2 UI
early from 240.1 to 242.9 mV and late from 129.5 to 126.7 mV, and the eye
centre from −2.4 to −2.9 codes.

The clean-clone CI run of commit e8fd0fa then stopped the lane bench at
every corner after 90 minutes, while its 2 ps transients were still
running, and the dqs_delay deck after 30 minutes. The 5 ps transient was
then run at the three corners from that run's blocks, which give the same
codes as the clean-clone run of 94c605e, and compared with that run's 2 ps
lane, as listed below.

=============  =============  =========================  ================  ============
Corner         Errors, bits   Eye, early, late (mV)      Eye centre        Energy
                                                         (codes)           (pJ/bit)
=============  =============  =========================  ================  ============
tt, 2 ps       0 in 144       287, 151, 193              +1.6              3.59
tt, 5 ps       0 in 144       287, 154, 191              +1.6              3.59
ss, 2 ps       0 in 148       316, 162, 193              +0.9              3.11
ss, 5 ps       0 in 148       315, 164, 192              +0.9              3.11
ff, 2 ps       0 in 144       257, 151, 169              +1.5              4.61
ff, 5 ps       0 in 144       257, 155, 166              +1.2              4.61
=============  =============  =========================  ================  ============

The lane transient now runs at 5 ps. Its eye heights are stated to 5 mV and
the eye centre to half a code, the spread between the two steps.

18. Block decks that cost more than the lane
============================================

The block measurements were moved off the whole lane onto block decks (the
quad with its DACs, bias, vref_gen, both deser and clk_gen for the offsets,
the thresholds and the aperture, and the far end with the channel into the
pad, ODT and quad for the pulses). At typical they took about 86 CPU-minutes
against 12 aimed for, because the strobe table alone took 48 and the
threshold tables were found by binary searches of the pad level, several
transients a code, on a deck that still carried both deser. The training
thresholds, with the even half on vref_hi and the odd half on vref_lo, also
failed to bracket at code 44, because the pad moves 614 mV between slots
through an RC of about 45 ps. Neither change is in this release. The cost
is in the strobe table and in the number of transients, so the next step
is a lighter strobe load for the code sweep and one ramp per code group
for the thresholds.

19. A shorter DAC mirror that bent the code line
================================================

Shortening dac6's mirror devices from l=2 to l=0.5 at the same widths
raised the worst unit source's margin above saturation from −132 to
+242 mV at slow, and the step at typical was 8.94 mV, but the threshold at
typical missed the straight line by −50 mV at code 8 and +147 mV at code
56, far worse than before. The cause was not found, and the change is not
in this release. A wider mirror (w=1, eight outputs) was tried first and
drifted 16 mV over the first clocks. A mux of one AOI222 gate with an
output inverter was slower than the present AOI22 (204 against 259 ps of
loop slack at typical) and was dropped.

20. Strobe-path bench with every real load
==========================================

A dqs_delay bench with POD drivers into the DQS pads, the byte's seven
other receivers, the quad and the deser clock pins as the line's load cost
38 CPU-minutes at typical and did not finish within 30 minutes at slow.
With those loads the duty-cycle error of the strobe path at slow came out
at 9.4 ps over codes 0 to 93, against the 5 ps budget. The bench, the
parked-pair detector in dqs_rx, the divider reset of the deser and the
secondary ESD resistor of dq_pad built with it are not in this release,
because the lane was not run with them at every corner. The detector held
the strobe low within 1.5 mV with both pads at VDD at the three sign-off
corners, and the ESD resistor adds about 4 ps of RC at din.

21. ODT at the crossed corners
==============================

The ODT deck (the odt cell against the 34 ohm driver at DC) was run once
outside CI at the crossed corners on 20 December 2026, from a configuration
of crossed corners that is not part of this release, with a dq_pad that
carried a secondary ESD resistor, which does not move a DC level. At the
two crossed corners at 1.71 V the far-end driver took the slow corner's
legs, chosen by supply, so it was not 34 ohm there. The results are listed
below, all on the schematic.

=====================  ========  ============  ============  =========
Corner                 Low (V)   Centre (V)    Centre error  ODT (ohm)
                                               (mV)
=====================  ========  ============  ============  =========
tt_25C_1v80            0.7475    1.2737        0.56          48.04
ss_125C_1v71           0.6337    1.1719        -37.67        57.31
ff_n40C_1v89           0.8714    1.3807        43.85         40.26
ss_n40C_1v71           0.5661    1.1380        -71.47        47.39
ff_125C_1v71           0.6035    1.1568        -52.76        50.42
tt_25C_1v80_rchigh     0.7371    1.2686        -4.61         54.18
tt_25C_1v80_rclow      0.7746    1.2873        14.10         41.55
=====================  ========  ============  ============  =========

The crossed corners at 1.71 V move the centre 53 to 71 mV from vref, more
than the sign-off corners, partly because the driver there was not 34 ohm.
No other block's bench has been run at the crossed corners yet.

22. Word reads astride a clock edge at the slow corner
======================================================

The lane's comparison first took each word's newest bit as sampled on the
last edge of its half's clock before the word was read. At the slow corner
the odd half's word clock rises within 10 ps of a clk_o edge, before it in
some words and after it in others, so those words were indexed one clock
period apart and the lane showed 20 errors in 148 bits at the best common
depth, while each half alone matched PRBS7 with none. The sampling edge is
now found from the mean phase of all reads against the clock, taken half a
period away from it. The 5 ps lane transient at the slow corner, run on
20 December 2026 from the blocks of the clean-clone CI run of e8fd0fa, then
gives 0 errors in 148 bits at one depth for both halves, and at typical 0
in 144. A word clock that close to a data clock edge is the race of the
design review's finding L6 seen from the outside.

23. Lane transient in two segments
==================================

The final lane transient of 176 bits at 5 ps is replaced by two segments of
104 bits at 5 ps, each run in its own ngspice process at the same time. The
second segment starts at bit 64 of the same PRBS7, PRBS9 and PRBS11
sequences, each segment has its own lead-in of 16 UI after the channel
delay, and both are compared at one common depth, so that together they
compare every bit of the PRBS7 period. Each half's sampling phase is taken
from the strobe table and aperture at the applied delay code and moved back
by the model's main cursor (6 UI at both corners), which gives 2138 and
2128 ps at typical against the model's 2137.5 ps.

Both segments were run once at typical and once at slow on 20 December
2026, from the netlists and blocks of the clean-clone CI run and at its
codes (strobe code 29 and slicer codes 47, 22, 47, 21 at typical, 10 and 41,
14, 41, 15 at slow). The thresholds of that run's two-code DAC line stood
in for thresholds measured at the applied codes. The figures of the single
runs were measured again from their saved waveforms with the same code as
the split runs. The results are listed below.

=======================  ===============  ===============  ===============  ===============
Figure                   Single, typical  Split, typical   Single, slow     Split, slow
=======================  ===============  ===============  ===============  ===============
Errors in bits compared  0 in 144         0 in 144         0 in 148         0 in 152
Distinct bits compared   144              136              148              140
Common depth (clocks)    3                3 and 3          3                3 and 3
Eye (mV)                 286.58           286.62           315.29           315.34
Eye, ±0.2 UI (mV)        154.25, 190.65   154.29, 190.69   163.70, 191.94   163.70, 191.89
Eye centre (codes)       1.60             1.60             0.91             0.91
Energy (pJ/bit)          3.588            3.585            3.111            3.109
Wall time (s)            1248             797              1287             814
CPU time (s)             about 1200       753 and 753      about 1200       768 and 737
=======================  ===============  ===============  ===============  ===============

The split run takes 0.64 of the single run's wall time and about 1.25 times
its CPU time, because each segment repeats the lead-in, the tail and the
expansion of the kit's subcircuits. The single runs' wall times come from
their file times and their CPU time from the sign-off logs of the first
lane. Other benches' ngspice processes shared the 8 cores during both
split runs.

24. Logic bench words made ahead with other noise
=================================================

The logic bench was first sped up by asking the link model for many words
of each DQ at once and taking back those made ahead when a control changed.
Its 16 cases ran in 6.4 CPU-minutes, but the noise of each sample then came
from other draws than when the testbench asked for two words at a time.
The slow-corner cases trained in 73 to 87 us instead of 71 to 100 us, and
start_96_ss missed its h1 check by 0.34 codes (DQ7 learnt 5 codes, the
model gives 6.34 at the eye centre). The model now makes many pairs of
words in one call with exactly the words, noise and state of pair-by-pair
calls, controls are taken at the first word of each pair as before, a
DQ that takes back words draws their noise again, and a strobe is parked
on the same falling edge of the word clock as before. Every case then
gives the same result file as before, word for word.

25. Source corners on the time grid
===================================

The pulse-response deck stopped with 'Timestep too small' when the first
aggressor's stream was delayed by 2.5 ps, at that aggressor's first corner
(25.9775 ns at typical) and with a dac6 filter capacitor named as the node.
Delays of 1.3 ps on the first aggressor and 2.7 ps on the second ran.

With a 5 ps maximum step ngspice leaves each source corner by steps of 0.5,
1, 2 and 4 ps and then takes exact 5 ps steps while the circuit is quiet, so
its time points lie 2.5 ps off every corner it has passed. A later corner an
odd multiple of 2.5 ps away lies on a time point in exact arithmetic. The
time is a running sum, and after a few thousand steps its rounding leaves the
time point about 1e-21 s short of the corner. This ngspice build (with
XSPICE) keeps breakpoints down to 1e-10 of the maximum step, 5e-22 s here,
and so steps 1e-21 s to reach the corner. At such a step the Newton
iteration on the kit devices does not converge, the step is cut to its
minimum of 5e-23 s and the run stops. The node named is whichever fails to converge first, the filter
capacitor of dac2 or dac3 in the runs here, so it moves between runs. Corner
times printed with six digits are exact multiples of 0.1 ps, so more digits
would change nothing, and two sources' corners 3 fs apart ran with 0.2 fs
steps. Runs without KLU were not tried.

Every transient now runs with option minbreak=1e-15 (readeq/spice.py), which
drops a corner lying within 1 fs after a time point and merges corners
closer than 1 fs. The source is still evaluated exactly at every time point,
so a corner is missed by 1 fs at most. ngspice applies minbreak only to the
deck's own .tran card run with `run`, because a tran command typed in the
control block copies every option except this one. The batch decks therefore
write their transient as a card, and a session is opened with its transient
and sends `run` after each alter. The case is tests/cases/offgrid_edges.py
(victim and second aggressor on the grid, first aggressor 2.5 ps late,
26.6 ns of lane). It costs about 5 CPU-minutes a corner, too much for CI,
so its runs are recorded below. tests/test_breakpoints.py, which needs
ngspice but no kit, checks the floor and a session's run on small decks.

The runs below were made on 20 December 2026 with the corner files of the
clean-clone CI run of e8fd0fa, at typical unless a corner is given. The cut
down deck is the pulse deck shortened to 2.875 ns, with one bit on each line.

================================  ================  ==========================
Deck                              Floor             Result
================================  ================  ==========================
Pulse deck, aggressors +1.3/+2.7  none              ran, 13243 points
Pulse deck, aggressor 1 +2.5 ps   none              stopped at 25.9775 ns
Cut down, corner 1e-21 s late     none              stopped at 1.6225 ns
Cut down, corner 1e-21 s late     1 fs, typed tran  stopped at 1.6225 ns
Cut down, corner 1e-21 s late     1 fs              ran, 595 points
Cut down, aggressors +3/+6 fs     none              ran, smallest step 0.19 fs
offgrid_edges                     none              stopped at 25.3525 ns
offgrid_edges                     1 fs              ran, 5345 points
offgrid_edges, ss_125C_1v71       1 fs              ran, 5345 points
offgrid_edges, ff_n40C_1v89       1 fs              ran, 5345 points
Pulse deck, aggressor 1 +2.5 ps   1 fs              ran, 13232 points
================================  ================  ==========================

The pulse deck on the grid was run at typical by the old path (typed tran,
no floor) and by the new one. Both wrote identical waveform files, 13244
time points with every value equal to the tenth digit, so the pulse
responses do not move. Against the CI run's own waveform, both differ by up
to 0.18 mV only in the settling between 0.78 and 2.8 ns, before the first
edge and outside every response window, and the pulse responses agree
within 0.15 uV.

26. Strobe table, pad pulses and delay-line sweep made cheaper
==============================================================

The strobe table took about 48 CPU-minutes at each corner, because every
code was held for four strobe periods on a deck with dqs_rx and the quad,
at 5 ps. A code only has to stay in force until the measured edge pair has
passed the last load that the next change switches. Bits 0 to 2 load nodes
n1 to n5 of dqs_delay and bit 3 nodes n7 to n11, so a change of the low
bits can follow one strobe period after the previous edge, and only a
change of the upper bits, which pass through the decoder, waits for the
pair to leave the line. The four low bits change 150 ps ahead of the
measured edge at the line input, always at that phase of the strobe. The
three upper bits change as early as the edges ahead allow, 75 ps after
the previous falling edge has left the line. A pilot run at code 127 gives
those times, and every sweep run checks its changes against the edges it
saw and fails if one fell inside. The sweep is fed by CK straight into the
line, with clk_gen and the quad as its load, because dqs_rx and the deser
clock pins add the same delay at every code. The anchor through the
channel and the CK check are run as before.

Three effects were met on the way, all on the rising edge:

- With every bit changed 150 ps ahead, codes 4, 36, 68 and 100 came out
  up to 2.1 ps early at typical. Each is the first code of its run to
  connect a bit-2 load. A load that has never been connected keeps the
  operating point's voltage on its gate, and it had not yet charged when
  the edge passed. Each run now starts at code 127 and moves to its first
  code before the first strobe edge enters the line.
- With that fixed, the slow corner gave code 112 10.8 ps early against
  the previous table, which itself has code 112 about 5 ps below the line
  through its neighbours (with a 300 ps lead). Moving the upper bits as
  early as allowed, in case the decoder was still settling as in note 6,
  left it at 10.3 ps, so the cause is not known.
- Moving all seven bits as early as allowed put codes 76, 84 and 92 up to
  17 ps early at slow. A low-bit load that is switched off while an edge
  passes its node keeps the wrong level on its gate, and the next
  connection of that load shows it. The low bits therefore always move at
  the same phase of the strobe.

A 10 ps step for the sweep was tried on codes 0 to 15 and not taken,
because the delay change from code 0 fell behind the 5 ps table by up to
1.5 ps at code 15 and grew with the code. The anchor deck, run unchanged
on this machine, gives delays at code 0 that are 0.43 ps (clk_e) and
0.39 ps (clk_o) away from those of the CI run, so the table is stated to
1 ps.

The pulse responses now come from a pad deck: the far end and channel
into dq_pad, odt, vref_gen with its calibration shunt open, the 20 fF
route and the quad, whose clocks are held at the levels of a parked
strobe (clk_e low, clk_o high). The strobe path, the DACs and the deser
are not in it.

The dqs_delay bench now stops each transient about 450 ps after the slow
corner's second rise of clk_o, 4.82 ns at code 0 and 15.2 ps later for
each code, and never later than 7 ns. Up to its stop a transient has the
time points of the 7 ns run, so the figures are unchanged.

The runs below were made on 20 December 2026 on a shared 8-core machine,
with at most three ngspice processes at once for these runs. The previous
table and pulses are those of the CI run of commit e8fd0fa, which was not
repeated. The last column gives the largest difference from that run:
over the 128 codes for clk_e and clk_o, over the 5 ps grid for the
pulses, and for the printed figures of dqs_delay.

==================  ======  =================  ================  ==================
Item                Corner  Before, CPU/wall   After, CPU/wall   Difference
                            (min)              (min)
==================  ======  =================  ================  ==================
Strobe table        tt      about 48, CI       18.2 / 7.5        0.95, 0.72 ps
Strobe table        ss      CI only            14.7 / 6.0        10.6, 1.04 ps
Strobe table        ff      CI only            18.7 / 6.9        1.48, 1.08 ps
Pulse responses     tt      CI only            1.0 / 1.2         0.001 mV
Pulse responses     ss      CI only            1.2 / 1.2         0.12 mV
Pulse responses     ff      CI only            1.3 / 1.3         0.49 mV
dqs_delay           tt      25.5 / 28.6        22.4 / 24.8       identical
dqs_delay           ss      not run            21.2 / 23.6       not compared
==================  ======  =================  ================  ==================

At typical every code of the table is within 1 ps of the previous one.
At fast the change from code 0 agrees within 0.36 ps (clk_e) and 0.61 ps
(clk_o), and the rest is the anchor at code 0, which is 1.12 and 0.86 ps
from the CI run's. At slow clk_o is within 1.04 ps at every code, but
clk_e is 1.0 to 2.1 ps off at codes 4, 12, 20 and so on (early) and at
codes 8, 24, 40 and so on (late), and 3.6, 6.9 and 10.6 ps early at codes
48, 80 and 112. The first two groups point at the 150 ps lead of the low
bits, which is short for the slow corner's bit drivers, while a 300 ps
lead would need two strobe periods for each code there. The sweep
therefore does not yet meet the 1 ps agreement at the slow corner. A
single slow run of codes 0 to 31 with a 250 ps lead, which there needs two
strobe periods for each code, came within 0.58 ps (clk_e) and 0.22 ps
(clk_o) of the previous table's change from code 0. Codes 48, 80 and 112
were not run with it. The slow dqs_delay run ended every transient at least 252 ps after its
measured edges.

27. Block deck for the slicer thresholds and aperture
=====================================================

The threshold and aperture deck is the lane's data path taken from dq_lane
without its strobe path, with clk_gen fed through two inverters sized as
the delay line's output stage and the pad driven through 50 ohm. With both
deserialisers whole it held about 1100 devices and cost 25 ms a point at
5 ps and 39 s of subcircuit expansion at typical, as much as the whole
lane. Behind their input gates the deserialisers load neither the slicers
nor their clocks, so the deck keeps only the kit transistors whose gates
sit on a deserialiser input, each at its own size with its channel tied to
its rail, and the wire on those pins. The deck then costs about 7 ms a
point and 6 s of expansion.

28. DAC thresholds that drift after the operating point
=======================================================

Thresholds bracketed by a transient that starts from its operating point
moved while the slicers were clocked. At code 16 and typical the even pair
flipped at about -127.5 mV during the first 10 ns and stayed at 1 below
-130.6 mV after 11 ns, while the odd pair moved by several mV the other
way. The mirror gates of each dac6 move 20 to 26 mV from their DC values
once the slicer clock runs, with a time constant of about 10 ns, because
the injection nodes swing with the slicers' integrating nodes. The
operating point has the even slicers in reset and the odd slicers
evaluating, so the two halves start on opposite sides, and the settled
mirror voltage lies within 0.4 mV of the mean of the two. Every threshold
transient now clocks 24 cycles (30 ns) before a decision counts, and it is
paused after each group of slots and resumed with new pad levels, so the
DACs stay settled while the next levels are chosen. A lane transient that
starts from its operating point sees the same settling over its first tens
of nanoseconds.

29. First even edge after the operating point
=============================================

The odd slicers start each transient evaluating, so their first reset
falls on the first even edge and kicks the pad unlike any later reset. In
the first searches that edge decided the even slicers about 1 mV lower
than later edges (code 24 at typical decided 1 at -61.69 mV and 0 at
-61.04 and -60.52 mV). The first even edge is no longer used.

30. Pad settling between the training references
================================================

With the even half on vref_hi and the odd half on vref_lo the pad moves
over 600 mV between every two slots. At 1.58 V the ESD diode's capacitance
raises the pad's time constant to about 60 ps, and 340 ps after such a
move the pad was still 2.6 mV short at the next edge. Code 32 then read
0.6 mV lower on the even half than with the pad near vref_hi throughout.
The halves now take turns within one transient, and the pad crosses
between the references only twice, each time over two idle clock cycles.

31. Decisions that cross by a fraction of a millivolt at the slow corner
========================================================================

At the slow corner two searches stopped because a settled slicer decided
0 at a level up to 0.62 mV above one it decided 1 (slicer 2 at code 46,
119.22 against 118.64 mV, and at code 16 on vref_lo, -127.18 against
-127.80 mV), against a tolerance of 0.5 mV. The pad's settling residual
and the DACs' last settling are both of that size. A crossing of up to
1 mV, the bracket width the tables are given to, is now taken as the
slicer's own resolution, and the bracket spans both levels.

32. Slicer bench at the crossed corners
=======================================

The slicer bench was run once outside CI at the four crossed corners on
20 December 2026 (`signoff sim bench/cross_corners.toml slicer`, schematic),
beside its figures at the sign-off corners from the clean-clone CI run of
e8fd0fa. The results are listed below.

=====================  ===========  ========  ===============  ===========
Corner                 Resolve      DAC step  Step above and   Mux data
                       (ps)         (mV)      below 32 (mV)    (ps)
=====================  ===========  ========  ===============  ===========
tt_25C_1v80            266.5        7.81      9.85, 6.36       128.1
ss_125C_1v71           357.5        8.34      10.36, 7.58      137.6
ss_n40C_1v71           failed       none      none             none
ff_125C_1v71           262.5        5.62      6.94, 4.83       112.9
tt_25C_1v80_rchigh     266.5        6.41      8.00, 5.29       128.1
tt_25C_1v80_rclow      266.9        10.13     12.69, 8.15      128.1
=====================  ===========  ========  ===============  ===========

At slow and cold the bench stopped in its block 7. Slicer 3, set 20 mV
above its input after a full-swing high bit, decided 1, and its output
crossed mid-rail 2.73 ns after the clock edge instead of within the UI.
Its other seven blocks resolved in 209 to 340 ps. The DAC step follows the
poly resistors of dac_bias and the transistors of the quad, so it moves
from 5.6 to 10.1 mV at the crossed corners, outside the 7 to 9 mV that the
specification sets at typical. Neither is mended yet. The failure at slow
and cold is a circuit fault of the quad, and a DAC step that tracks the
slicer's gain needs a bias of another kind.

33. Threshold tables without the end codes
==========================================

The offset search of the training logic tries codes 0 and 63 before it
halves its bracket, so the link model first needed thresholds at both end
codes. On the quad's block deck at typical the search for code 63 ran past
400 mV from vref without a flip, because the DAC steepens towards its ends
and the threshold there lies beyond the input that the pad can reach. At
the training references the same happened at code 56 on vref_hi (code 52
reads 293.9 mV at typical, 88 mV above code 48) and at code 0 on vref_lo.
The mission table now holds codes 8 to 56 in steps of 8, and the training
table codes 4 to 52, where the conditional levels that the adaptation
follows lie near the ends of the DAC's range. A code outside 16 to 48 whose
search leaves the reachable input is left unmeasured, with a line in the
bench's log, and the codes beyond it are not tried. Because the thresholds rise
with the code, a code below the lowest measured one has its threshold at or
below that one, and a code above the highest at or above it. The model
decides such a slicer by that bound, and raises when a sample falls on the
side that the bound cannot decide. In the offset search the pad sits at
vref, far inside the measured span, so codes 0 and 63 are decided exactly.

The first lane bench at typical with the training table from code 4 to 52
stopped inside the logic. During one adaptation slicer 2 (odd half, on
vref_lo) walked to code 53, past the measured span, with samples inside
its bound, and the model refused them. At code 4 on vref_lo slicer 2 had
decided 0 at -282.53 mV and 1 at -286.19 mV, a crossing wider than the
1 mV allowed, because the slicers resolve slowly at that common mode. The
training table now runs from code 0 to 63, each half is left unmeasured
from the first code whose threshold its search cannot reach, the code is
then measured again for the other half alone, and decisions outside codes
16 to 48 may cross by 5 mV.

34. Planted fault in the threshold DAC
======================================

The slicer bench is checked against a planted slip in dac6, in which the
reference diode is drawn with four units in place of two. Each unit source
then mirrors a quarter of ibias instead of a half. The patch is
tests/faults/dac_ref_units.patch, and the fault check expects the dac_lsb
row to fail.

Both runs below were made with `signoff sim signoff/readeq.toml slicer
--corner tt_25C_1v80` (schematic) on 20 December 2026, the faulty one on a
copy of the tree with the patch applied. Each took about 450 s of CPU.

=========================  ==========  ==========  ===========  ==========
Tree                       DAC step    DNL         Offset at    Resolve
                           (mV)        (LSB)       32 (mV)      (ps)
=========================  ==========  ==========  ===========  ==========
clean                      7.81        0.051       1.90         266.5
reference diode of four    3.06        0.060       1.32         266.8
=========================  ==========  ==========  ===========  ==========

The step falls below the 7 mV minimum, and the slow-corner resolve row is
untouched. Slips in one or two bit lines were not used, because the bench
takes its step from codes 28 and 36 alone. Both codes have bit 2 set and
bits 0 and 1 clear, so a wrong unit count in bits 0 to 2 leaves the step
unchanged. Swapped switch lines of bits 2 and 3, or a halved unit count in
bits 3 to 5, move a threshold search at vref_hi, where the step is near
9.9 mV, to the edge of its bracket or beyond it. The bench then stops
without figures, which the fault check does not count as a catch. None of
these slips was simulated.

35. One strobe sweep for the lane and the delay line
====================================================

The delay line's 128 codes were swept twice at each corner: by the
dqs_delay deck, 128 fresh transients of about 22 CPU-minutes, and by the
lane bench's strobe table with the strobe running. The table of note 23
was also wrong at the slow corner. Against the per-code deck its clk_e
steps at codes 48, 80 and 112 were 6.9, 12.3 and 18.3 ps short (and the
next steps as much long), and those at every fourth code 1.0 to 1.6 ps
off, while clk_o agreed within 0.5 ps everywhere. The measured rising edge
entered the line 150 ps after the low bits changed and 1.1 ns after the
upper bits, and its falling partner half a period later. The large errors
came only at the codes that the stacked decoder gates switch (an
and-or-invert at 48, an or-and-invert at 80, a three-input NAND at 112).

Each code is now held until its measured edge pair has passed every load
that the next change switches, and the low bits change half a period plus
150 ps ahead of the measured rising edge, so that a falling edge passes
the switched loads first and the bit drivers have time to settle. That holds most
codes for two strobe periods at every corner. Before a change of the upper
bits the pair must leave the whole line, and one more period is added, so
that the upper bits lead the measured edge by 2.2 ns at typical and 2.4 ns
at slow. A change of the low bits still comes while the pair is in the
line past n11, because it only switches loads behind the pair. Holding
every code until its pair had left the whole line would take four to five
periods a code (the pair occupies the line for 3.9 ns at typical and 5.1 ns
at slow at code 127), about 800 ns of transient at slow, and was not run.
Two short slow runs of codes 44 to 50 and 108 to 114 with the new holds
put the steps at 48 and 112 within 0.63 ps of the deck's.

The first of the lane and dqs_delay benches to ask at a corner runs the
sweep, and keeps it in the run's blocks folder under a lock for the other.
The dqs_delay bench (``python -m readeq.strobe``) prints the deck's figures
from the line input's rising edge to clk_e and from its falling edge to
clk_o, and edge_errors, the clock edges added or dropped against the
line-input edges over the whole sweep. Every step between neighbouring
codes is taken with the strobe running, the seven thermometer boundaries
included, so edge_errors is the test of the design review's finding L8
for rising codes at one strobe phase. Falling codes and other phases are
not run. The deck bench/dqs_delay.sp is removed.

The runs below were made on 20 December 2026 with ``signoff sim
signoff/readeq.toml dqs_delay --corner NAME`` and at most four ngspice
processes, on a shared 8-core machine that other simulations kept loaded
(a load of about 10 during the fast run). The deck's figures at typical and
slow are those of its runs of note 23. At fast the deck of the previous
commit was run once with ngspice on the corner files of the CI run of
e8fd0fa, whose cells are unchanged, in 24.6 CPU-minutes. The steps are
compared code by code for clk_e and clk_o, and the ranges for each half.

==========================  ==================  ==================  ==================
Figure                      Typical             Slow                Fast
==========================  ==================  ==================  ==================
Largest step difference     0.94, 1.24 ps       0.50, 0.80 ps       1.16, 1.25 ps
Range difference            3.47, 3.49 ps       2.64, 2.09 ps       4.06, 3.91 ps
range_ps (deck, sweep)      1477.9, 1481.4      1931.4, 1933.5      1145.9, 1150.0
max_step_ps                 14.05, 13.56        22.03, 21.39        11.47, 11.11
min_step_ps                 8.15, 7.80          12.86, 13.16        2.83, 2.17
step_typ_ps                 11.64, 11.66        15.21, 15.22        9.02, 9.05
dcd_ps                      2.72, 5.30          13.31, 6.48         4.05, 9.66
edge_errors (sweep)         0                   0                   0
CPU, wall (min)             24.7, 7.8           24.5, 8.5           30.1, 11.9
==========================  ==================  ==================  ==================

The sweep's absolute delays are 0.3 to 12.6 ps below the deck's, because
the deck drives the line through two inverters and loads the clocks with
replica pins, and the sweep drives it from CK through 50 ohm and loads it
with the quad. That also moves dcd_ps, which has no row. A corner now costs
25 to 30 CPU-minutes for the table with its anchors, against 15 to 19 for
the table of note 23 and 21 to 25 for the deck, so each corner saves
11 to 16 CPU-minutes. The aim of 20 CPU-minutes and 6 minutes of wall time
is not met. The sweep runs hold 390 to 400 ns of transient at 5 ps, and
with four processes the wall time is set by the CPU time.

36. Mirror gates started near their ripple, not adopted
=======================================================

Two operating points at code 16 and typical, one with the bench clock held
low and one with it held high, put every dac6 mirror gate at the same
voltage to 0.01 mV (999.92 mV on mir_n, 1360.57 mV on mir_p), because the
gates are set by their diodes alone. Their mean is the operating point
itself, so it cannot shorten the settling of note 28. A 40 ns transient
started from it showed the cause. Each clock edge kicks the gates through
the Cgd of the output devices, and in the phase of t = 0 (bench clock low)
the settled even gates sit 20.4 and 25.6 mV above their DC level and the
odd gates 22.5 and 28.1 mV below it. A transient that starts at the DC
level reaches that ripple with a time constant of about 10 ns.

A trial bench held the gates by .ic at their DC level plus the offsets
learned at the end of the nearest code's transient (alterparam and a reset,
about 5 s each), measured the mission table in one session, and searched
each later code from cycle 4 instead of 8 and 24. At typical the gates
started 1.4 to 2.7 mV off their ripple. At slow they started up to 11.8 mV
off, because the offsets changed from 28.9 to 44.7 mV between codes 32 and 48.
Against the present schedule at ss_125C_1v71 the mission thresholds
moved by up to 10.9 mV (code 63, which kept the full warm-up) and by more
than 0.5 mV at every code but 24 and 32, for 751 CPU s against 844 CPU s.
The trial was dropped, and the schedule of note 28 is unchanged.

The present schedule also stopped where a search left +-400 mV, as did
the trial where it was run. These were mission code 63 (slicer 0) at
typical, training code 56 (slicer 0, vref_hi) at typical in the lane
bench, and training codes 63 (slicer 0, vref_hi) and 0 (slicer 2, vref_lo)
at slow. The tables were then narrowed to the codes that the search can
reach (note 33).

37. Model bench figures refused for its unread netlist
======================================================

In the clean-clone CI run of b2eea81 the lane bench measured the blocks and
trained the byte at every corner first, and the model bench read that
record. signoff refused the model bench's figures at every corner, because
the bench had never read the netlist that signoff wrote for it, so nothing
showed that the figures were of this circuit. A bench that reads the run's
shared blocks or strobe sweep now reads its own netlist and checks that
every subcircuit both netlists hold is the same as in the netlist the
record was measured on, and fails otherwise. No whole CI run has been made
with this change.

38. A 10 ps time step on the block decks and the lane, not adopted
==================================================================

The threshold tables, the strobe sweep and the lane transient were run once
at 10 ps instead of 5 ps at typical on 20 December 2026, from the corner
files and codes of the clean-clone CI run of b2eea81 (lane codes 45, 23, 45,
23 and delay code 29), and compared with that run's record. The mission
table was also run at 2.5 ps. None of the three cuts was taken.

The thresholds at the two steps agree near midscale and part at the ends of
the DAC, where the injected current is largest. The table below gives the
mission thresholds of slicer 0 (even half) and slicer 2 (odd half), in mV
about vref.

======  ========  ========  ========  ========  ========  ========
Code    Slicer 0                      Slicer 2
------  ----------------------------  ----------------------------
\       2.5 ps    5 ps      10 ps     2.5 ps    5 ps      10 ps
======  ========  ========  ========  ========  ========  ========
8       -212.84   -212.36   -215.94   -211.11   -211.11   -214.88
16      -132.19   -132.98   -133.01   -132.37   -132.37   -134.64
24      -63.33    -63.34    -62.58    -63.41    -63.42    -64.18
32      3.03      3.03      3.02      2.35      2.35      2.35
40      72.17     72.16     71.54     71.49     71.49     72.28
48      154.46    156.02    156.31    153.11    153.80    159.25
56      274.48    274.18    282.38    269.87    270.41    283.90
======  ========  ========  ========  ========  ========  ========

At 10 ps the mission table moved by up to 13.5 mV (code 56) and the
training table by up to 9.3 mV (code 52 on vref_hi), against a search
resolution of 1 mV. Between 5 and 2.5 ps no code moved by more than
1.6 mV (code 48), so the 5 ps tables stand. The whole table job cost
1305 CPU s at 10 ps against 2961 CPU s at 5 ps in the CI run.

The strobe sweep at 10 ps kept every step within 0.2 ps (largest step
13.56 against 13.57 ps, smallest 7.85 against 8.04 ps), but every delay of
the table moved later by 4.9 to 6.5 ps on average and by up to 8.0 ps,
which is half a delay step and moves the model's sampling instants by as
much.

The lane transient at 10 ps gave the same bits (0 errors in 144) and
energy (3.586 against 3.584 pJ/bit), an eye of 273.3 against 277.2 mV,
early and late eyes of 202.4 and 127.2 against 194.4 and 136.3 mV, and an
eye centre of -1.60 against -0.96 codes. The early and late eyes and the
eye centre moved by more than the 5 mV and half a code to which design
note 17 states them.

In the same runs the aperture was found in the mission table's code-32
transient instead of a session of its own, and matched the separate
session's to 1 fs, with every threshold of codes 32 and 40 the same. That
change was taken. It saves one session of about 170 CPU s at every corner.

39. Duty-cycle error of the strobe table at the slow corner
===========================================================

In the clean-clone CI run of b2eea81 the model bench put the byte's worst
margin at slow at 0.324 UI (DQ 2) and that of DQ 0 at 0.357 UI, against
the specification's 0.35 UI. At the trained codes the strobe table placed
clk_o early against clk_e by 21.1 ps at slow (code 10), 14.3 ps at typical
(code 29) and 12.8 ps at fast (code 105). Most of that error is at the DQS
pads and not in the strobe path.

The table's anchor drives DQS through the channel from a long differential
low and measures the strobe's third edge pair into the line. The step in
the mean of the pair reaches the pads through the slow tail of the lossy
channel, and the differential crossings settle over about five periods.
At slow the high phase at the pads is 147, 55, 18, 5 and 1 ps short on the
first whole pulses, and dqs_rx does not switch on the narrower pulse ahead
of them (note 4). The anchor's pair is the one 18 ps short. The table
below splits the error of that pair and of a settled pair by stage, from
DQS-fed runs of the strobe path at the trained code held for twelve
periods, with the nodes between the stages saved. A negative value is a
short high phase, which places clk_o early.

==================  ================  ================  ================
Stage (ps)          Slow, code 10     Typical, 29       Fast, 105
                    anchor, settled   anchor, settled   anchor, settled
==================  ================  ================  ================
DQS pads            -18.3, 0.0        -13.4, 0.0        -14.6, -0.1
dqs_rx              +5.6, +3.4        -0.2, -1.2        -2.0, -2.3
dqs_delay           -8.9, -8.8        -2.9, -3.1        +0.4, 0.0
clk_gen             +0.6, +0.5        +2.2, +2.2        +3.1, +3.1
Total               -21.0, -4.9       -14.3, -2.1       -13.1, +0.7
==================  ================  ================  ================

The settled totals alternate by up to 0.7 ps from pair to pair with the
deser dividers, and their means are -4.8, -2.0 and +0.8 ps. The three
cells together stay within the 5 ps of the architecture's link budget
(section 2) at the trained codes. Across the codes, with the delay line's
change taken from the sweep, the settled error runs from -4.2 to -7.7 ps
at slow, over 5 ps at 115 of the 128 codes, from -1.2 to -2.3 ps at
typical and from +0.2 to +1.7 ps at fast. Within dqs_delay the input
buffer alone takes 3 to 6 ps off the high phase at every corner, and the
line itself moves from -4.4 ps at slow to +2.7 ps at fast.

Each estimate below moves the clk_o columns of the CI record's table by
one amount, so that the error at the trained code becomes the one stated,
retrains the byte with readeq.logic.train as the lane bench does, and
takes lane.byte_margin and model.margin. At fast DQs 4 and 6 find no window in every case, so only
DQ 0 is given there.

=================================  ==============  ==============  =========
Table error at the trained code    Slow (worst,    Typical         Fast
                                   DQ 0)           (worst, DQ 0)   (DQ 0)
=================================  ==============  ==============  =========
As measured (anchor)               0.324, 0.357    0.357, 0.367    0.377
Pads' error alone (-18.3 ps)       0.328, 0.361
Settled pair (mean)                0.365, 0.383    0.377, 0.387    0.399
None                               0.367, 0.391
=================================  ==============  ==============  =========

With the CI run's trained codes kept, the settled pair gives 0.350 and
0.383 UI at slow. No cell was changed. An ideal dqs_rx, dqs_delay and
clk_gen would raise the byte's worst margin at slow by 0.004 UI, and the
row needs 0.026 UI. The rest depends on which strobe edge the table stands
for. The drivers and the channel behave as a DDR5 DQS pair does in this
respect, because complementary drivers on matched lines leave 0.1 ps at
settled pads, and a read strobe that starts a burst from a static
differential low after a short preamble carries the same error on its
first edges. The lane bench runs its strobe from the start of the
transient and sees settled edges, and the bathtub is a figure of a
stationary stream, while the table gives every bit the anchor's early
edge.

The table also pairs each clock edge with the pad crossing and the launch
one strobe period ahead of those that caused it, because the pulse that
dqs_rx skips is still counted. Its pad and launch columns are therefore
1.25 ns long. The pad columns also carry the error of the earlier pulse,
and put clk_o 34.0 ps late at slow where the path from the pads puts it
2.7 ps early. Moving all four columns by one period in the CI record at
slow left the byte's worst margin at 0.324 UI, while DQ 0 trained to
other codes (39 and 15, centre -5) at 0.381 UI.

The strobe-path runs were made on 20 December 2026 with ngspice on the
corner netlists of the CI run, at a 5 ps step, 4.5 CPU-minutes each. The
estimates were made on the same day from the CI run's records of
ss_125C_1v71, tt_25C_1v80 and ff_n40C_1v89.

40. Slicer deck on its own transient card
=========================================

The slicer deck typed its transients in the control block (tran 10p 2.8n
for each of the 170 threshold halvings, tran 2p 26.8n for the resolve run),
so it ran without the breakpoint floor of note 25. It now holds the card
.tran {tstep} {tstop} with the parameters at 10 ps and 2.8 ns, and each
halving sends `run`. Before the resolve run, alterparam sets them to 2 ps
and 26.8 ns and a reset reloads the circuit. The reload drops every alter,
and the resolve section sets all of its sources again.

The first form set the floor in the control block, as the other decks do.
On a small RC deck with two source corners 1e-18 s apart, the run before
the reset merged the corners and the run after it stepped to both, because
the reset drops every option set by the `option` command. The floor is
now the card .options minbreak=1e-15, which the reload reads again. Both
cases are in tests/test_breakpoints.py.

The runs below were made on 20 December 2026 with `signoff sim
signoff/readeq.toml slicer --corner NAME` (schematic). The typed column is
the previous deck with a log line added for each threshold search. At
typical the two logs agree line for line apart from the reload messages:
the same 171 transients with the same point counts (313 a halving, 13936
for the resolve run), the same 17 thresholds to 10 uV and every measured
value to seven digits. The table lists the printed figures.

=====================  ===========  ===========  ===========  ===========
Figure                 Typical,     Typical,     Slow,        Fast,
                       typed tran   card         card         card
=====================  ===========  ===========  ===========  ===========
resolve_ps             266.484      266.484      357.478      204.986
lsb_mv                 7.80908      7.80908      8.33691      7.41602
lsb_hi_mv              9.85303      9.85303      10.3584      8.69629
lsb_lo_mv              6.36035      6.36035      7.58447      6.18066
dnl_max_lsb            0.05146      0.05146      0.162469     0.0408217
offset_32_mv           1.9043       1.9043       1.25977      3.60352
mux_data_ps            128.11       128.11       137.569      101.96
mux_select_ps          117.66       117.66       145.93       89.89
clock_to_mux_ps        349.704      349.704      359.428      263.224
power_uw               1397.09      1397.09      1252.6       1585.7
CPU (s)                480          463          412          464
=====================  ===========  ===========  ===========  ===========

The slow figures are those of the CI run of e8fd0fa in note 32. At fast
the resolve time and the DAC step meet the slow corner's 450 ps and the
typical corner's 7 to 9 mV, which the rows slicer_resolve_all and
dac_lsb_all now hold at every corner.

41. Strobe table timed from a running strobe
============================================

Note 39 found that the strobe table placed every bit on the third edge pair
of a strobe started from its parked state, whose high phase at the pads is
still 18 ps short at slow, and that each clock edge was timed from the
launch and pad crossing one period ahead of those that caused it. The table
now takes the pad crossing behind each edge at the line input as the last
one ahead of it, with its launch, and both anchors measure the eighth pair,
past the pads' start-up. The sweep's relative delays are unchanged.

The DQS-fed anchor was run again at each corner on 20 December 2026 with
the corner files of the clean-clone CI run of b2eea81. The table below
gives clk_o against clk_e from their launches at code 0.

==================  ==============  ==============  ==============
Anchor              Slow            Typical         Fast
==================  ==============  ==============  ==============
Third pair (ps)     -20.5           -14.2           -13.0
Eighth pair (ps)    -4.0            -1.6            +0.1
==================  ==============  ==============  ==============

With the new anchor put into that run's tables, the byte was trained again
on the link model (readeq.logic.train on the run's records). The worst DQ's
margin at slow rose from 0.324 to 0.366 UI and DQ 0's from 0.357 to 0.373
UI. At typical they are 0.377 and 0.381 UI. At fast DQ 0 gives 0.397 UI,
and DQs 4 and 6 still find no window. The trained delay codes moved to
another window of the line (91 at slow, 81 at typical, 108 at fast),
because the windows repeat every UI over a range of two to three UI.

The first edges of a burst that starts from a parked strobe keep the
short high phase of note 39 (147, 55 and 18 ps on the first whole pulses
at slow). The link model does not estimate the bits that they strobe.

42. Every block at the crossed corners
======================================

The dqs_delay bench was run once outside CI at each of the four crossed
corners on 20 December 2026, with ``signoff sim bench/cross_corners.toml
dqs_delay --corner NAME`` on the schematic and two ngspice processes. With
the ODT deck of note 21 and the slicer bench of note 32, every block that
has a bench has now been run at the crossed corners. The table below gives
each block's shortest bench and its result there. The deser has no bench of
its own and runs only in the lane, which was not run at the crossed
corners. It is a clock load in the strobe anchor, where nothing of it is
judged.

=======================  ====================  =============  =============  ==================  =================
Block                    Bench and figure      ss_n40C_1v71   ff_125C_1v71   tt_25C_1v80_rchigh  tt_25C_1v80_rclow
=======================  ====================  =============  =============  ==================  =================
dq_pad, odt              ODT deck, ODT (ohm)   47.39          50.42          54.18               41.55
                         ODT deck, centre      -71.47         -52.76         -4.61               14.10
                         error (mV)
slicer_quad              slicer bench,         failed         262.5          266.5               266.9
                         resolve (ps)
vref_gen, dac6,          slicer bench, DAC     none           5.62           6.41                10.13
dac_bias                 step (mV)
dqs_rx                   dqs_delay bench,      failed         passed         passed              passed
                         DQS anchor
dqs_delay                dqs_delay bench,      1737.9         1480.4         1481.4              1481.4
                         range (ps)
clk_gen                  dqs_delay bench,      0              0              0                   0
                         edges lost or added
deser                    none                  not run        not run        not run             not run
=======================  ====================  =============  =============  ==================  =================

The delay line's figures are listed below with the limits of the
specification and of the project, whose range limits apply at fast alone.
The runs were made one after another, starting at 19:17, 19:34, 19:49 and
20:02 UTC, on a shared 8-core machine whose load from other simulations was
7 to 10.

==========================  ===============  ============  ============  ==================  =================
Figure                      Limit            ss_n40C_1v71  ff_125C_1v71  tt_25C_1v80_rchigh  tt_25C_1v80_rclow
==========================  ===============  ============  ============  ==================  =================
range_ps                    625, 1015        1737.9        1480.4        1481.4              1481.4
max_step_ps                 25               16.76         13.45         13.56               13.56
min_step_ps                 0                7.17          6.61          7.80                7.80
step_typ_ps                                  13.68         11.66         11.66               11.66
dcd_ps                                       9.89          1.85          5.30                5.30
edge_errors                 0                0             0             0                   0
CPU, wall (min)                              27.5, 14.7    25.2, 14.1    23.6, 12.8          24.5, 12.9
==========================  ===============  ============  ============  ==================  =================

The line meets every row at all four corners, at slow and cold on the kept
waves described below. The range lies between the 1150 ps of fast and the
1933 ps of slow in note 35, and the smallest step of fast and hot (6.61 ps,
codes 31 to 32) is well above the 2.17 ps of the fast sign-off corner. The
line, clk_gen and the quad hold no kit resistor or capacitor, so the two RC
corners gave the same sweep, equal to that of typical in note 35 in every
printed digit. Only the code-0 anchor moves there, through the bias
resistor of dqs_rx and the ODT legs. At both it agreed with the CK-fed
anchor within 0.25 and 0.70 ps.

At ss_n40C_1v71 the bench stopped with ``strobe_dqs: 0 line rising edges, 3
needed``. DQS reached the pads with a differential swing of +-0.45 V about
a common mode of 1.19 V, and dqs_rx held the strobe low throughout. The
CK-fed anchor through the receiver's calibration leg and the four line-fed
sweep runs finished. Their kept waves were read again with the bench's own
functions, each deck generated anew and compared equal to the one run,
which gives the figures in the ss_n40C_1v71 column. The same reading of the
fast and hot run gave its printed figures exactly.

The cause is the headroom of dqs_rx. The diode loads of its preamplifier
hold the outputs below VDD less the PMOS threshold, and the mirror
amplifiers after it have NMOS inputs. At slow and cold the PMOS threshold
is 0.86 V and the NMOS threshold 0.82 V. The two thresholds alone take
1.68 V of the 1.71 V supply and leave the second stage no overdrive and its
tail no drain voltage. The operating points below were taken on dqs_rx
alone with both pads at 1.19 V.

================  ===============  ===============  ===============  ===============
Corner            Preamplifier     Second-stage     PMOS load        Second-stage
                  output (V)       Vth (V)          Vth (V)          tail (uA)
================  ===============  ===============  ===============  ===============
tt_25C_1v80       0.768            0.751            0.651            16.0
ss_125C_1v71      0.792            0.705            0.526            17.2
ff_n40C_1v89      0.798            0.776            0.692            24.2
ss_n40C_1v71      0.535            0.820            0.864            0.022
================  ===============  ===============  ===============  ===============

With the recorded pad waves, the preamplifier outputs moved between 0.39
and 0.82 V, and the tail nodes of the mirror amplifiers stayed at 24 mV or
less. Their outputs swung 0.24 to 0.87 V and 0.70 to 1.33 V and never
flipped the cross-coupled pair. An operating point with the pads 0.4 V
apart flips the receiver either way, so it keeps its sign at DC and fails
by its speed at 800 MHz. The same waves at twice the swing, and at common
modes of 1.0 and 1.4 V, also failed, because the preamplifier outputs
cannot rise past VDD less the PMOS threshold. The far-end driver, whose
legs follow the supply as in note 21, is therefore not the cause. On slow
transistors at -40 C, with the waves scaled to the supply, the receiver
failed at 1.80 V and toggled at 1.89 V.

Neither failure at slow and cold is mended (the slicer of note 32 and
dqs_rx here). dqs_rx needs another second stage, for example with PMOS
inputs, or preamplifier loads that leave the NMOS pair its threshold.
Either moves the strobe's delay and duty cycle at every corner, so the
circuit is unchanged and the sign-off corners were not run again.

43. Coarse sweep without a window at fast
=========================================

In the clean-clone CI run of b2eea81, DQs 4 and 6 of the model byte found
no window in the coarse sweep at ff_n40C_1v89. They stayed at the default
delay code 64, learnt h1 of -6 codes there and set their window and level
flags, while the other six DQs trained. The coarse sweep runs with the DFE
off and every slicer at its offset code, so it decides at vref. The
uncalibrated ODT puts the data centre 65 mV above vref in the model at fast,
and the plain eye at vref is then -8.4 mV at its best delay code. Only one
PRBS7 pattern fails there, a zero after three ones (1110), which the tail
of the ones leaves 2.9 mV above vref on the even half and 4.2 mV on the odd
half with the worst crosstalk. The same pattern keeps 61 mV against a
threshold at the data centre, where the plain eye is 93.7 mV. A model run
of the checker's rule with the record's offset codes found no more than
three zero-error codes in a row on either eye of a DQ, and none on some
eyes, with 3 to 18 errors in 32 words at the codes beside them, so whether
a DQ found a window at all was a matter of the noise.

The coarse sweep now runs once for each centre term of the SCAN register,
0, +4, -4, +8 and -8 codes by default, with the DFE still off and no tap
learnt. This is the threshold and strobe search of DRAM read centring. The
pass rule is unchanged (no error in any word), and each DQ keeps the widest
complete window and its centre term, moves to that window's middle and holds
the centre term until the first adaptation replaces it, so the checker also
locks against it. A pass in which every code passes puts the whole line
inside the eye, and the DQ is then flagged even if another centre term
closes a window on the line, so the logic case no_window keeps its meaning.
Each pass starts from the nearer end of the line, so the strobe is not
walked back between passes. In the logic case start_96_ss the coarse sweep
took 123 us instead of 37 us.

The byte was trained again with this logic on the blocks of each corner of
that run (readeq.logic.train with lane.BYTE, 20 December 2026) and each DQ's
margin was taken with model.margin at its own codes, offsets and skew, as
lane.byte_margin does. The results are listed below, the CI record first.

==========================  ==============  ==============  ==============
Figure                      tt_25C_1v80     ss_125C_1v71    ff_n40C_1v89
==========================  ==============  ==============  ==============
Centre term (codes)         none, 0         none, -4        none, +8 or +4
Window flags                0, 0            0, 0            2, 0
Level flags                 0, 0            0, 0            2, 0
Training (us)               75.0, 163.6     58.4, 146.6     133.2, 168.8
Margin DQ 0 (UI)            0.367, 0.361    0.357, 0.351    0.377, 0.366
Margin DQ 1 (UI)            0.393, 0.393    0.358, 0.354    0.390, 0.390
Margin DQ 2 (UI)            0.378, 0.366    0.324, 0.345    0.359, 0.358
Margin DQ 3 (UI)            0.385, 0.361    0.357, 0.353    0.382, 0.381
Margin DQ 4 (UI)            0.365, 0.372    0.364, 0.360    0.000, 0.350
Margin DQ 5 (UI)            0.388, 0.368    0.350, 0.350    0.374, 0.385
Margin DQ 6 (UI)            0.371, 0.390    0.349, 0.378    0.000, 0.351
Margin DQ 7 (UI)            0.357, 0.378    0.343, 0.371    0.374, 0.381
Worst margin (UI)           0.357, 0.361    0.324, 0.345    0.000, 0.350
==========================  ==============  ==============  ==============

The logic case closed_plain_ff moves the data centre of the fast case blocks
36 mV further up, which closes the plain eye at vref to -7.7 mV. Run with the
logic of b2eea81 it set window flags on DQs 0, 2, 4 and 7. The logic bench
with the new logic (`READEQ_SLOTS=2 .venv/bin/python -m readeq.logic`,
20 December 2026) gave 2 failures of 17 cases and no unknown output bits.
closed_plain_ff trained every DQ without a flag but missed on DQ 6's h1
(5 codes against 6.41), whose final delay code lies 0.038 UI from the
model's centre, where the model gives 6.0 codes. start_96_ss missed on DQ 4's
delay code (25 against 27, 0.051 UI against 0.05). Over the 96 DQs of the 12
cases that train normally or set a flag, the delay code lay 0.0247 UI rms
from the model's centre and h1 0.685 codes rms from the model's value,
against 0.0236 UI and 0.704 codes over the same cases with the logic of
b2eea81, which missed none of them. Both misses therefore come from the existing spread of the fine
centring and the adaptation, and they stay in the bench as listed misses.

44. Applied thresholds at a code outside the inner span
=======================================================

A lane bench at slow on 20 December 2026, with the DQ pad repair of a
parallel branch, trained codes 41, 15, 41, 15 and stopped in the
measurement at those codes. Slicer 3's bracket at code 15 was still
1.09 mV wide after the search's six passes, against the 1 mV resolution.
With more passes allowed, its aperture search then stopped because the
slicer decided 0 at 33.64 ps and 1 at 30.79 ps, which the search took for
an error because it allowed only 1 ps of crossing in time. At code 15 the
slicer has little overdrive from a 20 mV step and resolves slowly, as the
tables found at the end codes (note 33).

A search now has up to ten passes. It stops as soon as every bracket is
within the resolution, so a search that needed six or fewer gives the same
result. The applied thresholds use the tables' allowance for crossed
decisions at each slicer's own code (1 mV inside codes 16 to 48, 5 mV
outside), and the aperture search allows its decisions to cross by its
4 ps resolution. The same measurement on that branch's corner files then
gave thresholds of 87.7 and -126.4 mV and apertures of 23.7, 29.4, 23.6 and
32.2 ps for the four slicers in 226 CPU s.

45. Secondary ESD in front of the slicer inputs
===============================================

The four lvt input gates of the quad sat directly on the pad behind the two
primary diodes. dq_pad now has a port din for the protected node, fed from
the pad through a kit poly resistor (res_generic_po, 2 um by 4 um, about
96 ohm) and clamped by a pair of small secondary diodes (2.25 um2 each).
The quad and its 20 fF route hang on din, while the ODT, the reference's
calibration shunt and the channel stay on the pad. The DQS pads use the
same cell with din left open, as before their own repair.

The pad capacitance is held at its former value. An AC check of the cell
alone at typical, with the pad at 1.27 V, gave 131.1 fF for the old cell
(81.1 fF of primary diodes and 50 fF of metal). The secondary pair adds
4.0 fF and the poly body an estimated 1.2 fF, so the primary diodes were
cut from 49 to 45.8 um2, which gives 131.0 fF. With the ODT, the shunt,
the route and the quad this is the 200 fF of the specification. The
resistor and din form an RC of about 4 ps.

The pulse responses, the threshold searches and the lane's eye still read
the pad, and the aperture is timed from the pad's own crossing, so the
RC at din lies inside the measured aperture.

46. Word clock one phase after the dividers
===========================================

In the deser, quarter changes two flop delays after clk_n, and the word
edge taken from it through one inverter reached the word registers about
one gate delay after retimed, retimed1 and retimed0 had changed. quarter
is now retimed by a plain deser_flop on late_n (clk_n inverted three
times), and the word registers load from that flop's output. The dividers
still start in the state the supply ramp leaves them in.

The lane bench prints word_setup_ps, the smallest time over both segments
and both deser from the last mid-rail crossing of any word register input
(shift3 to shift1, retimed, retimed1, retimed0) to the rising edge of
load_bar that takes it, for edges after the lead-in. A deser-only check
deck at the slow corner, outside the project, placed the word edge 1.10 ns
after clk_n, with 737 ps of setup to retimed and 315 ps before shift1 next
changes. The lane transient at the slow corner gave the figures below. It
was run outside signoff on 20 December 2026 from the blocks and training
of the failed run of note 48 (strobe code 10, slicer codes 41, 15,
41, 15), so the eye figures, which need the applied thresholds, were not
computed. The same transient was run on the cells of commit 5457462,
before both repairs, at that run's codes (40, 16, 40, 16 and 10) with the
new measurement. The typical and fast corners were not run.

=========================  ===========  ===========  ============
Figure                     New cells    Old cells    README, slow
=========================  ===========  ===========  ============
Errors, in bits compared   0 in 144     0 in 144     0 in 144
Energy (pJ/bit)            3.145        3.114        3.11
word_setup_ps              726          254          not printed
=========================  ===========  ===========  ============

The old word edge therefore had 254 ps of setup at slow in the lane, more
than the single gate delay estimated from the netlist, and the new one
has 726 ps.

47. Word flop clocked on clk missed its edge at slow
====================================================

The word flop was first clocked on clk, one UI after clk_n. In the
deser-only check deck at the slow corner quarter fell only 147 to 156 ps
before clk rose, and the flop missed every other falling edge of quarter,
so load_bar rose at intervals of 6.2 and 3.8 ns instead of 5 ns and words
of the wrong length were loaded. Clocking the flop on late_n gives quarter
the three inverter delays of the retiming clock as extra setup.

48. Applied thresholds not bracketed at the slow corner
=======================================================

`signoff sim signoff/readeq.toml lane --corner ss_125C_1v71` was run once
on 20 December 2026 at commit eb2a307. The blocks and training finished,
and the training set slicer codes 41, 15, 41, 15 and strobe code 10
(40, 16, 40, 16 and 10 in the README's slow column). The bench then
stopped in the search for the applied thresholds, because slicer 3
(code 15) ended its six passes with a bracket of -127.20 to -126.11 mV,
wider than 1 mV. No lane figure was printed.

The search was repeated outside signoff with its levels logged. The pad
landed about 1 mV above its aim on the odd half in three of the last four
passes (-125.7 mV against about -126.7 mV). The bench corrects its aim by
the mean miss of the previous run, and that mean is pulled by the first
slot of a run and by the slot after the pad's 210 mV move between the two
slicers' levels, both of which miss by about 1.1 mV. The old cells showed
the same misses at codes 41, 15, 41, 15 but happened to close every
bracket, and the new cells closed every bracket at codes 40, 16, 40, 16.
The search is therefore marginal at these codes rather than broken by the
pad. The same runs show the thresholds moved by the input network at
slow. Code 41 read about +87 mV against +80 mV with the old cells, and
code 15 about -126.5 against -130.1 mV. The cause of that shift was not
isolated. The search was then given more passes and the tables' allowance
for crossed decisions at each applied code (note 44).

49. Poly loads in the DQS receiver's preamplifier
=================================================

Note 42 found that dqs_rx passed no DQS edge on slow transistors at -40 C
and 1.71 V, because the diode loads of its preamplifier held the outputs
below VDD less the PMOS threshold and left the NMOS pairs of the mirror
amplifiers no overdrive. The same starved second stage set the receiver's
delay at the other corners too, where its tails sat in their linear
region with 55 to 190 mV across them.

The diode loads are replaced by two kit poly resistors (xhigh_po, 0.35 by
1.5 um, about 7 kohm) of the same kind as the bias resistor. The drop
across each load is then the tail current, set by the bias resistor, times
a resistor that moves with it over temperature and process, and the
preamplifier outputs rest 0.45 to 0.6 V below VDD at every corner. The two
mirror amplifiers are kept and their tails cut from five to three times
the reference, which holds the receiver's delay and supply current near
those of the diode-load design at typical. The PMOS of the output buffer
and of its dummy went from 2.3 to 1.5 um to restore the duty cycle, which
the new stages with the old buffer had lengthened by 17 ps at typical.
The ports, the bias and the CK select are unchanged.

The operating points below were taken on dqs_rx alone with both pads at
1.19 V, with the old design in brackets.

================  ===============  ===============  ===============  ===============
Corner            Preamplifier     Second-stage     Second-stage     Second-stage
                  output (V)       tail node (V)    Vth (V)          tail (uA)
================  ===============  ===============  ===============  ===============
tt_25C_1v80       1.278 (0.768)    0.446 (0.055)    0.813            29.5 (16.0)
ss_125C_1v71      1.245 (0.771)    0.433 (0.074)    0.767            26.4 (16.1)
ff_n40C_1v89      1.309 (0.824)    0.478 (0.077)    0.830            32.7 (26.9)
ss_n40C_1v71      1.257 (0.535)    0.356 (0.000)    0.883            25.4 (0.022)
ff_125C_1v71      1.202 (0.901)    0.465 (0.191)    0.703            28.4 (35.9)
================  ===============  ===============  ===============  ===============

Short decks of dqs_rx alone were run at eleven corners, with the pads
driven through 40 ohm and 0.5 pF by 60 ps edges at 800 MHz, a swing of
+-0.45 V differential about 1.19 V, and the receiver loaded by dqs_delay
at code 0 and 8 fF of wire. The table gives the delay from the pad
crossing to the strobe's rising and falling edges, the strobe's high phase
less half a period, averaged over the last five of ten periods, and the
mean supply current of dqs_rx and the line over the last six, with the old
design in brackets.

====================  ========================  ================  ================
Corner                Delay, rise and fall      High phase less   Supply (uA)
                      (ps)                      625 ps (ps)
====================  ========================  ================  ================
tt_25C_1v80           492, 494 (479, 480)       +2.2 (+1.0)       1234 (1212)
ss_125C_1v71          598, 601 (576, 581)       +3.3 (+4.8)       1204 (1189)
ff_n40C_1v89          413, 411 (366, 366)       -1.8 (+0.2)       1266 (1251)
ss_n40C_1v71          594, 589 (no edge)        -4.9              1124
ff_125C_1v71          463, 468 (395, 405)       +4.4 (+9.6)       1220 (1223)
ss_n40C_1v89          507, 506 (669, 658)       -1.4 (-10.5)      1278 (1251)
ff_n40C_1v71          476, 472 (540, 534)       -3.7 (-5.2)       1116 (1099)
ss_125C_1v89          532, 535 (455, 463)       +3.5 (+7.9)       1362 (1347)
ff_125C_1v89          417, 422 (347, 356)       +5.0 (+8.9)       1391 (1394)
tt_25C_1v80_rchigh    533, 535 (491, 493)       +1.6 (+1.9)       1219 (1200)
tt_25C_1v80_rclow     449, 451 (469, 469)       +1.6 (-0.1)       1247 (1227)
====================  ========================  ================  ================

The receiver now toggles at every corner, and its delay spans 411 to
601 ps against 347 to 669 ps before. It is 13 ps longer at typical, 21 ps
at slow and 46 ps at fast. The high phase stays within 5 ps of half a
period everywhere. The poly loads make the delay follow the resistor
corner, 84 ps apart between high and low. The supply current rose by
about 20 uA, because the second-stage tails now carry their 25 to 33 uA.

The dqs_delay bench was then run on 20 December 2026 with ``signoff sim
signoff/readeq.toml dqs_delay --corner NAME`` at the three sign-off
corners and with ``signoff sim bench/cross_corners.toml dqs_delay --corner
ss_n40C_1v71``, two runs at a time sharing four ngspice processes, on the
shared 8-core machine. Every row of the bench is met at the sign-off
corners. The line's figures come from the line-fed sweep, which holds no
part of dqs_rx, and equal those of note 35 and, at ss_n40C_1v71, those read
from the kept waves of note 42 in every printed digit. What changed is the
code-0 anchor, which the DQS pads now reach through the receiver at all
four corners.

==========================  ===============  ============  ============  ============  ============
Figure                      Limit            tt_25C_1v80   ss_125C_1v71  ff_n40C_1v89  ss_n40C_1v71
==========================  ===============  ============  ============  ============  ============
range_ps                    625, 1015        1481.4        1933.5        1150.0        1737.9
max_step_ps                 25               13.56         21.39         11.11         16.76
min_step_ps                 0                7.80          13.16         2.17          7.17
dcd_ps                                       5.30          6.48          9.66          9.89
edge_errors                 0                0             0             0             0
DQS anchor                                   passed        passed        passed        passed
Anchors apart (ps)                           0.99          1.40          0.76          1.58
CPU, wall (min)                              not timed     not timed     31.7, 18.6    30.4, 12.8
==========================  ===============  ============  ============  ============  ============

The strobe table's clk_o against clk_e, both from their launches, is given
below at code 0 and at the trained codes of note 41. The earlier figures
at code 0 are those of note 41, and those at the trained codes add the
line's own change from the same sweep. clk_e from its launch at code 0 is
4306.5 ps at typical, 5228.0 ps at slow, 3653.8 ps at fast and 4994.3 ps
at ss_n40C_1v71. No record of the earlier design holds the eighth-pair
anchor's absolute delays, so the change of the receiver's delay is taken
from the short decks above.

==================  ==============  ==============  ==============  ==============
clk_o less clk_e    Typical         Slow            Fast            ss_n40C_1v71
(ps)                code 0, 81      code 0, 91      code 0, 108     code 0, 91
==================  ==============  ==============  ==============  ==============
Poly loads          -0.7, -0.9      -5.5, -8.6      -1.7, -1.8      -7.2, -6.5
Diode loads         -1.6, -1.8      -4.0, -7.0      +0.1, +0.1      none
==================  ==============  ==============  ==============  ==============

The strobe's duty-cycle error moved by less than 2 ps at each sign-off
corner, 0.9 ps better at typical and 1.5 and 1.8 ps worse at slow and fast.
At slow it now exceeds the 5 ps of the architecture's link budget at code
0 as well as over most codes. The byte was not trained again on the new
tables, and the model and lane benches were not run.

50. Eye centre at slow and the logic fault in the CI of 2cff884
===============================================================

The clean-clone CI run of 2cff884 on 20 December 2026 ended in
SIGNOFF FAIL on two items. The lane passed with no error at every corner,
and the timing margin at slow was 0.372 UI for the worst DQ of the byte.
The transistor eye's middle lay -2.24 codes from the trained strobe code at
slow, against the project's row of two codes, with 245 mV 0.2 UI early and
126 mV late. It lay -1.17 and -1.18 codes away at typical and fast. A lane
run at slow of the same tree before the DQ pad, deser and dqs_rx repairs
(codes 10 and 40, 16, 40, 16) gave -0.91 codes, so the repairs or the codes
they led to moved the middle by about 1.3 codes. The cause was not
isolated, and the row stands in pending.

The planted LMS sign fault raised the logic bench's failures from 2 to
13, but signoff could not count it as caught, because the two listed
misses of note 43 already fail the row that the fault is aimed at. It
stands in pending until the misses are mended or the fault is aimed at a
row that passes without it.

51. Listed misses of the logic bench
====================================

The logic bench counted every case that missed its own tolerance in
failures. The two misses of note 43 (closed_plain_ff and start_96_ss)
therefore failed the row logic_failures without any fault, and the planted
LMS sign fault could not be shown caught (note 50). The listed misses are
now named in tests/cases/logic_listed_misses.txt, one case a line with its
reason. The bench reads the list before it builds, and it stops with an
error when the list is missing, when a line has no reason, or when it names
no case of the bench or one case twice.

A listed case that misses is printed as a listed miss with its reason and
its miss lines, and it counts in listed_misses alone. failures counts every
other case that misses and every case that could not run, listed or not.
A listed case that passes is printed with the words "take it off the list"
and counts in listed_passes. It fails nothing, because a case of the
project's own that begins to pass is no fault of the design, but the count
is printed in every run and the case should then leave the list. No case
tolerance was changed, and no case was removed or replaced.

The bench used to start as many case processes as the machine has cores,
while signoff runs every bench side by side on the same cores. It now starts
two at once by default (fewer on a one-core machine), and READEQ_SLOTS can
set another count. A value below 1 or one that is not an integer stops the
bench.

Three runs were made on 21 December 2026 with two case processes, while
other simulations shared the machine's 8 cores (load average about 7). The
CPU time is user and system time of the command and every process it waited
for, from /usr/bin/time. In the normal cases and the four start cases the
clean runs gave the training times of the clean-clone CI run of 2cff884.
The figures of each run are listed below.

==================================  =========  ========  =======  =======  ====  =====
Run                                 Tree       failures  listed   listed   Wall  CPU
                                                         misses   passes   (s)   (s)
==================================  =========  ========  =======  =======  ====  =====
signoff sim, bench logic            clean      0         2        0        386   743
signoff run, only logic_failures    clean      0         2        0        432   736
signoff run, only logic_failures    LMS fault  11        2        0        491   877
==================================  =========  ========  =======  =======  ====  =====

The first run was `signoff sim signoff/readeq.toml logic`. The other two
were `signoff run signoff/readeq.toml --only =spec --items=logic_failures -j 2`,
which is the call that the fault check makes in its patched copy, the last
in a copy of this tree with tests/faults/lms_sign.patch applied by
`patch -p1`. With the fault the row logic_failures failed at 11 against at
most 0, and it passed on the clean tree. With the fault, 13 of the 17 cases
missed, the normal cases with a time-out in LOCK, and only reset,
no_window, parked_in_calibration and parked_in_sweep passed. The fault
check itself (`signoff run --only faults`) was not run, because its clean
pass runs the whole spec check, with the lane and model benches at every
corner.

52. Slicer offset mismatch bench
================================

The slicer_offset bench measures one slicer of the quad with its own DAC
for each mismatch sample. The earlier trial on the quad's whole block deck
cost about 9.5 CPU-minutes a sample, so this bench holds only what sets the
offset and its trim: slicer_quad_strongarm loaded by its slicer_quad_latch,
one dac6 and dac_bias, in one ngspice session in pipe mode. The clock comes
from a 100 ohm source with 50 ps edges through two kit inverters, as in the
slicer bench. din is driven by a far-end source through 25 ohm and dq_pad,
with 28 fF of route. The latch outputs carry 8 fF for the observation flop
and 14 fF for the mux gate and its wire.

The reference is a source at the main tap (29/41 of VDD) behind the output
impedance of vref_gen at typical, 1409 ohm with 3.6 pF at the tap and
440 ohm of select switch with 7.3 pF at vref_e. These were read from an AC
run of vref_gen alone on 21 December 2026. The cell itself was left out,
because a 20.45 ns transient of the bench took 3.3 to 4.9 s with it and
1.2 to 2.8 s without it, in repeated runs on the shared machine.

Each sample runs the steps below, every transient starting from the
operating point.

1. Offset. din is searched at code 32. Each trial runs two clock cycles
   and reads the second decision at the latch output 60 ps before the next
   clock edge. The bracket starts at vref +-64 mV, widens to +-256 mV if
   the flip is outside, and is halved to 1 mV. The threshold is the middle
   of the last bracket, within 0.5 mV.
2. Trim. din is held at the operating point of vref_e through the far-end
   source. Each of the eight steps of the calibration logic runs 16
   decisions at its trial code and counts the ones. The steps follow
   rq_offset_cal exactly: codes 0 and 63 first, then six halvings of 0 to
   63, more than 8 ones of 16 taken as a code below the flip, the upper
   code of the bracket kept, and a code pinned at 0 or 63 flagged. A
   pytest case runs rq_offset_cal in Icarus at every flip from 0 to 64 and
   at 21 codes that split their bits 8 and 8, and compares its codes and
   flags with the bench's search.
3. Residual. din is searched at the trimmed code as in step 1, from
   vref +-16 mV. residual_mv is the distance of the threshold from vref.
4. DNL. The drain currents of the DAC's two output mirrors are read at
   the operating point at codes 28 to 36. The LSB is the mean step of
   their difference, and dnl_max_lsb is the largest step error.

A simulation error, a clock edge missing, a latch level between the
quarter rails or a flip outside the widest bracket ends the bench with a
non-zero exit.

The trim departs from calibration in the lane in two ways. The lane shunts
the pad to vref_gen's main tap with the far end and ODT off, while the
bench drives din to the same DC level through 25 ohm. The logic waits
8 settle words (64 decisions) after each code change and then counts one
decision in four over the next 64, while the bench starts each step from
the DAC's operating point at the trial code and counts 16 consecutive
decisions. The A/B below measures both.

The bench was run on 21 December 2026 with ``signoff sim
signoff/readeq.toml slicer_offset --corner tt_25C_1v80 -j 1``, which ran
the row's 20 samples one after another on one core of the shared 8-core
machine. The table gives each sample.

======  ===========  =====  ===========  ===========  ==========  ===========
Sample  offset_mv    Code   residual_mv  Signed (mV)  DNL (LSB)   LSB (nA)
======  ===========  =====  ===========  ===========  ==========  ===========
1       32.5         28     2.5          2.5          0.118       4266
2       2.5          32     2.5          2.5          0.079       4855
3       6.5          32     6.5          6.5          0.093       4395
4       7.5          32     7.5          7.5          0.056       4492
5       -5.5         33     0.5          0.5          0.067       4225
6       17.5         30     4.5          4.5          0.052       4294
7       -5.5         33     1.5          1.5          0.123       4467
8       5.5          32     5.5          5.5          0.063       4898
9       5.5          32     5.5          5.5          0.132       4048
10      8.5          32     8.5          8.5          0.037       4473
11      42.5         27     4.5          4.5          0.324       4376
12      31.5         29     7.5          7.5          0.172       4398
13      2.5          32     2.5          2.5          0.108       4355
14      -2.5         33     4.5          4.5          0.031       4461
15      10.5         31     2.5          2.5          0.117       4205
16      18.5         31     8.5          8.5          0.109       4860
17      28.5         29     3.5          3.5          0.063       4749
18      3.5          32     3.5          3.5          0.136       4967
19      23.5         29     3.5          3.5          0.068       4151
20      -0.5         32     0.5          -0.5         0.052       4410
======  ===========  =====  ===========  ===========  ==========  ===========

The worst residual is 8.5 mV (samples 10 and 16) against the
specification's 12 mV, and no code was pinned. The offsets at code 32 span
-5.5 to 42.5 mV. The DNL at codes 28 to 36 is at most 0.32 LSB. The LSB
of differential current spans 4048 to 4967 nA, about +-10 % between
samples, mostly from the mismatch of dac_bias, so a residual of up to one
step is 7.3 to 9 mV. Each sample ran 24 transients, 160 decisions and
23,200 time points. ngspice took 17.5 to 31.2 CPU s a sample and 476 CPU s
in all, and the whole signoff sim command 466 s of user and 29 s of system
time, 8.3 CPU-minutes for the 20 samples against the architecture's budget
of 15. The spread of a sample's CPU time comes from the shared machine,
because every sample ran the same number of points. A run of two samples
(``--samples 2``) on the final tree, whose bench lists no vref_gen, gave
samples 1 and 2 again in every printed figure.

The A/B against a slower method was run at typical on samples 10, 11 and
7 (the largest residual, the largest offset and the most negative offset)
on 21 December 2026, with a
variant of the bench outside the project. It placed vref_gen itself
behind the DAC and slicer in the deck, so the kit's mismatch draws of
those two fall as in the bench, and the DAC's current at code 32 agreed
with the bench deck's to 2 fA. Its trim shunted the pad to the main tap
through vref_gen's calibration switch with the far end open, and took
each step as the logic does, 128 decisions from the operating point with
16 observation bits taken one in four from the last 64. Its din searches
ran to 0.25 mV and read the last of 32 clocked decisions (40 ns), and the
residual was also read from two decisions from the operating point. Each
sample took 430 to 530 CPU s.

======================================  ==============  ==============  ==============
Figure                                  Sample 10       Sample 11       Sample 7
======================================  ==============  ==============  ==============
offset_mv, bench                        8.5             42.5            -5.5
offset_mv, 32 clocked decisions         8.125           43.125          -4.875
Trimmed code, bench                     32              27              33
Trimmed code, shunt and logic timing    31              27              33
Signed residual (mV), bench             8.5             4.5             1.5
Signed residual, from the op (mV)       -0.125          4.625           1.625
Signed residual, clocked (mV)           -1.125          2.875           2.125
======================================  ==============  ==============  ==============

On samples 11 and 7 both trims ended at the same code, and the residual
read from the operating point agreed within the bench's resolution. On
sample 10 the threshold at code 31 lay within 0.2 mV of vref. The bench
took 15 of 16 bits high there and kept code 32, while the shunted trim
took none of 128 high and kept code 31, so the residual fell from 8.5 mV to
1.1 mV. A flip this close to vref can go either way by a code, and the
residual then lies anywhere from about -1 mV to one step, as the logic's
rule gives in any case.

Clocked for 40 ns, the thresholds moved from those read at the operating
point, because the DAC's clocked current exceeds its DC current (the design
review, finding P4). The move was -1.75 mV at five codes below midscale
(about 4 % of the 43 mV injected), -1.0 mV at one code below and +0.5 mV
at one code above. It brings the residual of a positive offset towards
vref and adds to that of a negative one. The most negative offset of the
20 samples is -5.5 mV, one code, so every sample stays under 12 mV in the
clocked state too. A negative offset of about -40 mV would add about
2 mV, which the bench does not see. The A/B did not cover the other 17
samples.

Two earlier runs of 21 December 2026 are kept for the record. A first deck
held vref_gen itself with its calibration shunt and took 51 CPU s on one
sample, over the budget of about 45. A first run of the 20 samples with
the final deck and a bracket halved to 0.5 mV gave residuals of 0.25 to
8.25 mV (worst on sample 10) and took 9.1 CPU-minutes.

53. DFE loop to the retime edge of the real deser
=================================================

The slicer bench now times the DFE loop from each sampling edge through the
StrongARM, the SR latch and the mux to the retime edge of the deser that
loads the mux output. The loop closes when the mux output, which drives the
other half's select and its own retime flop, has settled one flop setup
ahead of that edge. The slack of a case is the retime edge (the deser's late
clock crossing mid-rail) less 60 ps less the last mid-rail crossing of the
mux output before the edge. The 60 ps is the setup of the architecture's
loop budget at slow, taken as it stands, because the deser flop's own setup
is not measured. The retime edge comes about 1 UI and three inverters after
the sampling edge, so the slack is much larger than a budget closed in one
UI would give. The bench prints loop_slack_ps, the smallest slack, and each
case's slack. A case whose mux output has no edge before the retime edge,
ends on the wrong value, runs through a slicer other than the one under
test, or (with positive slack) is retimed wrongly stops the deck with an
error. The project row loop_slack holds the slack at 50 ps or more at every
corner. mux_ps is the larger of the data delay (the selected latch's qb to
the mux output) and the select delay (one half's output to the other's, with
the even pair split).

Each of blocks 0 to 7 ends on one slicer 20 mV from its threshold after a
full-swing bit of the opposite value on the same slicer, as before, and the
other half's bit just before the test now selects the slicer under test in
its mux. Every slicer is therefore timed at 20 mV through its mux in both
polarities. Before, the up blocks of the upper slicers and the down blocks
of the lower ones ran through the partner slicer far from its threshold.

53.1 Two decks
--------------

Both deser cost far more than the quad. One 2.8 ns halving of the threshold
search at slow took 2.2 CPU-s with the deser as capacitors and 15 CPU-s with
both deser (five halvings of each on the same deck, sparse solver,
21 December 2026), so the 170 halvings would take about 43 CPU-minutes with
the deser in place. The searches therefore keep the capacitors, and the
resolve and loop run carries the deser. A single deck cannot switch between
them: a `.if` on a parameter makes ngspice evaluate every expression of the
kit's model files, and 45 RDL and metal-capacitor parameters that they name
are defined in no kit file, so the deck stops at load. The slicer bench is
therefore a command bench (readeq.slicer) that runs bench/slicer_threshold.sp
and then bench/slicer_loop.sp, one after the other, on the circuit of
bench/slicer.spice. The threshold deck prints the DAC figures and the
thresholds of codes 44, 20, 39 and 15, which the loop deck reads.

The deser first took the quad's own clocks, as in the lane. Their clock pins
slowed the edges at the quad, so the loop run no longer sampled with the
edges at which the threshold deck had found the thresholds, and the lower
slicers decided 20 mV inputs wrongly at typical (blocks 3 and 7 with the
former pattern, block 7 with the new one, 21 December 2026). That cause is
inferred and was not measured apart. The deser are now clocked by copies of
the quad's two clock drivers on the same sources, so the quad's clocks carry
the same load in both decks, and every block then passed at the three
corners.

53.2 Mux and latch trials
-------------------------

The trials below ran the loop deck alone at slow (ss_125C_1v71) at a 5 ps
step with KLU on 21 December 2026, with the deser on the quad's own clocks
and the thresholds typed from the day's run of the former deck. Times are
from the clock crossing at the quad, and the mux delay is from the selected
latch's qb to the mux output.

==  =============================================  ============  =========  =========  ================
No  Latch and mux                                  Clock to mux  Mux data   Mux        Result
                                                   (ps)          (ps)       select
                                                                            (ps)
==  =============================================  ============  =========  =========  ================
0   NOR latch, AOI22 (the cell as it stands)       352 to 476    80 to 128  not read   every block
2   direct drivers and weak keepers, pass gates    314 to 395    84 to 102  344        every block
    into an inverter
3   NOR latch with direct pull-ups, pass gates     370 to 416    95         226        every block
    into an inverter
4   NOR latch with direct pull-ups, two            359 to 402    107        141        every block
    tri-state inverters
5   as 3, pass gates straight onto the latches     none          none       none       blocks 0, 7 wrong
6   as 2 with stronger drivers, AOI22 with a       none          none       none       block 7 wrong
    buffered select
7   as 6 with the tri-state inverters              none          none       none       block 7 wrong
8   as 4 with an AOI22 and a buffered select       none          none       none       blocks 0, 7 wrong
9   as 4 with a buffered select                    none          none       none       blocks 0, 7 wrong
10  as 2 with the tri-state inverters of 4         none          none       none       block 7 wrong
==  =============================================  ============  =========  =========  ================

The pass gates of trials 2 and 3 put the mux load on the latch in its hold
phase, when only its keeper or NOR gate drives it, which made the select
path slow, and trial 5 joined the two latches of a pair while the select
moved. Trial 4 was then run in the whole bench at slow (sparse solver, 2 ps),
and slicer 3 decided block 7 wrongly. Every failure above came with the deser
on the quad's clocks, which section 53.1 shows to move the thresholds, so the
failures of trials 5 to 10 do not show those cells wrong, and none of the
trials was run again with the deser on their own clocks. No mux or latch
change is adopted: the cell is unchanged, and its mux stays at 80 to 128 ps
at slow against the 60 ps of the architecture's loop budget.

53.3 Figures
------------

The table lists the bench's figures from `signoff sim signoff/readeq.toml
slicer --corner NAME` (schematic) on 21 December 2026, one corner after
another, with the decks as committed (KLU in both, a 5 ps step in the loop
deck). The former column is the former deck's run at slow of the same day
(the figures of note 40). The CPU time is the whole bench's, with the
machine carrying other simulations.

=====================  ===========  ===========  ===========  ===========
Figure                 Slow,        Typical      Slow         Fast
                       former
=====================  ===========  ===========  ===========  ===========
resolve_ps             357.48       253.59       339.61       195.00
loop_slack_ps          not read     366.40       281.59       424.80
clock_to_mux_ps        359.43       355.14       475.50       266.64
clock_to_retime_ps     not read     773.84       808.73       748.92
mux_ps                 not read     104.30       128.16       82.12
mux_data_ps            137.57       104.30       128.16       82.12
mux_select_ps          145.93       86.37        108.35       65.20
lsb_mv                 8.33691      7.80908      8.33691      7.41602
lsb_hi_mv              10.3584      9.85303      10.3584      8.69629
lsb_lo_mv              7.58447      6.36035      7.58447      6.18066
dnl_max_lsb            0.162469     0.05146      0.162469     0.0408217
offset_32_mv           1.25977      1.9043       1.25977      3.60352
power_uw               1252.6       1398.94      1249.27      1587.63
CPU (min)              6.8          9.9          9.5          10.7
=====================  ===========  ===========  ===========  ===========

The former clock_to_mux_ps was the largest clock-to-mux time among the
blocks that its window admitted, which left out the slowest cases (finding
L3 of the design review). At typical the threshold deck gave lsb_mv,
lsb_hi_mv, lsb_lo_mv, dnl_max_lsb and offset_32_mv equal to the former
deck's to the printed digits (note 40), as they did at slow and fast, so
KLU in the threshold deck is taken as shown. The loop deck at 5 ps with KLU was compared only at slow,
on the deck with the deser on the quad's clocks and the former unchanged
quad: against 2 ps with the sparse solver, each block's resolve and
clock-to-mux time moved by 0.3 ps or less. That comparison was not repeated
at typical on the committed deck. resolve_ps is now measured with the deser
on the latch outputs and the new select bit before each test, so it is
lower than before at typical (253.6 against 266.5 ps).

The bench costs more than the former deck and more than the 10 CPU-minutes
for three corners that the architecture gives it. Its threshold searches are
unchanged apart from KLU, and the loop deck adds both deser. Cutting it
further (fewer loop blocks with two tests each, a longer step) was not
tried.

54. Threshold tables from DC currents and clocked gains, not adopted
====================================================================

The architecture (section 7) asks for the threshold tables as a product. Each
DAC's differential output current is read at every code by operating points,
and each slicer's threshold per unit of that current, with its intercept, is
taken from short clocked transients at two codes and checked at a third. The
product was built as product_tables() in readeq/quad.py and compared at
typical with the tables that thresholds() searches at every code. That code
is not kept in the project, because no bench uses it. It misses its own
check and the comparison by far more than 2 mV, so the lane and model
benches still use the searched tables. The runs are described below.

54.1 Runs
---------

Every run was made on 21 December 2026 on the quad's block deck of design
note 27, outside signoff, with the corner header of `signoff sim
signoff/readeq.toml odt --corner tt_25C_1v80` (and of the same command at
ss_125C_1v71) and the ten cell files of spice/ as the netlist. The searched
tables (A) came from thresholds() with its pool held to one thread by the
calling script. The first product runs (B) called product_job() for the
mission and the training references one after the other, with the check's
limit raised so that both finished, and searched codes 16, 48 and 32 in
that order. The final runs (C) were `python -m readeq.quad product`, which
runs both references side by side at the corner given by the SIGNOFF_*
variables, searches the check code first and exits non-zero on a failed
check. `python -m readeq.quad search` runs A the same way. The product was
not run at fast, and no lane or model bench was run.

The CPU times of ngspice in each run are listed below.

==========================  ==============  ==========  ==========  ==========
Run                         Corner          Codes       Points      CPU (s)
==========================  ==============  ==========  ==========  ==========
A, mission and training     tt_25C_1v80     7 and 11    258180      1921.0
B, mission                  tt_25C_1v80     16 48 32    36552       289.1
B, training                 tt_25C_1v80     16 48 32    51457       447.1
B, mission                  ss_125C_1v71    16 48 32    36597       304.5
B, training                 ss_125C_1v71    16 48 32    49403       365.7
C, mission and training     tt_25C_1v80     32 16 48    87482       775.0
C, mission and training     ss_125C_1v71    32 16 48    82067       787.3
==========================  ==============  ==========  ==========  ==========

A took 2056.6 s of wall time, against 2568 CPU s for the same tables in the
clean-clone CI run of 065b6b4, where 14 processes shared 8 cores. C took 450
and 459 s of wall time at typical and slow, and 778.8 and 788.7 CPU s for
the whole command. The operating points cost about 30 CPU s a reference,
128 of them at about 0.24 s each, and every clocked code about 80 CPU s on
the mission reference and 140 CPU s on the training references, where the
halves take turns.

54.2 DC currents
----------------

The operating points hold the bench clock low for the even DACs and high for
the odd ones, so every DAC is read with its slicers in reset and its outputs
near 1.56 V. At typical each DAC gives -137.73 uA at code 0, -0.04 uA at
code 32 and +133.84 uA at code 63, 4.43 uA a code about midscale, and bends
by +0.90 codes at code 0 and -0.76 codes at code 63 from the line through
codes 24 and 40. At slow the step is 3.76 uA and the bend +5.0 and -4.6
codes, because the units leave saturation there (the design review, finding
L2). The four DACs agree to 0.3 pA and the three references to 0.5 pA, so
the current does not depend on the reference.

54.3 Attempt 1, a line through codes 16 and 48
-----------------------------------------------

C fitted each slicer's threshold as a line in its DAC current through the
thresholds searched at codes 16 and 48 and checked the line at code 32. The
lines and the check are listed below (even half first, then odd).

======================  ===================  =================  ==============
Corner, reference       Gain (V/A)           Intercept (mV)     Miss at 32
                                                                (mV)
======================  ===================  =================  ==============
typical, vref           2085.2, 2068.7       +19.95, +18.14     -9.50, -9.03
typical, training       2697.9, 1701.8       +30.68, +4.44      -16.33, -1.14
slow, vref              2336.6, 2330.8       +16.15, +15.10     -7.24, -6.83
slow, training          3043.0, 2193.9       +28.12, -4.56      -14.50, +7.09
======================  ===================  =================  ==============

On the training references the even half sits on vref_hi and the odd half
on vref_lo. B gave the same misses to within 1.2 mV at both corners. Every
product table still rose with the code. The thresholds that A, B and C
searched at codes 16, 32 and 48 agreed to 0.8 mV, so the searches repeat.
The product of C at typical is compared with A below, in mV, product less
searched, at every code that both hold.

==========  ======  =====  =====  =====  =====  =====  ======  ======  ======
Slicer      8       16     24     32     40     48     52      56      63
==========  ======  =====  =====  =====  =====  =====  ======  ======  ======
0, vref     10.78   0.27   3.03   9.50   12.31  -0.09  none    -49.47  none
2, vref     9.62    0.16   2.64   9.03   11.26  0.49   none    -49.38  none
0, vref_hi  18.88   -0.27  4.26   16.33  22.27  -0.44  -43.47  none    none
2, vref_lo  25.87   -0.05  -2.18  1.14   4.60   0.66   -6.55   -20.56  -70.70
==========  ======  =====  =====  =====  =====  =====  ======  ======  ======

Slicer 0 at code 4 on vref_hi missed by 43.30 mV. Slicers 1 and 3 gave the
same figures as slicers 0 and 2.

The aperture of C was 14.5 ps (even) and 17.3 ps (odd) against A's 14.57
and 17.36 ps. B, which searched code 32 last, gave 17.41 and 14.55 ps, the
halves swapped by 2.8 ps. Two runs at typical that searched code 32 on a
fresh session, one after the 128 operating points of the mission reference
and one without them, gave 14.48 and 17.32 ps and 14.57 and 17.36 ps. The
operating points leave the deck as it was, and the swap came from the codes
searched before, because the aperture search places its slots by the pad's
misses of earlier codes and its bracket is 4 ps wide. The check code is
therefore searched first. At slow C gave 22.3 and 25.2 ps and B 25.23 and
22.37 ps, swapped in the same way. A was not run at slow.

54.4 Attempts 2 and 3, curves through more codes (offline)
-----------------------------------------------------------

A curve with more terms was tried offline on A's own thresholds and B's DC
currents at typical, with no new simulation. Each slicer's threshold was
taken as the polynomial in its DAC current through the searched thresholds
at the codes named, of degree one less than their count, and compared with
A at its other codes. The worst misses of slicers 0 and 2 are listed below.

=========  ====================  ==========
Reference  Codes of the fit      Worst miss
                                 (mV)
=========  ====================  ==========
vref       16 32 48              39.4
vref       8 24 40 56            6.0
vref       8 16 32 48 56         2.5
vref_hi    16 32 48              76.4
vref_hi    8 24 40 52            8.6
vref_hi    4 16 32 48 52         5.7
vref_hi    4 8 16 32 48 52       3.0
vref_lo    16 32 48              69.5
vref_lo    8 16 32 48 63         5.5
vref_lo    8 16 32 48 56 63      0.7
=========  ====================  ==========

A table within 2 mV of the searched one needs about as many searched codes
as A already uses, so no curve in the DAC current saves a meaningful share
of the searches.

54.5 Cause and cost
-------------------

The DAC's current does not bend the table. The slicer does, because its
gain depends on the level of its input. Measured from code 32 at typical,
the threshold per unit of DAC current is 2097 V/A at code 8, 1954 V/A at
code 16, 2221 V/A at code 48 and 2646 V/A at code 56, and the gain on
vref_hi is 1.6 times that on vref_lo although the current is the same. A
line or a low-order curve in the current cannot follow that, whatever the
clocked current's ratio to the DC current.

The cost is set by the clocked searches. Every searched code needs the 24
cycles of warm-up of design note 28 (6000 points at 5 ps, about 45 CPU s on
this deck) before its search, so even three codes a reference cost 775 CPU s
at typical and 787 CPU s at slow, against about 180 CPU s aimed for. A table
that the model can use at 2 mV needs both the warm-up removed (a cascode
that holds the clocked current at its DC value, the architecture, section 3)
and a slicer whose threshold is close to linear in the DAC current, or the
table stays a search at every code of A. Neither change was made, and
thresholds() is unchanged.

55. Strobe sweep in one transient
=================================

The strobe table and the delay line's figures come from three ngspice runs
made one after another: a pilot, one anchor and one sweep. The sweep feeds
CK through 50 ohm straight into dqs_delay and steps the code through all
128 codes in one transient, from a primer at code 127 as before. Its load
is clk_gen with the clock pins of the quad and both deser, that is the kit
transistors whose gates sit on clk_e or clk_o, each with its channel tied
to its rail, and the deser's pin wires. The pilot runs the same deck at
code 127. The anchor drives DQS through the channel and dqs_rx into the
whole strobe path at code 0 and times the eighth pair, with the quad and
both deser cut to their clocked cells as the load. The cut keeps every
deser cell on clk or clk_n and the cells that feed their inputs inside the
deser (the late chains, the retiming flop, the shift register and the
first divider with its inverter). The anchor fed by CK through dqs_rx is
no longer run. The dqs_delay bench makes this sweep itself and reads no
record of another bench.

A change of bits 0 to 2 only switches loads at n1 to n5. Where the falling
partner of a measured pair leaves n5 early enough for the change to come
CLEAR after it and still lead the next measured rising edge by 250 ps or
more, that code is held for one strobe period. The lead is then 258 ps at
typical and 320 ps at fast, and 112 of the 128 codes are held one period
at both corners. At slow it would be 174 ps, close to the 150 ps that note
35 found too short for the bit drivers, so slow keeps two periods a code.
Every other change keeps the schedule of note 35, and the schedule check,
the count of edges added or dropped over every step and the anchor on the
eighth pair are unchanged. The feed mismatch now compares the line input
to clk_e at code 0 in the sweep and in the anchor. Their loads differ on
purpose, so it no longer checks the feeds. It is kept in the record and
fails above 100 ps, which is an edge paired with the wrong clock edge. It
was 9.30 ps at typical.

The cost of the sweep as it stood was counted at typical on 21 December
2026 from the corner files of a `signoff sim` run of dqs_delay, with the
previous strobe.py run from a script with a pool of one thread, so that one
ngspice ran at a time. Time points are the rows of each run's wrdata file,
and CPU seconds were read from /proc for each ngspice process. The new runs
are those of `signoff sim signoff/readeq.toml dqs_delay --corner
tt_25C_1v80` on the same day, whose logs give their time points and CPU
seconds (`rusage`). Kit devices are counted in the flattened deck. Other
simulations shared the 8-core machine throughout, and the same sweep deck
took from 373 to 505 s in three runs, so CPU times are stated to about
30 %. Two figures in a cell are the least and the most of those runs.

=======================================  ===========  ===========  ========  ===========
Run at typical                           Kit devices  Time points  CPU (s)   ms a point
=======================================  ===========  ===========  ========  ===========
Pilot, line with quad, 10 ps             566          1186         28
Anchor from DQS, quad and both deser     1451         3864         235       60.8
Anchor from CK, quad and both deser      1403         3864         198       51.2
Four line runs with quad                 566          82774        993       12.0
Pilot, line with clock pins, 10 ps       468          1186         16, 18
Anchor from DQS, quad and cut deser      947          3864         143, 156  37.0, 40.4
One sweep with clock pins                468          45864        373, 505  8.1, 11.0
=======================================  ===========  ===========  ========  ===========

The whole deser made the anchors cost four to five times a line point. It
holds half their devices, and its dividers have no reset, so the operating
point alone took 20 s. Each run also spends 4 to 29 s reading and expanding
its deck before the first time point. The sweep's points now fall from
82774 to 45864 at typical and fast, and its devices from 566 to 468.

With only the deser clock pins in place of both deser, the anchor put
clk_e and clk_o 3.62 and 3.91 ps late at typical, because a clock gate in
a stack loads its pin less than a gate tied to the rails. That anchor
(71 s) was not taken. The cut deser was run against the whole deser at
typical and slow, and the table below gives the anchor's delays from the
launch and from the pad crossing at code 0.

=====================  =====================  =====================  ========  ========
Anchor at code 0       clk_e, clk_o from      clk_e, clk_o from      CPU (s)   CPU (s)
                       launch (ps)            pads (ps)              whole     cut
=====================  =====================  =====================  ========  ========
tt, whole deser        4306.46, 4305.73       2474.05, 2473.38       200
tt, cut deser          4306.51, 4305.74       2474.10, 2473.39                 156
ss, whole deser        5227.93, 5222.42       3322.15, 3316.59       235
ss, cut deser          5227.91, 5222.41       3322.18, 3316.63                 130
=====================  =====================  =====================  ========  ========

The previous sweep at typical is the A of the A/B below, and the B is the
last signoff sim run of the bench at typical, with the cut deser. Every
entry of the strobe table is within 0.24 ps (clk_e, code 68) and 0.12 ps
(clk_o, code 22) of the previous one in all four columns, and within
0.05 ps at code 0. An earlier run with the whole deser in the anchor, whose
deck is that of the previous sweep, gave the same code 0 and differences
of 0.29 and 0.11 ps elsewhere. The line's own delays are 14.9 to 15.0 ps
shorter with the clock pins than with the quad, and their change with the
code agrees within 0.29 and 0.11 ps.

==========================  ============  ============
Figure at typical           Previous      New
==========================  ============  ============
range_ps                    1481.377      1481.374
max_step_ps                 13.563        13.570
min_step_ps                 7.799         7.805
step_typ_ps                 11.664        11.664
dcd_ps                      5.302         5.165
edge_errors                 0             0
CPU (min)                   24.2          11.1
==========================  ============  ============

dcd_ps moved by 0.14 ps with the lighter clock load, within the table's
1 ps (note 26). The bench was then run once at slow and at fast with
`signoff sim signoff/readeq.toml dqs_delay --corner NAME` on 21 December
2026. The slow run had the whole deser in its anchor, and its CPU time with
the cut deser is the run's less 235 s and plus 130 s. Every row of the
bench is met, and the figures equal those of note 49 within 0.03 ps, apart
from dcd_ps.

==========================  =========  ============  ============  ============
Figure                      Limit      tt_25C_1v80   ss_125C_1v71  ff_n40C_1v89
==========================  =========  ============  ============  ============
range_ps                    625, 1015  1481.4        1933.5        1150.0
max_step_ps                 25         13.57         21.40         11.11
min_step_ps                 0          7.80          13.16         2.20
dcd_ps                                 5.16          6.73          9.55
edge_errors                 0          0             0             0
Strobe periods swept                   170           290           170
Bench CPU (min)                        11.1          16.1          11.8
==========================  =========  ============  ============  ============

The bench costs about 39 CPU-minutes for the three corners against about
75 before, and against a budget of 10 (the architecture, section 7). The
sweep holds about three quarters of it, at 8 to 12 ms a point on 468
devices. The remaining levers are the time step, which note 26 found to
move the change from code 0 by 1.5 ps over 15 codes at 10 ps, and the two
periods a code at slow. Neither was taken.

The pulse responses (the channel into the pad, the ODT, vref_gen and the
quad, 319 kit devices) took 68 CPU-seconds at typical for 66 ns at 5 ps,
run from a script with the corner files above and vref_gen added on 21
December 2026. They were not cut, because the deck is already small next
to the sweep, and the quad's input pins would give its even half, parked
in precharge, a full inversion layer that it does not have.

56. Lane transient in one segment at 6.25 ps
============================================

The lane transient now runs as one segment of 168 bits at a 6.25 ps
step, in place of two segments of 104 bits at 5 ps. It compares 140 bits,
every one of them once (144 at fast). At 7.5 ps it cost 0.57 to 0.64 of the
two segments' CPU time, and at 6.25 ps 0.62 at typical.

The two-segment run spent its time as follows. Each segment ran 13,826
points, 13,200 of them on the 5 ps grid and 626 more at the corners of the
sources. A deck of the same lane stopped after 5 ps took 110 CPU s, of
which 87 s went to the expansion of the kit's subcircuits and 23 s to the
operating point. With the start-up file that signoff writes
(``ng_nomodcheck`` and ``ngbehavior=hsa`` among its lines) the same deck
took 54 CPU s, 29 s of it in the expansion. Each 104-bit segment compared
76 bits, its bits 12 to 90. The bits ahead of them cover START, the
channel delay, the 16 UI lead-in and the first word pair, and the 13
behind them were still in the strobe path and the deser when the segment
ended. The second segment compared 12 bits again that the first
had compared, so the 152 bits compared held 140 distinct ones. Beyond
the 110 s of each deck, a point cost 46 to 54 ms in the runs below.

One segment pays the expansion, the operating point, the lead-in and the
tail once. At typical its 168 bits compare bits 12 to 154 of one half and
19 to 153 of the other, so a word more lead-in or one word less at the end in both
halves still leaves 132 bits over the whole PRBS7 period. The lead-in was
not shortened, because the DAC mirrors still settle from the operating
point during it (pending ``lane_dac_settling``).

Four runs were made at typical on 21 December 2026 at strobe code 84 and
slicer codes 44, 22, 44, 22, each by ``transient.run()`` and
``transient.figures()`` outside signoff, from the header that
``signoff sim signoff/readeq.toml odt --corner tt_25C_1v80`` wrote and a
netlist of the ten cells. ngspice ran without signoff's start-up file. The
pulse responses came from ``strobe.pulses()`` and the thresholds and
aperture from ``quad.applied()`` at the same codes, run once (250 CPU s)
and read by all four. No strobe table was measured. Each half's table
entry at code 84 was taken from the two-segment run's own clock edges,
modulo 2 UI from the DQS launches (282.66 and 282.39 ps). It differs from
the table's entry by whole UI, which the model's main cursor takes out of
the sampling phase. The codes of the eye centre use a step of 11.66 ps,
the typical delay range over 127 codes. The machine carried other
simulations throughout, with a load of about 8 on 8 cores. The figures
are listed below.

===========================  ===============  ===============  ===============  ===============
Figure                       2 x 104, 5 ps    168, 5 ps        168, 6.25 ps     168, 7.5 ps
===========================  ===============  ===============  ===============  ===============
Errors in bits compared      0 in 152         0 in 140         0 in 140         0 in 140
Distinct bits compared       140              140              140              140
Bits unlike the first run    \                0 of 140         0 of 140         0 of 140
Common depth (clocks)        3 and 3          3                3                3
Eye (mV)                     284.72           284.69           284.14           283.40
Eye, -0.2 and +0.2 UI (mV)   199.76, 142.37   199.71, 142.33   200.87, 140.99   202.51, 139.16
Eye centre (codes)           -1.18            -1.18            -1.18            -1.18
Energy (pJ/bit)              4.015            4.012            4.012            4.013
Word setup (ps)              717.69           717.73           717.65           717.65
Time points                  2 x 13,826       22,210           17,974           15,268
CPU time (s)                 1642             1139             1016             932
===========================  ===============  ===============  ===============  ===============

The one segment at 5 ps gave the first run's eyes to 0.05 mV, so the
change of layout alone moves nothing. The lane's clock edges came 0.9 ps
later at 6.25 ps and 2.1 ps later at 7.5 ps than at 5 ps, and the eye
moved by a few ps against them, which shows in the early and late eyes
(up by 2.8 mV and down by 3.2 mV at 7.5 ps, against 8 and 9 mV at 10 ps
in note 38). Every figure stays within the resolution that note 17
states (5 mV and half a code), and the eye centre, found on a 5 ps grid,
did not move. The 7.5 ps step was first taken. It does not divide the UI,
so the source corners fall between the grid points, which the breakpoint
floor of note 25 handles, and the run met no step failure.

The 7.5 ps run was repeated with signoff's start-up file and gave the
same bits, figures and 15,268 points in 1054 CPU s, while two other
whole-lane runs shared the machine. The CPU time of one run thus moves by
more than 10 % with the load, and the 7.5 ps transient costs 0.57 to 0.64
of the old one, about 15 CPU-minutes a corner against 25. The sampling phases of
the lane bench come from the strobe table, which keeps its 5 ps step, so
the step of the lane moves only the lane's own waveform.

Both settings were then run at slow on 21 December 2026 at strobe code 10
and slicer codes 39, 15, 39, 15, with signoff's start-up file, from the
header of ``signoff sim signoff/readeq.toml odt --corner ss_125C_1v71``
and with ``strobe.pulses()`` and ``quad.applied()`` run once at those
codes (239 CPU s). The table entry came from the two-segment run's clock
edges as at typical (377.40 and 370.98 ps), and the eye centre's codes use
15.22 ps, the slow delay range over 127 codes. The results are listed
below.

===========================  ===============  ===============
Figure                       2 x 104, 5 ps    168, 7.5 ps
===========================  ===============  ===============
Errors in bits compared      0 in 152         0 in 140
Distinct bits compared       140              140
Bits unlike the first run    \                0 of 140
Common depth (clocks)        3 and 3          3
Eye (mV)                     296.04           294.41
Eye, -0.2 and +0.2 UI (mV)   242.02, 123.97   244.21, 120.98
Eye centre (codes)           -2.05            -2.38
Energy (pJ/bit)              3.166            3.163
Word setup (ps)              726.70           727.06
Time points                  13,827, 13,826   15,261
CPU time (s)                 1666             1009
===========================  ===============  ===============

At slow the eyes moved by up to 3 mV and the eye centre by one step of
its 5 ps search grid (0.33 codes), within the resolution of note 17, and
the bits were the same. The step moves the middle of the slow eye away
from the trained code, where the project's row of two codes already
fails (pending ``eye_centre``).

The fast corner was run the same way at strobe code 37 and slicer codes
47, 27, 47, 27 (blocks 301 CPU s, table entry 237.35 and 236.96 ps, eye
centre codes at 9.06 ps, the fast delay range over 127 codes). The
results are listed below.

===========================  ===============  ===============
Figure                       2 x 104, 5 ps    168, 7.5 ps
===========================  ===============  ===============
Errors in bits compared      0 in 160         0 in 144
Distinct bits compared       144              144
Bits unlike the first run    \                0 of 144
Common depth (clocks)        3 and 3          3
Eye (mV)                     280.16           278.07
Eye, -0.2 and +0.2 UI (mV)   195.78, 143.17   199.83, 137.79
Eye centre (codes)           -1.24            -1.52
Energy (pJ/bit)              4.131            4.129
Word setup (ps)              706.70           707.05
Time points                  13,832, 13,828   15,276
CPU time (s)                 1981             1142
===========================  ===============  ===============

At fast the bits were the same, but the late eye fell by 5.4 mV, just
past the 5 mV of note 17, and the eye centre moved by half a step of its
search grid (0.28 codes). A point costs more at fast than at the other
corners at either step, so the new transient takes about 19 CPU-minutes
there against 33. At every corner the 7.5 ps step moves the eye earlier
against the clocks by a few ps. The lane therefore takes 6.25 ps, which
held every figure within 1.4 mV of the 5 ps run at typical at 1016 CPU s
against 932 s. The 6.25 ps step was run at typical alone before it was
taken.

57. Eye centre at slow from the fine sweep's fallback
=====================================================

The lane bench was run once at slow on 21 December 2026 with
`READEQ_SLOTS=2 READEQ_KEEP=1 signoff sim signoff/readeq.toml lane --corner
ss_125C_1v71` on the tree of adc682d. For the analysis alone, a temporary
edit of readeq/lane.py also wrote the blocks, the training, the applied
values and the waves to files of the run folder, and it was not kept. The
bench took 95.7 CPU-minutes and 55 minutes of wall time on two slots. It
repeated the figures of the clean-clone CI run of 2cff884 (note 50): strobe
code 10, slicer codes 39, 15, 39, 15, no error in 152 bits, eye 294 mV,
244.6 mV 0.2 UI early and 126.1 mV late, and eye_centre_codes -2.243.

The run's waves and blocks were compared over the shifts of the transient's
eye_centre_shift (-0.45 to +0.45 UI in 5 ps steps). The model column is the
path of the printed model_eye_mv (model.sequence_eye over the lane's bits at
the trained codes) with both apertures moved by the shift and the main
cursor held. The median step of the strobe table is 15.05 ps. The table
below gives the results.

=================================  ===============  ============  ==========  ============
Eye against the shift              Open span (ps)   Middle        Peak (mV,   At 0 (mV)
                                                    (codes)       at ps)
=================================  ===============  ============  ==========  ============
Lane, transistors                  -261 to +194     -2.24         308.5, -31  295.3
Model, model thresholds            -246 to +189     -1.91         292.4, -26  284.6
Model, applied thresholds          -251 to +189     -2.08         295.5, -26  287.1
=================================  ===============  ============  ==========  ============

The lane samples 3.8 ps (clk_e) and 2.1 ps (clk_o) after the model's
instants for the same bits, of which the applied aperture accounts for 2.3
and 0.9 ps (24.65 and 26.02 ps against the blocks' 22.37 and 25.17 ps). The
model and the transistors therefore agree on the middle within 0.33 codes,
and the model's own eye also lies about two codes before the trained code.
The model's bathtub of DQ 0 (0.250 UI before the sample, 0.144 UI after it)
says the same. The bias lies in the training and not between the model and
the transistors.

The model's noiseless DFE eye against the delay code at the trained slicer
codes is open from below code 0 to code 21, with its peak of 278 mV at code
8. The same eye one and two UI later is open over codes 36 to 62 and 77 to
102. The coarse sweep with the DFE off ended at code 10, the middle of codes
4 to 16. That is the first of three plain-slicer windows about one UI apart,
which the model's noiseless plain eye at the final centre term places at
codes 4 to 16, 44 to 56 and 84 to 96. The fine sweep with the DFE on then walked from code 4 down to code
0 without a failing code, found no complete window, and kept the coarse
centre (note 15). The middle of the plain-slicer window lies two codes later
than that of the DFE eye.

A trial of rq_dqs_sweep took, of equally wide windows, the one whose middle lies
nearest the middle of the line, both within a pass and between the coarse
passes. A wider window still won wherever it lay. An Icarus test ran the sweep in Icarus against fixed pass maps (three equal windows from
three start codes, equal windows on either side of the middle, unequal
windows in both orders, a window open at the line end, no window, and a
missing or garbled map). Four of its cases failed on the previous RTL. The
comparison added 231 cells to one rq_dqs_sweep in Yosys's generic synthesis
(read_slang, synth, 2488 to 2719), and rq_top flattened grew from 70,301 to
72,009 generic cells. The OpenROAD flow was not run.

The byte was trained again with readeq.logic.train on the run's blocks,
with the bench's seeds and with two other seed sets (each seed raised by
1000 and by 2000). The model figures of each training are listed below.
The DQ 0 middle is the model column of the first table at the new codes.

===========  ========  ==============================  ============  ===========
Seeds        RTL       Delay codes of the byte         DQ 0 middle   Worst
                                                       (codes)       margin (UI)
===========  ========  ==============================  ============  ===========
Bench's      Previous  10 89 10 46 14 49 10 46         -1.91         0.3719
Bench's      New       50 88 10 46 52 49 51 46         -1.08         0.3497
+1000        Previous  49 48 10 45 53 89 10 46         -0.75         0.3455
+1000        New       49 48 50 45 53 89 50 46         -0.75         0.3455
+2000        Previous  10 88 12 45 14 49 10 46         -2.58         0.3498
+2000        New       49 89 51 45 53 49 91 47         -0.25         0.3697
===========  ========  ==============================  ============  ===========

With the new RTL, DQ 0 leaves code 10 in every draw. Its slicer codes are
unchanged with the bench's seeds, its margin moves from 0.3943 to 0.3932
UI, and the model's middle moves from -1.91 to -1.08 codes. With the 0.33
codes between the lane and the model, the lane's figure would be about -1.4
codes. The lane's two-segment transient was then run at delay code 50 with
the slicer codes 39, 15, 39, 15, the run's blocks and its applied values,
through readeq.transient.run and readeq.transient.figures (21 December 2026,
25.9 CPU-minutes, 13 minutes of wall time). Its deck differs from the run's
only in the delay code. This is not a bench run, because the blocks were
not measured again and the byte was not trained in it. The table below
compares it with the bench run.

=============================  ================  ==================
Lane figure (transistors)      Bench, code 10    Transient, code 50
=============================  ================  ==================
errors, of bits compared       0 of 152          0 of 160
eye_mv                         294.0             298.2
eye_early_mv, eye_late_mv      244.6, 126.1      226.5, 141.5
eye_centre_codes               -2.243            -1.246
model_eye_mv, model_error_pct  283.5, 3.57       289.7, 2.85
=============================  ================  ==================

The worst margin of the byte is a matter of the draw with either RTL. With
the bench's seeds it falls from 0.3719 to 0.3497 UI (DQ 2) against the
specification's 0.35 UI, so the model bench's margin row at slow would fail
with this change. DQ 2 keeps delay code 10 and learns slicer codes 42, 16,
41, 15 (centre term -3) in place of 40, 16, 39, 15, because the sweep's
changed timing changes the noise that each DQ draws. With the previous
slicer codes at the new delay codes every DQ's margin stays within 0.003 UI
of its old value, and with the new slicer codes at the old delay codes the
margins fall as far (0.3497 for DQ 2, 0.3515 for DQ 4). The other seed sets
put the worst margin below 0.35 UI with the previous RTL as well. The
spread of the adaptation's centre term at slow, where the ODT's error of
-37.7 mV lies near the middle between two codes, was not worked on.

With the new RTL the logic bench (`READEQ_SLOTS=2 signoff sim
signoff/readeq.toml logic`, 21 December 2026, 734 CPU-seconds and 383 s of
wall time) gave no failure in 17 cases. start_96_ss passed and left the list
of misses, and closed_plain_ff stays on it. The model and lane benches
were not run with the new RTL, and typical and fast were not run. DQ 2 at
slow still trains to code 10, because its coarse windows are not equally
wide, so a rule that also weighs the room for the DFE-on edges (or moves a
fine window that runs off the line one UI along) is the candidate left for
the next attempt.

The trial RTL, its test and the change to the list of misses were not
taken into the project, because with the bench's seeds they put the model
bench's margin row at slow under 0.35 UI. The eye-centre row therefore
stands as before, with this run as its first recorded attempt.

58. DAC output cascode, not adopted, and the parked-strobe case
===============================================================

Three cascoded versions of dac6 were tried against finding P4 of the design
review. None kept the threshold in the clocked state within 0.5 mV of the
one read from the operating point, and the step at slow passed the 9 mV of
the dac_lsb_all row in both trials where it was measured, so dac6 is
unchanged.
The slicer bench gained a deck for the parked-strobe case, which measures
the DAC as it stands.

58.1 Trial decks
----------------

The trials ran on scratch decks outside the benches, which are not kept in
the project. Each held the circuit of the slicer bench (the quad, four
DACs, dac_bias, the clock drivers and the capacitors of the threshold deck)
with the corner sections that `signoff sim` writes for tt_25C_1v80,
ss_125C_1v71 and ff_n40C_1v89, and dac0 wired to the quad through two 0 V
sources. Every run was made on 21 December 2026 with `ngspice -b`, KLU, a
10 ps step and at most three processes at once.

1. DC. An operating point at each of the 64 codes of dac0, with the bench
   clock low so every slicer is in reset, gives I(inj_n) - I(inj_p). The
   bend at a code is its distance from the line through codes 24 and 40,
   in codes. Each corner took about 10 CPU-s.
2. Thresholds. Slicer 0 is set to code 8, 32 or 56 and the others to
   code 32, with both references at vcm. The threshold from the operating
   point is bracketed by twelve 2.8 ns transients that read the second
   decision, as the threshold deck does. The clocked threshold comes from
   one transient that clocks 64 decisions with din at that threshold and
   then halves a bracket of +-40 mV twelve times, one decision a halving,
   with the clock running. A corner took 250 to 350 CPU-s.
3. Step. The threshold from the operating point at codes 28 and 36, over
   eight, gives the step that the bench's lsb_mv reads at the same codes.

58.2 Circuits
-------------

Trial 1 put an NMOS cascode (w=3, l=0.15) between each output mirror and its
integrating node, with its gate from two stacked diodes (w=0.42, l=4) fed by
two units from the reference and held by a MOS capacitor of about 0.5 pF.
The mirrors were shortened to l=0.5 at the same widths, so the diodes sit
lower and the units keep their headroom. Each diode got its own cascode of
the same current density, so both sides of a mirror see the same drain
voltage. Without those diode cascodes the current at code 0 and typical was
-129.0 uA against -137.2 uA, and that version was not carried on. The gate
filters stayed at about 0.5 pF (w=8, l=8). Trial 2 was trial 1 with four
such filters on each mirror gate, about 2 pF. Trial 3 was trial 2 with
cascodes of w=1.

In trial 1 the unit tails sat between 0.82 and 1.21 V at codes 0, 32 and 63
at every corner. The highest, 1.21 V at code 0 and slow, leaves 0.50 V
across the unit against a saturation voltage of about 0.28 V. The design
review gives about 1.53 V for the present cell at slow.

58.3 DC currents
----------------

The DC currents of the present cell and of trial 1 are listed below. Trial
2 differs from trial 1 only in capacitors, so its DC currents are the same.
Trial 3 was not run at DC.

==============  =========================  =========================
Corner          Present cell               Trial 1
                step (uA), bend at 0, 63   step (uA), bend at 0, 63
==============  =========================  =========================
tt_25C_1v80     4.428, +0.90, -0.77        4.351, +0.46, -0.41
ss_125C_1v71    3.760, +4.97, -4.66        3.924, -0.23, +0.22
ff_n40C_1v89    5.110, +0.71, -0.60        4.955, +0.92, -0.80
==============  =========================  =========================

58.4 Thresholds in the clocked state
------------------------------------

The table gives the clocked threshold less the one from the operating point,
in mV, at codes 8, 32 and 56. A value of 39.99 lies at the edge of the
bracket, so the move was 40 mV or more.

===========  ==============  =====================  =====================  =====================
Corner       Present cell    Trial 1                Trial 2                Trial 3
===========  ==============  =====================  =====================  =====================
typical      -14.17, +1.06,  -2.59, +0.77, +6.46    -0.83, +0.77, +3.33    -0.21, +0.77, +2.18
             +28.54
slow         -3.33, +0.81,   -6.67, +0.71, 39.99    -3.33, +0.67, 39.99    -0.34, +0.65, +2.14
             +6.67
fast         -20.83, +1.04,  -2.08, +0.77, +4.79    not run                -0.21, +0.75, +2.04
             +36.44
===========  ==============  =====================  =====================  =====================

The thresholds from the operating point at codes 8 and 56 were -192.6 and
+236.5 mV for the present cell at typical, and -162.4 and +188.3 mV at slow.
At slow trial 1 gave -306.2 and +318.0 mV, trial 3 -224.7 and +280.7 mV.
The step from codes 28 and 36 at slow was 10.15 mV in trial 1 and 9.49 mV in
trial 3, against 8.34 mV for the present cell in the bench, and 8.36 mV in
trial 3 at typical against 7.81 mV.

58.5 Cause
----------

At typical the four times larger gate filters of trial 2 cut the move at
code 8 from 2.59 to 0.83 mV, which fits a kick from the channel charge of
the output devices as they enter triode at each collapse. The cascode does
not stop that kick, because the cascode node falls with the integrating
node and takes the mirror output into triode. The narrower cascodes of
trial 3 cut the move at code 8 further, to 0.21 mV, so part of it came
through the cascodes themselves, but code 56 still moved by 2.04 to 2.18 mV
at every corner.

The cascode also keeps the DAC current flowing while the integrating nodes
fall, where the present l=2 mirror leaves saturation as soon as its drain
falls (by hand estimate its outputs run about 0.8 V above threshold at full
scale). The slicer then sees more charge from the DAC during
its integration, most of all at slow, where the threshold grows faster than
the current towards the ends of the range. At slow code 56 the thresholds
of trials 1 and 2 moved by 40 mV or more, and the step passed 9 mV in every
trial measured there. Holding the step would need a unit current that falls
at slow relative to typical, which dac_bias does not give.

Every circuit, the present one included, moved by 0.65 to 1.06 mV at code
32, where the differential current is zero. Its cause was not found, and it
alone breaks the 0.5 mV aim.

58.6 Parked strobe
------------------

bench/slicer_park.sp runs after the threshold and loop decks in the slicer bench. The
codes are those of a read, 52 on slicers 0 and 2 and 14 on slicers 1 and 3.
din alternates between two levels, one searched on slicer 1 at the even
edges and one on slicer 2 at the odd ones, so each transient searches both.
A first search clocks 40 cycles and then halves a bracket of +-102 mV ten
times, one decision a halving, to centre the later brackets. Each of the
eight later transients clocks 40 cycles, parks the strobe for 100 ns with
clk_e low and clk_o high, as dqs_rx and clk_gen leave them, and restarts the
clocks in phase. The levels of the last decision before the park and of the
1st, 8th and 64th after it are halved together, eight times from +-48 mV, so
every threshold is known to 0.19 mV. din sits at vcm while parked. The deck
checks that both clocks were held and that clk_e restarted within 200 ps of
its edge, and a search that ends at the edge of its bracket stops it with an
error. readeq/slicer.py takes park_shift_mv as the largest distance of the
six thresholds after the park from the last one before it.

The park deck took 20.7 minutes of the bench's 30.7 minutes of wall time at
typical, with CPU and wall time about equal, so it costs about twice the
rest of the bench. Each of its nine transients
runs about 23,000 points of 10 ps on the whole bench circuit. Halvings and
warm cycles were not cut, because no A/B run of a shorter schedule was
made.

The first runs of the bench on 21 December 2026 started the park deck
beside the threshold deck. With the three corners started together, every
corner held one slot for its finished park run while it waited for a second
one, and the runs stalled after their park decks. They were stopped after
about 30 minutes. The decks now run one after another. Their park decks
had finished at typical and slow.

58.7 Bench runs
---------------

The slicer bench was run with `READEQ_SLOTS=3 signoff sim
signoff/readeq.toml slicer --corner NAME --out build/signoff/slicer_NAME`
(schematic) at the three corners at once on 21 December 2026, with dac6
unchanged. The figures of the threshold and loop decks are those of the
README's slicer table and of note 53.3 to the printed digits, as the cells
are unchanged. They are listed below with the park figures in mV (each
threshold after the park less the last one before it, slicer 1 at code 14
and slicer 2 at code 52). The first runs of section 58.6 gave the same park
figures at typical and slow. The CPU time is the whole bench's.

=======================  ============  ============  ============
Figure                   Typical       Slow          Fast
=======================  ============  ============  ============
lsb_mv                   7.80908       8.33691       7.41602
resolve_ps               253.592       339.605       194.999
loop_slack_ps            366.4         281.59        424.8
mux_data_ps              104.3         128.16        82.12
mux_select_ps            86.37         108.35        65.2
park_steady_14_mv        -150.463      -133.529      -157.588
park_steady_52_mv        202.545       164.787       209.916
park_14_1_mv             7.5           -3            7.875
park_14_8_mv             3.75          1.125         3.375
park_14_64_mv            0             0.375         0
park_52_1_mv             27            7.5           36.75
park_52_8_mv             7.125         1.125         4.5
park_52_64_mv            0             1.875         0
park_shift_mv            27            7.5           36.75
CPU (min)                30.4          29.4          31.1
=======================  ============  ============  ============

The runs above held park_shift_mv to 2 mV by a project row, which failed at
every corner, so the lane bench was not run.
The worst case is the odd slicer at its first decision after the park, where
the threshold at code 52 sits above the steady state by 27 mV at typical and
36.75 mV at fast (13 and 17 % of its distance from vref), near the 14 % that
finding P4 estimated by hand. The even slicer, parked in reset, starts with
its DC current, and its threshold at code 14 sits 7.5 mV above the steady
state at typical. By the 64th decision both are within 1.9 mV of the steady
state at every corner.

58.8 In CI
----------

The slicer bench runs the park deck only at the corners that its
--park-corners option names, and signoff gives it the slow corner alone, as
finding P4 sets the case, because the deck costs about 21 CPU-minutes a
corner. No row holds park_shift_mv, because the DAC that would meet a bound
is not built. The row comes with a DAC whose clocked current equals its DC
current, and until then the figures stand in pending with this note.

59. Threshold tables with code steps in one transient, not adopted
==================================================================

The threshold tables of the quad start a transient from the operating point
for every code and clock 24 cycles before the fine search (note 28). Three
ways to cut that cost were weighed at typical on 21 December 2026. Each
slicer code was stepped at a pause of one transient for the whole table
job, both halves were to be put on one training reference at a time, and
the first guesses were taken from the bend of the codes already measured.
The code steps and the shared training reference save nothing and were not
taken. The guesses, with a change that keeps one half's search when the
other half's fails, were taken after the A/B run of section 59.4. Together
they cut the points of the tables by 16 % at typical, far short of half.

59.1 Runs
---------

Every run used the quad's block deck of note 27 outside signoff, with the
first 22 lines of the deck that `signoff sim signoff/readeq.toml odt
--corner tt_25C_1v80` wrote as the corner header, the ten cell files of
spice/ as the netlist, and signoff's start-up file in the working folder.
Each run held at most two ngspice processes (READEQ_SLOTS=2, and the pool
of thresholds() held to two threads by the calling script), while other
simulations shared the machine with a load of about 7 on 8 cores. The CPU
times are those of ngspice, read from /proc before each session closed.

59.2 Settling after a code step
-------------------------------

A trial version of table_job ran every code of a job in one transient. At
a pause the code sources were altered and the search resumed a counted
number of cycles later, without a coarse search. Before the number was
chosen, two mission transients were run that settled at their first code
as the present search does and then stepped the four codes by 8 (one from
32 to 40, 48 and 56, the other from 24 to 16 and 8). After each step the
threshold was searched three times in a row from 2 cycles after the step,
each search guessing from the last. The results are listed below in mV,
slicer 0 and slicer 2, beside the thresholds of run A (section 59.4).

==============  ================  ==================  =================
Step            Cycles after      Threshold (mV)      Run A (mV)
                the step
==============  ================  ==================  =================
32 to 40        2 to 24           68.00, 66.49        81.51, 80.16
32 to 40        24 to 51          81.58, 80.08
32 to 40        51 to 58          81.25, 79.74
24 to 16        2 to 24           -108.64, -109.48    -127.68, -128.23
24 to 16        24 to 51          -126.25, -127.08
24 to 16        51 to 58          -126.58, -126.75
16 to 8         2 to 20           -183.86, -183.39    -210.20, -209.12
==============  ================  ==================  =================

The threshold lies 13 to 26 mV short of its settled value for about 20
cycles after a step of 8 codes, and is still within only 0.3 to 1.5 mV of
run A after 50 cycles. Two searches failed. After the step from 40 to 48
the first search decided 0 at 144.13 mV and 1 at 132.12 mV, because the
threshold moved by more than 12 mV while it ran. After the step from 16 to
8 the second search found no bracket between -193.9 and -181.9 mV, with the
threshold still falling towards run A's -210.2 mV. The step from 48 to 56
and the steps back from the end codes were therefore not reached.

A transient that starts from the operating point begins with every DAC
at the DC state of its own code, and only the clocked ripple of the mirror
gates settles, in about 10 ns (notes 28 and 36). A step in a running
transient moves the DC state itself, and some node of the DAC or its bias
recovers far more slowly. That node was not probed. A settling count with
margin would exceed the 24 cycles of the warm-up that it was meant to
replace, so each code keeps its own transient and operating point. The
trial cost 256.4 CPU s (30,154 points) and 314.2 CPU s (38,029 points)
for the two transients.

59.3 Both halves on one training reference
------------------------------------------

On the training references the halves take turns, so a training code cost
about 13,500 points in run A against about 9,300 for a mission code, whose
halves share their slots. With both halves on vref_hi and then both on
vref_lo, each reference needs its own transient at every code that its
half can reach. In run A these were codes 4 to 52 on vref_hi and 8 to 63 on
vref_lo, 17 codes, and the three codes whose search leaves the reachable
input cost a transient each as well. At 9,300 points each, that is about
187,000 points against the 176,099 of run A's two training jobs and the
141,454 of run B (section 59.4). The change was not built or run, because
it cannot save points.

59.4 Guesses from the bend, and the other half kept
---------------------------------------------------

Two changes were made to the search that each code starts from its own
operating point. The first guess for a code beyond three measured codes of
its job is the quadratic through the nearest three, moved on by the
quadratic's own bend away from the line through the nearest two, with a
span of twice that bend and at least 8 mV. The table steepens towards both
ends of the DAC, so the line alone fell 15 mV short at mission code 48 and
36 mV short at code 56, where the coarse search then saw one side only and
the fine search had to widen. Where the halves take turns, a half whose
search cannot bracket at an end code no longer ends the transient. The
other half is searched on in the same transient, or kept where it was
searched first, instead of in a new transient from the operating point.

Run A was the search before these changes and run B the search after them,
both by thresholds() on the same tree at tt_25C_1v80 on 21 December 2026.
The transients (runs), points and ngspice CPU time of each job are listed
below.

==============  =======  =========  ==========  =======  =========  ==========
Job             A runs   A points   A CPU (s)   B runs   B points   B CPU (s)
==============  =======  =========  ==========  =======  =========  ==========
mission_up      5        53,398     536.1       5        46,315     515.7
mission_down    4        28,683     288.3       4        28,683     297.0
training_up     8        91,171     909.8       7        76,058     896.5
training_down   7        84,928     815.5       6        65,396     765.7
All             24       258,180    2549.6      22       216,452    2474.8
==============  =======  =========  ==========  =======  =========  ==========

B ran 16.2 % fewer points than A. Its ngspice time fell by only 2.9 %,
because the machine's load rose during B, and the same mission_down job of
28,683 points took 288.3 CPU s in A and 297.0 CPU s in B. Over the whole
run B cost 11.4 ms a point against 9.9 ms in A. A took 1368.7 s of wall
time and 42.85 CPU-minutes for the whole process, B 1313.5 s and 41.59
CPU-minutes. A repeated the 258,180 points of the run A of note 54 exactly.

Every threshold that both runs measured agreed within 1.45 mV, and every
code inside 16 to 48 agreed exactly. The largest differences were at end
codes, where decisions may cross by 5 mV (mission code 56 of slicers 2 and
3, -1.45 mV, and training code 63 of the same slicers on vref_lo, +1.36
mV). The aperture (14.57 and 17.36 ps) and the three references were the
same to the last digit. Every code that A measured was measured by B. B
also measured training code 4 of slicers 2 and 3 on vref_lo at -284.88 mV,
where A's search had ended with a bracket of -288.10 to -284.44 mV, wider
than 1 mV, and left the code unmeasured. The odd half's training row that
the model reads therefore starts at code 4 instead of 8. Both changes were
taken.

The cut falls far short of half the cost. Each transient still spends its
first 24 cycles settling from the operating point, and at least one
transient is needed for every code of every slicer. The settling after a
code step (section 59.2) removes the only lever that would have shared one
warm-up among several codes.

59.5 Model bench with the new search
------------------------------------

The model bench was run once at typical with the search of run B, by
`READEQ_SLOTS=2 signoff sim signoff/readeq.toml model --corner
tt_25C_1v80` on 21 December 2026. Its threshold jobs ran the same 216,452
points as run B in 2286.0 CPU s of ngspice, and the bench took 51.56
CPU-minutes in all (54.2 at typical in the clean-clone CI run of f05f0fd).
Its figures are listed below beside those of that CI run.

===================================  ==================  ==================
Figure                               This run            CI of f05f0fd
===================================  ==================  ==================
Strobe code, slicer codes            84; 44, 22, 44, 22  84; 44, 22, 44, 22
Training of eight DQs (us)           178.8               178.8
Timing margin, worst DQ (UI)         0.3321 (DQ 4)       0.332
Timing margin, DQ 0 (UI)             0.3947              0.395
Plain-slicer eye (mV)                87.74               88
DFE eye at DQ 0's codes (mV)         281.5               282
Flags: window, level, clamped        0, 0, 0             0, 0, 0
===================================  ==================  ==================

The trained codes are exactly those of the CI run, and every other figure
agrees to the digits the results table gives. The slow and fast corners,
the lane bench and the slicer bench were not run with the new search.

60. Strobe sweep and anchor levers
==================================

The levers on the cost of the strobe table (pilot, anchor and sweep) were
run one at a time against the previous commit, on 21 December 2026, on the
shared 8-core machine with one ngspice process at a time
(``READEQ_SLOTS=1``) while other simulations kept it loaded. Time points
and CPU seconds come from each run's own log (``rusage``). The same 5 ps
sweep deck cost 547 s in run A and 417 s in a later run, so CPU seconds
are stated to about 30 %, and the time points are the measure of each
lever.

Run A is ``signoff sim signoff/readeq.toml dqs_delay --corner
tt_25C_1v80`` on the previous commit. The trials of single runs were made
from a script that calls ``readeq.strobe.path_run`` with the corner files
that signoff wrote for these runs. The table below gives their cost.

==============================================  ===========  ===========  ========
Run                                             Kit devices  Time points  CPU (s)
==============================================  ===========  ===========  ========
Pilot at code 127, 10 ps, tt (A)                468          1186         19
Anchor, eighth pair, two parked bits, tt (A)    947          3864         146
Sweep, 5 ps, tt (A)                             468          45864        547
Sweep, 10 ps, tt                                468          24338        265
Sweep, 7.5 ps, tt                               468          31781        310
Anchor, sixth pair, one parked bit, tt          947          2953         100
Anchor, sixth pair, one parked bit, ss          947          3215         125
Anchor, sixth pair, one parked bit, ff          947          3220         139
Anchor, eighth pair, one parked bit, tt (B)     947          3739         116
Sweep, codes 0 to 39, two periods a code, ss    468          25560        237
Sweep, codes 0 to 39, one period a code, ss     468          16180        156
Sweep, 5 ps, ss                                 468          77968        938
==============================================  ===========  ===========  ========

1. Time step of the sweep. At 10 ps the sweep took 53 % of the points.
   Its change of delay from code 0 fell behind run A's by up to 3.18 ps
   for clk_e (code 125) and 2.03 ps for clk_o (code 127), by 1.75 and
   0.80 ps on average, and range_ps fell from 1481.37 to 1478.38 ps.
   max_step_ps rose from 13.57 to 13.79 ps and min_step_ps from 7.80 to
   7.94 ps. This fails the 2 ps of the A/B, and the step was not taken.
   At 7.5 ps the sweep took 31781 points (69 %) and 310 s. Its change
   from code 0 kept within 1.13 ps of run A's for clk_e and 0.96 ps for
   clk_o, but range_ps fell to 1480.26 ps and min_step_ps rose to 7.90 ps,
   outside the 0.1 ps to which the README prints them, and dcd_ps rose to
   5.23 ps. It was not taken. The error grows with the code as in note 26.
2. A coarser step away from the edges. The pilot at typical puts the
   falling partner at the line output 3945 ps after its rising edge
   enters, while an edge enters every 625 ps, so the line holds edges
   throughout the sweep and no stretch is quiet. This was not run.
3. One strobe period a code at slow. With the shortest lead of a code held
   one period lowered from 250 to 170 ps, codes 0 to 39 at slow took 56
   strobe periods against 91. The lead was 174 ps. clk_o stayed within
   0.14 ps of the two-period run, but clk_e came out up to 17.5 ps early
   at codes 12, 20, 28 and 36, 4.5 ps at codes 10, 18, 26 and 34 and
   3.8 ps at codes 9, 17, 25 and 33, and one step fell to -2.96 ps. This
   points at the bit drivers, as note 26 found at 150 ps. Not taken.
4. Length of the anchor. Its strobe now starts after one parked bit
   instead of two, which moves every edge 625 ps earlier and saves 125
   points. The sixth pair at the line input after one parked bit matched
   the sixth pair of run A's waves to 1 fs at typical. The anchor's tail
   and its pair were also tried and not taken, as described below.
5. Deck size. The sweep's 468 kit devices are dqs_delay's 442, clk_gen's
   12 and 14 merged clock-pin devices, so none can leave without cutting
   the line under test. The anchor's 947 hold the same line and clk_gen,
   the quad (112), both cut deser (248), dqs_rx (43) and the drivers, pads
   and ODT of the DQS pair (90). Note 55 found the deser clock pins in
   place of the cut deser 3.6 to 3.9 ps late. No smaller deck was run.

The pairs of run A's anchor at typical are listed below, numbered at the
line input, from launch and from the pad crossing.

======  ===========  ===========  ===========  ===========  ===========
Pair    clk_e from   clk_o from   clk_e from   clk_o from   clk_o less
        launch (ps)  launch (ps)  pads (ps)    pads (ps)    clk_e (ps)
======  ===========  ===========  ===========  ===========  ===========
3       4313.17      4300.77      2472.12      2473.13      -12.40
4       4308.50      4304.35      2473.61      2473.30      -4.15
5       4306.70      4305.80      2473.64      2473.78      -0.91
6       4306.55      4305.59      2473.98      2473.32      -0.97
7       4306.28      4306.28      2473.84      2473.94      0.00
8       4306.51      4305.74      2474.10      2473.39      -0.76
9       4306.28      4306.33      2473.89      2473.97      +0.05
======  ===========  ===========  ===========  ===========  ===========

The pairs alternate by up to 0.7 ps with the phase of the deser dividers,
and the sixth pair, in the eighth's phase, lies within 0.16 ps of it at
typical. The anchor was therefore run on the sixth pair with a tail of one
period. A first run at slow failed with "lost the edge at input edge 5".
dqs_rx passes no edge for the first pulse after the parked state, at
typical as well, so the sixth pair at the line input is the seventh
launched, and its clk_e edge at slow (14.35 ns) came after the end of the
run (14.13 ns). At typical its clk_o edge had come 70 ps before the end.
The tail went back to two periods, and the run then ends about 0.4 ns
after the slow corner's clk_o edge. With it the sixth pair at slow lay
5227.75 and 5222.17 ps from launch, within 0.41 ps of note 55's eighth pair
in all four columns, but at fast the sixth pair was 3654.86 and 3651.29 ps against
3653.82 and 3652.07 ps for the eighth in the same waves, 1.04 ps off for
clk_e, with clk_o less clk_e at -3.57 against -1.76 ps. The pads settle
more slowly at fast (clk_o less clk_e is -41.4 ps on the third pair), so
the anchor stays on the eighth pair, and of the anchor's levers only the
parked bit is kept.

The bench was then run on the final commit with ``signoff sim
signoff/readeq.toml dqs_delay --corner NAME -j 1 --out FOLDER``, at typical
(run B), and at slow and fast with the sixth-pair anchor of that moment.
The printed figures come from the sweep alone, whose deck did not change,
and the anchor with the final settings was run at slow and fast from the
script. Run B's strobe table equals run A's at every code in all four
columns (0.000 ps), and so do its line delays. The figures are listed
below against those of the README, which come from the clean-clone CI run
of f05f0fd.

==========================  ==========  ==============  ==============  ==============
Figure                      Limit       tt_25C_1v80     ss_125C_1v71    ff_n40C_1v89
                                        (A; B)          (B)             (B)
==========================  ==========  ==============  ==============  ==============
range_ps                    625, 1015   1481.37; same   1933.49         1150.00
max_step_ps                 25          13.570; same    21.396          11.112
min_step_ps                 0           7.805; same     13.155          2.201
dcd_ps                                  5.165; same     6.734           9.550
edge_errors                 0           0; 0            0               0
README, range and steps                 1481.4, 13.6,   1933, 21.4,     1150, 11.1,
                                        7.8             13.2            2.2
bench_cpu_min                           11.88; 10.60    17.97           12.20
README, CPU-min in CI                   10.4            15.6            11.8
==========================  ==========  ==============  ==============  ==============

With the final settings the anchor took 3739 points at slow (139 s) and
3746 at fast (161 s). At slow it gave 5227.91 and 5222.41 ps from launch
and 3322.18 and 3316.63 ps from the pads, the eighth pair of note 55 to
0.01 ps, with its clk_o edge 0.40 ns before the end of the run. At fast it
gave 3655.06 and 3652.94 ps from launch and 1871.98 and 1870.38 ps from
the pads, 1.24, 0.88, 1.04 and 0.66 ps later than the eighth pair in the
waves of the sixth-pair run at fast. The two fast decks differ only in
their stop time (15.375 against 17.875 ns), yet their operating points
differ by 5 uV at dqs_t, and the first edge at the line input already lies
0.4 ps apart. The fast anchor therefore moves by about 1 ps with the
length of its run, which is as large as the sixth pair's offset above,
and the table is stated to 1 ps at fast as in note 26. The cause of the
different operating points was not run down.

The kept lever saves 125 of the anchor's 3864 points at typical (3 %).
The sweep and anchor of run B cost 614 s against 693 s in run A, and the
bench 10.60 against 11.88 CPU-minutes, a difference within the spread of
CPU time on this machine. The aim of half is not met. The 5 ps sweep holds
77 % of run A and 87 % of the slow run, and each lever on it that was run
failed its A/B, so the bench stays at about 11 to 18 CPU-minutes a
corner, against the architecture's budget of 10 for the three corners
(section 7).

61. Eye centre at slow, a fine search one UI along
==================================================

61.1 Rule
---------

Note 57 traced the early strobe at slow to the fine sweep's fallback. DQ 0's
coarse window (codes 4 to 16) lies first on the line, the DFE-on eye about it
is open below code 0, and the fine search finds no failing code on that side
and keeps the coarse centre. The second attempt changes rq_dqs_sweep in that
case alone. Each coarse pass measures one UI in delay codes as the distance
between its first two openings after a failing code (40 codes at slow, from
windows starting at 4 and 44). When a fine edge search still passes at code 0
(or at code 127), the window is moved by that distance away from that end of
the line and the fine search starts again there, once per pass. If the moved
search finds no complete window either, the previous window and centre are
kept as before. A DQ whose coarse pass saw no second opening keeps the old
behaviour.

An Icarus test (tests/test_dqs_sweep.py with tests/logic/sweep_bench.sv) runs
the sweep against fixed coarse and fine pass maps: DQ 0's maps at slow from
three start codes, an eye open above code 127, a single window, a moved search
without a complete window, a window inside the line, unequal coarse windows in
both orders, no window, and a missing or garbled map. Four of its twelve
cases fail on the previous RTL.

61.2 Trainings on the model bench's blocks
------------------------------------------

The model bench's blocks at slow were measured once on 21 December 2026 by the
bench's own measure_blocks, run from a script outside the project through a
copy of the configuration (`READEQ_SLOTS=2 signoff sim <copy> model --corner
ss_125C_1v71`). It took 52.84 CPU-minutes and 1593 s of wall time. The byte
was then trained on those blocks with readeq.logic.train, with the bench's
seeds and with each seed raised by 1000 and by 2000, on the previous and the
new RTL. The previous RTL with the bench's seeds repeats the model bench's
figures of README.md (codes 10 and 39, 15, 39, 15, worst margin 0.372 UI,
161.5 us). The results are listed below. The DQ 0 middle is the middle of DQ
0's 1e-12 bathtub from its trained code, at the median step of 15.05 ps.

======  ========  ============================  ============  ==========  ============  ========  ========
Seeds   RTL       Delay codes of the byte       DQ 0 codes    DQ 0        Worst margin  Mean      Training
                                                              middle      (UI, DQ)      margin    (us)
                                                              (codes)                   (UI)
======  ========  ============================  ============  ==========  ============  ========  ========
Bench   Previous  10 89 10 46 14 49 10 46       39 15 39 15   -2.20       0.3719, 7     0.3839    161.5
Bench   New       48 89 51 44 52 48 50 47       41 15 41 15   -0.26       0.3605, 0     0.3770    179.4
+1000   Previous  49 48 10 45 53 89 10 46       41 17 40 16   -0.86       0.3455, 0     0.3756    161.1
+1000   New       49 47 51 45 53 89 51 46       40 16 39 15   -0.77       0.3489, 4     0.3712    162.8
+2000   Previous  10 88 12 45 14 49 10 46       41 15 41 15   -2.87       0.3498, 2     0.3760    162.5
+2000   New       49 88 52 46 52 49 51 46       39 15 39 15   -0.48       0.3755, 1     0.3895    167.0
======  ========  ============================  ============  ==========  ============  ========  ========

The rule does what it aims at. Every DQ that ended on the fallback moves one
UI along, and DQ 0's bathtub middle comes within 0.8 codes of its strobe code
in all three draws. With the bench's seeds, however, DQ 0 learns slicer
codes 41, 15, 41, 15 at code 48 in place of 39, 15, 39, 15, and the worst
margin falls from 0.3719 to 0.3605 UI. Over the three draws the worst margin
rises with the new RTL in two and falls in one, so the change moves the
margin only through the noise each DQ draws.

The timing margin depends on the slicer codes and hardly on the delay code.
DQ 0's margin was computed with model.margin at codes 10 and 48 over a grid
of upper codes 37 to 43 and lower codes 12 to 18. A few points of it are
listed below.

===========================================  ===============  ===============
DQ 0 slicer codes (upper, lower)             At code 10 (UI)  At code 48 (UI)
===========================================  ===============  ===============
39, 15 (previous RTL, bench's seeds)         0.3943           0.3930
41, 15 (new RTL, bench's seeds)              0.3618           0.3605
39, 13 (model's noiseless terms at code 48)  0.4078           0.4065
37, 15 (best of the grid)                    0.4124           0.4111
===========================================  ===============  ===============

Each code that the upper slicers rise costs about 0.016 UI, so the one-code
draw of h1 and the centre term decides the row. DQ 0's trained codes also lie
one to two codes above the codes of the model's noiseless terms
(model.dfe_terms, 37, 13 at code 10 and 39, 13 at code 48), on the side that
narrows the margin. The cause of that bias was not isolated, and neither it
nor the spread of the adaptation was worked on beyond one trial. Averaging the
last 256 LMS words in place of 64 (AVERAGE_LOG2 8, with the new sweep) gave
0.3660 UI (DQ 0, 192.5 us) with the bench's seeds and 0.3505 UI (DQ 4) with
the seeds raised by 1000, so it was not taken and not run on the logic bench.

61.3 Logic and model benches
----------------------------

The logic bench was run with the new RTL (`READEQ_SLOTS=2 signoff sim
signoff/readeq.toml logic`, 21 December 2026, bench_cpu_min 13.76 and 437 s of
wall time). It printed failures = 1 and listed_misses = 2 of 17 cases. The two
listed misses missed as before (start_96_ss with DQ 4 at code 25 against the
model's 27, closed_plain_ff with DQ 6's h1 of 5 codes). In skew_one_ui, DQ 3
left code 24 for code 86, one UI along at typical, and DQ 2 then learnt h1 of
5 codes against the model's 6.53, outside the case's one code. The same case
on the previous RTL, run alone through readeq.logic.run_job, passed with DQ 2
at h1 6. Every other case passed with the training time of README.md.

The model bench was then run at slow with the new RTL (`READEQ_SLOTS=2
signoff sim signoff/readeq.toml model --corner ss_125C_1v71`, 21 December
2026, bench_cpu_min 57.41 and 31.3 minutes of wall time). It repeated the
training above on its own blocks. Its figures are listed below beside those
of README.md at slow.

============================================  ==================  ==================
Model bench at slow                           README.md           New RTL
============================================  ==================  ==================
Strobe code and slicer codes of DQ 0          10; 39, 15, 39, 15  48; 41, 15, 41, 15
Training of eight DQs                         161.5 us            179.4 us
Timing margin at 1e-12, worst DQ of the byte  0.372 UI            0.3605 UI (DQ 0)
Timing margin at 1e-12, DQ 0                  0.394 UI            0.3605 UI
Plain-slicer eye, delay-centred strobe        22 mV               21.5 mV
DFE eye at DQ 0's codes                       264 mV              262.2 mV
Training flags: window, level, clamped        0, 0, 0             0, 0, 0
============================================  ==================  ==================

The rule added 294 generic cells to one rq_dqs_sweep in Yosys (read_slang,
synth, 2488 to 2782). The lane bench, the other corners and the OpenROAD flow
were not run with it.

61.4 Outcome
------------

The search one UI along centres the strobe on the DFE eye, but with the
bench's seeds it fails both conditions of a change to the training: the
logic case skew_one_ui misses, and the model bench's worst margin at slow
falls from 0.372 to 0.3605 UI. Both come from the draw of h1 and the centre
term after the changed timing, not from the new delay codes. The RTL and its
test were therefore not taken, and rq_dqs_sweep is as before. The eye-centre
row stands with two recorded attempts. A rule that moves the strobe will
keep changing these draws until the adaptation's spread and its bias
against the noiseless terms at slow are reduced, so that work comes first.

62. Threshold tables with two codes a transient, not adopted
============================================================

The two slicers of each half are one schematic, and note 54 found that
slicers 1 and 3 give the thresholds of slicers 0 and 2. A trial table job,
run for all four jobs from a copy of readeq/quad.py that is not kept in
the project, therefore searches two codes of a job in one transient and
its one warm-up. Slicers 0 and 2 take the first code of each pair in the
job's order and slicers 1 and 3 the second, and each figure is written for
both slicers of its half. A lone last code is searched as table_job does.
Where a half cannot reach the second code of a pair, the first code is
searched again for that half alone and the half is left unmeasured from the
second code on. The guess for the second code is taken from the table with
the first code's guess written in, with the sum of both spans. The trial
was not adopted, and thresholds() is unchanged.

62.1 Runs
---------

Every run was made on 21 December 2026 on the quad's block deck of note 27,
outside signoff, in the manner of section 59.1. The corner header was the
first 22 lines of the deck that `signoff sim signoff/readeq.toml odt
--corner tt_25C_1v80` wrote, the netlist the ten cell files of spice/, and
signoff's start-up file was copied into each working folder. The SIGNOFF_*
variables named that corner and READEQ_SLOTS was 6. The runs are listed
below.

=====  ==========================================================  ==========
Run    Command                                                     Started
                                                                   (UTC)
=====  ==========================================================  ==========
A      thresholds() with its four jobs side by side, from the      12:40:02
       trial copy's command line
B      the trial's four jobs, two at a time, from the same         12:40:51
       command line
C1     a script outside the tree calling measure() at the pairs    13:02:45
       (48, 40), (48, 56) and (56, 48), three sessions
C2     the same script at the pair (56, 48) alone                  13:06:20
=====  ==========================================================  ==========

A and B ran side by side on the same tree, so at most six ngspice
processes ran at once. The search code of both is that of d7ab2b5, to which
the trial copy added the twin job and a command line. The machine's load was 0.1 before the
runs. The CPU times are those of ngspice, read from /proc before each
session closed.

62.2 Cost
---------

Each job's transients (with the short clock run that places the first
slots), points and ngspice CPU time are listed below.

==============  =======  =========  ==========  =======  =========  ==========
Job             A runs   A points   A CPU (s)   B runs   B points   B CPU (s)
==============  =======  =========  ==========  =======  =========  ==========
mission_up      5        46,315     488.7       3        35,965     385.5
mission_down    4        28,683     319.9       3        21,540     246.1
training_up     7        76,058     799.8       4        52,898     545.8
training_down   6        65,396     692.8       5        65,612     674.1
All             22       216,452    2301.2      15       176,015    1851.5
==============  =======  =========  ==========  =======  =========  ==========

B ran 18.7 % fewer points than A and 19.5 % less ngspice time. A repeated
the 216,452 points of run B of section 59.4 exactly. A took 810.4 s of wall
time and 38.68 CPU-minutes for the whole process, B 1075.4 s on its pool of
two and 31.21 CPU-minutes. A pair costs more points than one code, because
the two slicers of a half no longer share their slots and each search gets
at most half of them. training_down saved nothing, because the pair (8, 4)
lost code 4 on the odd half and code 8 was searched again for that half.

62.3 Thresholds
---------------

Within A, slicer 1 less slicer 0 and slicer 3 less slicer 2 were exactly
zero at every code of both tables. Both slicers of a half decide the same
slots, and the deck has no mismatch, so the twins are identical. Mismatch
between the slicers is measured by the offset bench (note 52).

B less A is listed below in mV for each half. B writes one figure for both
slicers of a half, and A's slicers of a half are identical, so the
difference is the same for both slicers of the half. The pair that
measured each code is given beside it. On the training references the even
half sits on vref_hi and the odd half on vref_lo.

========  =========  =============  =============  ============  ============
Code      Mission    Mission,       Mission,       Training      Training,
          pair       even half      odd half       pair          even / odd
========  =========  =============  =============  ============  ============
0         none       none           none           0 alone       none / none
4         none       none           none           8, 4          -1.50 / lost
8         8 alone    +0.60          -0.09          8, 4          +0.49 / +0.55
16        24, 16     +0.31          +0.76          24, 16        -0.14 / +0.61
24        24, 16     -0.70          -0.46          24, 16        -0.57 / -0.13
32        32, 40     +0.63          +0.28          32, 40        +0.06 / +0.52
40        32, 40     +0.29          -0.58          32, 40        -0.32 / -0.41
48        48, 56     +3.30          +1.53          48, 52        +0.35 / +0.32
52        none       none           none           48, 52        +0.38 / -0.25
56        48, 56     -2.74          -0.69          56, 63        none / +1.80
63        none       none           none           56, 63        none / +1.51
========  =========  =============  =============  ============  ============

The odd half's training code 8 comes from the search of code 8 alone that
followed the loss of code 4. Every code that both runs measured agrees
within 2 mV except mission codes 48 and 56 on the even half (+3.30 and
-2.74 mV). A measured training code 4 of slicers 2 and 3 on vref_lo
(-284.88 mV) and B did not, because the search of slicer 3 there ended
with a bracket of -287.58 to -285.47 mV, wider than 1 mV. Every other code that A measured was measured by B, and
both left code 0 and the even half's codes 56 and 63 of the training table
unmeasured. The three references agreed within 0.01 mV.

62.4 Aperture
-------------

The aperture is searched in the transient of code 32. In A all four
slicers sit at code 32, in B slicers 1 and 3 sit at code 40. The instants
are listed below in ps after each slicer's clock, as printed to 0.1 ps.

==========  =========  =========  =========  =========  ==========  ==========
Run         Slicer 0   Slicer 1   Slicer 2   Slicer 3   Even half   Odd half
==========  =========  =========  =========  =========  ==========  ==========
A           14.6       14.6       17.4       17.4       14.57       17.36
B           14.6       17.5       17.4       17.4       16.07       17.44
==========  =========  =========  =========  =========  ==========  ==========

Slicer 1 at code 40 sampled 2.9 ps later than slicer 0 at code 32 in the
same transient, so B's even half, the mean of its two slicers, lies 1.5 ps
after A's. The aperture of B is therefore not that of code 32, and a
trial that is taken would need the aperture searched with both slicers of a
half at one code. The cause of the later instant at code 40 was not traced.

62.5 Pull between the slicers of a half
---------------------------------------

In B the two codes of the pair (48, 56) moved towards each other on the
even half. Runs C1 and C2 searched single mission transients at fixed pairs
by measure(), with A's thresholds as guesses and an 8 mV span. The results
are listed below as the difference from A in mV (slicers 0 to 3).

=====  ===============  ==================================  ========  ========
Run    Slicer codes     Difference from A (mV)              Points    CPU (s)
=====  ===============  ==================================  ========  ========
C1     48, 40, 48, 40   -0.84, +0.63, -0.86, +1.34          11,777    107.0
C1     48, 56, 48, 56   failed, slicer 3                    18,613    178.1
C1     56, 48, 56, 48   not read                            18,613    175.2
C2     56, 48, 56, 48   failed, slicer 2                    18,613    173.8
=====  ===============  ==================================  ========  ========

With code 40 beside it, code 48 fell by 0.85 mV and code 40 rose by 0.6 to
1.3 mV, so each slicer's threshold moved towards that of its twin. In B, 22
of the 28 differences at paired codes have the sign of such a pull, and the
largest are at the pair (48, 56), whose thresholds lie 121 mV apart against
86 mV for the pair (40, 48). The searches at the pair (48, 56) ended
on the odd half's code-56 slicer with a bracket of 281.31 to 283.25 mV,
wider than 1 mV after the search's ten passes, and ended the same way with
the two codes swapped between the slicers. The figures follow the codes,
not the slicer. The script of C1 read its results in order and stopped at
the failed run, so the result of the pair (56, 48) there was not printed
and the pair was run again as C2. The mechanism of the pull and of the
stalled bracket was not probed. A shared node of the half (the pad or
vref_e kicked back by the twin's decision) and a pad that lands further off
its aim when its level alternates by 120 mV are the likely candidates.

62.6 Outcome
------------

The trial saves 18.7 % of the points and 19.5 % of the ngspice time at
typical. It misses the 2 mV aim at mission codes 48 and 56 (+3.30 and
-2.74 mV), loses training code 4 of the odd half, and moves the even
half's aperture by 1.5 ps, so it was not taken. thresholds() and every
bench are unchanged. The trial was not run at slow or fast. A version that
pairs only codes closer than 8 codes apart, or that pairs a code with its
mirror about midscale, was not tried.

The synthetic tests of the trial showed a hazard of half_levels in the
present search. When the brackets of a half's two slicers touch and each
needs one more level, the one shared level lands on the common end of both
brackets, and with a pad that lands exactly on its aim it repeats until
the passes run out. The test slicers therefore landed 0.13 mV off their aim,
as the deck's pad does. No search on the deck was seen to stall this way,
and half_levels was not changed.

63. Eye centre at slow, the third attempt
=========================================

63.1 Cause of the spread
------------------------

Notes 57 and 61 moved DQ 0 one UI along, and each time the byte's worst
model margin at slow fell below the 0.372 UI of the previous RTL through the
draw of h1 and the centre term. This attempt first looked at that draw. The
margin of DQ 0 at code 10 was computed with model.margin on the slow blocks
of the clean-clone CI run of 3f0e88f, over a grid of h1 and centre terms
about its offset codes (31 on every slicer). The results are listed below.

=====  =======  =======  =======  =======  =======  =======
h1     Centre   Centre   Centre   Centre   Centre   Centre
       -7       -6       -5       -4       -3       -2
=====  =======  =======  =======  =======  =======  =======
10     0.3708   0.4040   0.4142   0.4052   0.3776   0.3497
11     0.3826   0.4080   0.4124   0.4006   0.3730   0.3452
12     0.3855   0.4108   0.4102   0.3943   0.3681   0.3405
13     0.3882   0.4102   0.4078   0.3877   0.3618   0.3355
14     0.3908   0.4078   0.4050   0.3812   0.3551   0.3287
=====  =======  =======  =======  =======  =======  =======

The margin is flat for centre terms of -6 and -5 and falls by 0.016 to
0.028 UI a code above them. The training gives -4 or -3, so every DQ sits on the
steep side and a one-code draw decides the row. The target was traced step
by step at code 10. The noiseless class medians of model.conditional_levels,
converted to training codes and passed through the logic's formula (step
ratios 325 and 235 of 256, offsets 31), give a centre term of -4.94 codes
and h1 of 11.55. Solving each class for the level that half of its samples
exceed, with the 5 mV noise and the 10 ps jitter, moves the centre term only
to -4.64. The trainings, however, end at -4 and -3, and averaging the last
256 words in place of 64 (trial T2 below) put DQ 0 at -3, so the level
itself, and not the short average, lies about one code above the median.

The cause is the PRBS7 pattern. Each class holds only 32 samples, and their
noiseless levels have wide gaps just above the median (922.1 to 942.5 mV in
the class (1, 1) of the even half, 336.7 to 358.0 mV in the class (0, 1)
of the odd half). Inside such a gap 15 of 32 samples lie above the
threshold, so a level that steps one whole code (8 to 11 mV) drifts down
only weakly and wanders across the gap. Its mean therefore lies about one
code above the median in every class, and the four classes add up in the
centre term. Smaller steps shorten that wander, because the weak drift
then acts over several steps for each code.

63.2 Rules
----------

Two changes were made to the logic, each with its own trials.

1. rq_dqs_sweep. When the fine search finds no complete window and the
   passing run reaches code 0 (or code 127) with a failing code on its other
   side, the search is repeated once around the coarse window moved one UI
   away from that end. The UI is the distance between the first two
   openings after a failing code in a coarse pass (40 codes at slow). If the
   moved search finds a complete window, the centre is placed half that
   window's width (rounded down) from the found edge of the cut run, limited
   to the line, and the window is kept as the cut run. Otherwise the
   previous window and centre are kept as before. The strobe therefore stays
   in the UI that the coarse sweep chose, and only the width is taken from
   the complete window.
2. rq_lms. Each level code carries two fraction bits and steps a quarter
   code on each observation. Its DAC is driven with the level rounded to a
   whole code, and the mean of the last 64 words keeps eight fraction bits.

The Icarus test of the sweep (tests/test_dqs_sweep.py with
tests/logic/sweep_tb.sv) runs one coarse and one fine pass against fixed
pass maps: DQ 0's maps at slow (a window cut at code 0, placed at code 7),
two widths one UI along (27 and 21 codes, placed at 7 and 10), a window cut
at code 127 (placed at 120), a complete window (kept at its middle), unequal
coarse windows in both orders, a cut window without a second opening and
one without a complete window one UI along (both keep the coarse centre),
and a missing or garbled map. Three of its twelve cases fail on the previous
RTL. In Yosys's generic synthesis (read_slang, synth) rq_dqs_sweep grew
from 2488 to 2968 cells and rq_lms from 2607 to 2989, about 6,900 cells for
the byte. The OpenROAD flow was not run.

63.3 Trainings on the stored blocks
-----------------------------------

The byte was trained with readeq.logic.train on the blocks and the byte of
the model bench in the clean-clone CI run of 3f0e88f, at every corner, with
the bench's seeds and with each seed raised by 1000 and by 2000, on
21 December 2026. Each training ran alone on one core and took 35 to 83 s
of wall time, 63 trainings in all. The trials are listed below.

=========  ===========================================================
Trial      Logic
=========  ===========================================================
Previous   RTL of 3f0e88f
T1         sweep rule alone
T2         last 256 LMS words averaged in place of 64
T3         quarter-code LMS steps
T4         quarter-code steps, last 256 words averaged
T5         quarter-code steps, rounded codes averaged in place of levels
T6         sweep rule and quarter-code steps (taken)
=========  ===========================================================

The figures at slow are listed below. The DQ 0 middle is the middle of DQ
0's 1e-12 bathtub from its trained code at the median step of 15.05 ps. No
training set a flag, and every one finished.

=========  ======  ================================  ==============  ========  ============  ========  ========
Trial      Seeds   Delay codes of the byte           DQ 0 codes      DQ 0      Worst margin  Mean      Training
                                                                     middle    (UI, DQ)      margin    (us)
                                                                     (codes)                 (UI)
=========  ======  ================================  ==============  ========  ============  ========  ========
Previous   Bench   10  89  10  46  14  49  10  46    39, 15, 39, 15  -2.20     0.3719, 7     0.3872    161.5
Previous   +1000   49  48  10  45  53  89  10  46    41, 17, 40, 16  -0.86     0.3455, 0     0.3788    161.1
Previous   +2000   10  88  12  45  14  49  10  46    41, 15, 41, 15  -2.87     0.3498, 2     0.3760    162.5
T1         Bench    7  88   9  46  12  48   9  46    39, 15, 39, 15  +0.73     0.3751, 2     0.3853    184.7
T1         +1000   49  47  10  45  53  90   9  46    40, 16, 39, 15  -0.77     0.3734, 0     0.3820    182.1
T1         +2000    7  88  10  46  12  49   9  46    41, 15, 41, 15  +0.06     0.3611, 0     0.3802    185.3
T2         Bench   10  89  10  46  14  49  10  46    40, 16, 40, 16  -2.33     0.3496, 2     0.3734    160.9
T2         +1000   49  47  10  45  52  89  10  47    40, 16, 39, 15  -0.77     0.3505, 4     0.3765    161.1
T2         +2000   10  88  12  45  14  49  10  46    39, 15, 39, 15  -2.20     0.3498, 2     0.3778    162.5
T3         Bench   10  89  10  45  14  49  10  47    39, 15, 39, 15  -2.20     0.3757, 2     0.3991    145.3
T3         +1000   49  48  10  46  53  90  10  46    39, 15, 38, 14  -0.48     0.3749, 4     0.3986    161.1
T3         +2000   10  88  12  45  14  49  10  46    38, 16, 38, 16  -1.66     0.3700, 5     0.3956    163.0
T4         Bench   10  89  10  45  14  49  10  47    38, 16, 38, 16  -1.66     0.3757, 2     0.3999    145.3
T4         +1000   50  48  10  46  52  90  10  46    39, 15, 38, 14  -1.37     0.3765, 4     0.3958    162.1
T4         +2000   10  88  12  45  14  49  10  46    38, 16, 38, 16  -1.66     0.3800, 6     0.3996    163.6
T5         Bench   10  89  10  45  14  49  10  46    39, 15, 39, 15  -2.20     0.3757, 2     0.3967    145.3
T5         +1000   49  48  10  46  53  89  10  46    40, 16, 39, 15  -0.77     0.3734, 0     0.3931    161.1
T5         +2000   10  88  12  45  14  49  10  46    38, 16, 38, 16  -1.66     0.3700, 5     0.3931    163.0
T6         Bench    7  89  10  46  13  49  10  47    39, 15, 39, 15  +0.73     0.3850, 6     0.3991    184.7
T6         +1000   49  47  10  45  53  90   8  46    39, 15, 38, 14  -0.48     0.3749, 4     0.3907    182.6
T6         +2000    8  88   9  46  11  48   9  47    39, 15, 39, 15  -0.40     0.3697, 2     0.3936    212.6
=========  ======  ================================  ==============  ========  ============  ========  ========

The worst margins at typical and fast, in the order bench's seeds, +1000
and +2000, are listed below with the longest training of the six.

=========  ========================  ========================  ========
Trial      Worst margin, typical     Worst margin, fast        Longest
           (UI)                      (UI)                      (us)
=========  ========================  ========================  ========
Previous   0.3321, 0.3321, 0.3341    0.3762, 0.3312, 0.3190    220.2
T1         0.3321, 0.3321, 0.3341    0.3762, 0.3506, 0.3190    271.2
T2         0.3671, 0.3663, 0.3680    0.3505, 0.3702, 0.3520    220.2
T3         0.3724, 0.3885, 0.3925    0.3816, 0.3781, 0.3824    220.8
T4         0.3724, 0.3726, 0.3721    0.3816, 0.3853, 0.3824    220.8
T5         0.3724, 0.3663, 0.3680    0.3816, 0.3750, 0.3824    220.8
T6         0.3724, 0.3885, 0.3925    0.3816, 0.3589, 0.3824    271.6
=========  ========================  ========================  ========

At typical and fast DQ 0 trains inside its line, and its middle lies -1.18
to +0.48 codes from its trained code with every trial. The sweep rule acted
there only at fast with the seeds raised by 1000, where it changed the
codes of other DQs near the top of the line and made the training 271 us
long.

The sweep rule alone (T1) places DQ 0 at code 7 in the two draws that used
to end on the fallback, within 0.8 codes of its bathtub middle, and it kept
the worst margin at slow at or above 0.3611 UI in these three draws. At
typical and fast the worst margin stays at 0.319 to 0.334 UI in four of six
draws. Averaging longer (T2) moves every level further into its gap and puts
the worst margin at slow at 0.3496 to 0.3505 UI. The quarter-code steps (T3
to T5) lift the byte's mean margin at slow by 0.01 to 0.024 UI and its worst
margin at every corner to 0.366 UI or more. T4 gives the narrowest spread but leaves DQ 0 on the
fallback, and averaging the rounded codes (T5) is no better than averaging
the levels. T6 combines the sweep rule with T3. With it the worst margin at
slow is 0.3850, 0.3749 and 0.3697 UI over the three seed sets, DQ 0's middle
lies +0.73, -0.48 and -0.40 codes from its code, and the longest training
is 271.6 us against 2 ms.

The sweep rule does not act at typical with the bench's seeds, and there T1,
which carries the rewritten rq_lms at whole-code steps, gave the same codes,
margins and training time as the previous RTL. The rewrite of the widths
therefore changes nothing by itself.

63.4 Logic and model benches
----------------------------

The logic bench was run with T6 (`READEQ_SLOTS=3 signoff sim
signoff/readeq.toml logic`, 21 December 2026, bench_cpu_min 13.03, 784 CPU
seconds and 291 s of wall time from /usr/bin/time). It printed failures = 0,
listed_misses = 0 and listed_passes = 2 of 17 cases. Both listed cases
(closed_plain_ff and start_96_ss) passed and were taken off the list of
misses, and skew_one_ui passed. The training times of the cases were 125.7
us (no_window) to 254.2 us (skew_one_ui).

The model bench was then run at slow (`READEQ_SLOTS=3 signoff sim
signoff/readeq.toml model --corner ss_125C_1v71`, 21 December 2026, tree
of 5338d0a, bench_cpu_min 52.62 and 26.0
minutes of wall time). It measured its own blocks and repeated the
training of T6 with the bench's seeds exactly. Its figures are listed below
beside those of the clean-clone CI run of 3f0e88f.

============================================  ==================  ==================
Model bench at slow                           CI of 3f0e88f       T6
============================================  ==================  ==================
Strobe code and slicer codes of DQ 0          10; 39, 15, 39, 15  7; 39, 15, 39, 15
Training of eight DQs                         161.5 us            184.7 us
Timing margin at 1e-12, worst DQ of the byte  0.372 UI (DQ 7)     0.385 UI (DQ 6)
Timing margin at 1e-12, DQ 0                  0.394 UI            0.3936 UI
DQ 0 margin before and after the sample       0.250, 0.144 UI     0.1792, 0.2144 UI
Plain-slicer eye, delay-centred strobe        22 mV               21.5 mV
DFE eye at DQ 0's codes                       264 mV              274.2 mV
Training flags: window, level, clamped        0, 0, 0             0, 0, 0
============================================  ==================  ==================

DQ 0's bathtub now opens 0.0176 UI more after the sample than before it,
which places its middle 0.73 codes after the trained code. With the 0.33
codes by which the transistor eye lay before the model's in note 57, the
lane's figure would be about +0.4 codes.

63.5 Lane bench at slow
-----------------------

The lane bench was run once at slow with T6 (`READEQ_SLOTS=3 signoff sim
signoff/readeq.toml lane --corner ss_125C_1v71`, 21 December 2026, tree of
8e4438f, bench_cpu_min 74.17 and 51.9 minutes of wall time). It trained the
byte as the model bench did (strobe code 7, slicer codes 39, 15, 39, 15,
184.7 us) and met every row it judges except ami_agreement, which is not
built. Its figures are listed below beside those of the clean-clone CI run
of 3f0e88f.

=============================  ==================  ==================
Lane figure at slow            CI of 3f0e88f       T6
=============================  ==================  ==================
errors, of bits compared       0 of 140            0 of 140
eye_mv                         293                 305
eye_early_mv, eye_late_mv      246, 125            178.5, 199.9
eye_centre_codes               -2.24               +0.58
model_eye_mv, model_error_pct  284, 3.3            290.2, 4.87
=============================  ==================  ==================

The transistor eye's middle now lies 0.58 codes after the trained strobe
code, against the project's row of two codes, and its early and late
heights differ by 21 mV in place of 121 mV.

63.6 Outcome
------------

T6 is taken into the logic. The quarter-code LMS steps remove most of the
levels' wander above their class medians, so the byte's worst margin no
longer hangs on one draw. Over the nine trainings of 63.3 it lies at 0.359
to 0.393 UI against 0.319 to 0.376 UI with the previous RTL, and at slow at
0.370 to 0.385 UI. The sweep rule places a window cut at a line end from its
own edge and keeps the strobe in the UI that the coarse sweep chose, and at
slow it brought DQ 0 within 0.8 codes of its bathtub middle in all three
draws. With the bench's seeds the model bench's worst margin at slow rose
from 0.372 to 0.385 UI and the lane's eye centre moved from -2.24 to +0.58
codes. The logic bench passed its 17 cases with both former listed misses.

Typical and fast were run on the stored blocks only, and the lane and model
benches there were not run with T6. DQ 0's centre term at slow is still -4
against the -5 to -6 at which the margin is flattest. On the noiseless
levels the logic's conversion from training to mission codes (one step
ratio a half, and the mission offsets taken for the training zeros) gives
-4.94 codes where the mission tables give -5.96. That bias and the OpenROAD
flow with the larger rq_dqs_sweep and rq_lms were not worked on.

64. Planted fault for the model bench, none found
=================================================

A slip in dac6 or slicer_quad was sought that the model bench catches at
the slow corner through the timing_margin row, which asks for at least
0.35 UI and read 0.3719 UI in the clean-clone CI run of 3f0e88f. None was
found that turns the row into a clear failure while the bench runs to its
end, so no patch and no planted-fault entry were added. A slip that shrinks
the DAC's range stops the training with a model error, which the fault
check counts as a crash. A timing difference between the halves is caught
well, but no single slip of either cell makes one.

64.1 Method
-----------

Every run was made on 21 December 2026 outside signoff, from the worktree
at 68ab531. The blocks were those that the model bench measured at
ss_125C_1v71 in the CI run of 3f0e88f, read from the job file of its
training. A script outside the tree, not kept in the project, replaced the
threshold tables, the three references and the aperture, trained the byte
with readeq.logic.train and took the figures with lane.training_figures,
lane.byte_margin, model.margin and model.dfe_eye. Trained on the stored
blocks unchanged it gave the CI figures exactly (0.3719 UI on DQ 7, 161.5
us, codes 39, 15, 39, 15 and strobe code 10). A training took about 60 s of
wall time.

The slips were applied by text substitution to the cells.spice of that CI
run, and the corner header was its header.spice. The tables came from
quad.thresholds, and the aperture screens from quad.table_job at code 32 of
the mission reference alone, both with READEQ_SLOTS=3.

64.2 Changed tables, no simulation
----------------------------------

The stored tables were first changed by hand to learn what the model can
catch. Each threshold was scaled about its own code-32 value, or the odd
half's aperture was moved later. In the rows marked "ends filled" the
training codes that CI left unmeasured (code 0 of the odd half, code 63 of the even half)
were filled by extrapolation from their neighbours before the scaling, as a
real slip would bring them within reach. The outcomes are listed below.

=========================  ==================================================  ==========
Change                     Outcome                                             margin_ui
                                                                               (UI)
=========================  ==================================================  ==========
step x0.25                 ModelError in LMS, slicer 3 at code 3               none
step x0.5                  ModelError in LMS, slicer 3 at code 3               none
step x0.5, ends filled     ModelError in FINE, slicer 1 at code 0              none
step x0.6, ends filled     ModelError in FINE, slicer 1 at code 4              none
step x0.7, ends filled     ModelError in FINE, slicer 1 at code 7              none
step x2                    trained, h1 6 codes, centre -2 codes                0.3576
odd aperture +100 ps       trained, h1 12 codes, centre -3 codes               0.2236
odd aperture +200 ps       trained, h1 13 codes, centre -6 codes               0
=========================  ==================================================  ==========

The lower slicers sit at code 15 at slow, 124 mV below vref, because the
data centre lies 41 mV below it. A step 30 % smaller asks for a code below
8, where the mission table ends. model.decisions then meets a sample that
the bound of an unmeasured code cannot decide and raises, the training run
stops, and lane.train_byte raises in turn. Between a scale of 0.7 and 1 the
training moves the codes and mends the step, so a range slip either stops
the bench or leaves the row passing. A doubled step trains to within 0.022
UI of the row, too close to count as a catch. By the same scaling a
tripled step would put the training threshold of code 16 near -460 mV,
beyond the search's 400 mV limit at an inner code, where table_job raises.
A difference of aperture between the halves cannot be
trained out, because both halves take one delay code, and 100 ps of it
costs 0.15 UI.

64.3 Output wires of the odd half
---------------------------------

The only lines of slicer_quad that differ between the halves and sit on
the sampling path are the wire capacitors of the comparator outputs. Those
of the odd half (Cwop2, Cwon2, Cwop3 and Cwon3, 0.5 fF each) were raised
together, and the aperture was searched at code 32. The results are listed
below, with the ngspice CPU time of each session.

===========  ===================  ===================  ========
Odd wires    Threshold at 32,     Aperture,            CPU (s)
(fF)         even / odd (mV)      even / odd (ps)
===========  ===================  ===================  ========
0.5          8.43 / 7.79          22.37 / 25.17        153.0
5            9.04 / 7.04          22.38 / 28.04        148.0
10           8.46 / 6.50          22.50 / 22.45        137.3
14           9.08 / 11.88         22.60 / 22.56        123.8
20           not printed          search failed        185.4
===========  ===================  ===================  ========

Up to 14 fF the odd aperture moved by no more than the 3 ps by which the
search repeats (note 54.3), which fits a comparator whose sample is set
before its outputs regenerate. At 20 fF the search of slicer 2 left +-400 ps and
raised. The clocks, the input and the integrating nodes of both halves are
the lane's own nets or pins of one cell (every DAC is a dac6, every arm a
slicer_quad_strongarm), so any other slip that times one half apart from the
other swaps a clock or a reference between the halves. The threshold
searches would read such a slicer one slot off, or beyond 400 mV on the
training references, and stop. Those slips were not simulated.

64.4 Standard-Vt input pair
---------------------------

With the lvt suffix left off both devices of the input pair (Xinp and Xinn
drawn as sky130_fd_pr__nfet_01v8), the slicer's gain changes most at the
far common modes of the training references, where the levels are learnt,
and little at vref. The tables were searched with quad.thresholds in 1722.5
CPU s of ngspice and 737.5 s of wall time. The thresholds of slicers 0 and
2 are listed below in mV against the clean tables of the CI run. On the
training references slicer 0 sits on vref_hi and slicer 2 on vref_lo.

======  ===================  ===================  ===================
Code    Mission, slicer 0    Training, slicer 0   Training, slicer 2
        clean / slip         clean / slip         clean / slip
======  ===================  ===================  ===================
0       none / none          -260.8 / -254.4      none / none
4       none / none          -236.3 / -230.3      -266.9 / none
8       -168.5 / -176.0      -207.7 / -203.2      -206.5 / none
16      -117.7 / -123.5      -144.7 / -142.5      -129.4 / -231.1
24      -59.3 / -63.3        -72.1 / -72.2        -64.0 / -87.5
32      8.4 / 6.3            13.0 / 11.7          2.1 / 0.2
40      79.5 / 76.7          104.0 / 100.6        64.0 / 72.8
48      149.4 / 144.2        198.7 / 192.1        119.7 / 134.4
52      none / none          244.8 / 233.6        143.2 / 160.0
56      213.2 / 204.6        296.6 / 279.6        165.9 / 185.5
63      none / none          none / 363.7         203.4 / 224.8
======  ===================  ===================  ===================

Slicers 1 and 3 gave the figures of slicers 0 and 2. The odd half lost
codes 0 to 8 on vref_lo and the aperture moved to 25.28 and 28.08 ps. The
byte trained with no flags to codes 40, 16, 41, 17 on DQ 0, h1 of 12 codes
and a centre of -3 codes, and gave 0.3533 UI (DQ 2), 0.3609 UI on DQ 0 and
a DFE eye of 237.6 mV. The odd half's lower level sits where the vref_lo
table now steepens, so the centre moves by one code. The loss of 0.019 UI
leaves the row passing, so the slip was not taken and the model bench was
not run on it.

64.5 Output mirrors without their multiplier
--------------------------------------------

The slip that the range screens stand for was simulated once. With m=4 left
off both output mirror devices of dac6 (Xoutn and Xoutp), each mirror has a
gain of two in place of eight. The tables were searched with
quad.thresholds in 1988.3 CPU s of ngspice and 708.0 s of wall time, and
every code of both tables was measured. The step about code 32 fell to
about 1.1 mV on the mission table (-20.2 mV at code 8 and +27.7 mV at code
56 on slicer 0), against 8.9 mV clean, and the aperture moved to 28.15 and
31.01 ps. The tables still rose with the code. The training stopped in the
offset calibration with a ModelError for slicer 3 at code 0, outside the
measured span, as in section 64.2. The model bench on this slip would
therefore end without figures.

64.6 Outcome
------------

No slip of dac6 or slicer_quad was found that the model bench catches at
slow while it runs to its end, so signoff/readeq.toml and tests/faults are
unchanged. The model bench was not run under signoff for any slip. A range
slip can become a catch of this bench only if the model gives a figure at a
code outside the measured span, for example with the mission table measured
at codes 0 and 63, and that was not done. A precharge device drawn ten times
too wide was not simulated. Because the precharge devices of the
integrating nodes set the DAC's gain, such a slip is expected to shrink the
range and to stop the training as the range slips of section 64.2 do.

65. Training codes of each half
===============================

The training table was searched at codes 0, 4, 8, 16, 24, 32, 40, 48, 52,
56 and 63 on both halves. The codes that the training logic's level
searches ask of the model were counted by retraining the byte, outside the
project, on the blocks that the model bench measured at each corner in the
clean-clone CI run of 3f0e88f, with every call of the model's threshold
lookup written to a file (a temporary edit that was not kept). The codes
asked of each slicer are listed below.

=========  ================  ================  ================  ================
Corner     Slicer 0          Slicer 1          Slicer 2          Slicer 3
           (vref_hi)         (vref_hi)         (vref_lo)         (vref_lo)
=========  ================  ================  ================  ================
Typical    29 to 47          16 to 33          30 to 55          16 to 34
Slow       29 to 45          10 to 33          28 to 47          10 to 33
Fast       30 to 49          18 to 33          29 to 60          26 to 38
=========  ================  ================  ================  ================

No code below 10 was asked at any corner, and the even half asked none
above 49. Code 0 could not be searched on either half at typical, and code
56 not on the even half, because their thresholds lie beyond 400 mV of the
reference, so those searches ran to their widenings and were dropped. The
training table now holds codes 8, 16, 24, 32, 40, 48 and 52 on the even
half and also 56 and 63 on the odd half. table_job searches a half only at
its own codes and passes over a code that no active half needs. A code
outside a half's measured span still raises in the model wherever the
decision is not bounded by the rising table, so a training that wandered
further would stop the bench rather than take a guess.

The byte was trained again at the three corners on the stored blocks with
the dropped codes blanked, and gave the same codes, delay codes, taps,
centre terms, training times (178.79, 161.48 and 204.03 us) and flags as
on the whole tables. The A/B at typical ran the training jobs of the new
table_job (B) beside a whole thresholds() run on the previous tree (A),
both outside signoff on 21 December 2026 with the corner header and cells
of that CI run and a pool of two and four threads while other simulations
shared the machine. A repeated the CI run's tables within 0.03 mV. The
results are listed below.

==================================  ===========  ===========
Training jobs at typical            A            B
==================================  ===========  ===========
training_down transients, points    6, 65,396    4, 46,211
training_up transients, points      7, 76,058    7, 75,877
ngspice CPU (s)                     1208.2       1110.1
Largest difference, B less A (mV)   \            +0.80
==================================  ===========  ===========

Every threshold that both measured was identical except on the odd half at
codes 56 (+0.20 mV) and 63 (+0.80 mV), where the half now runs its
transient alone. With B's training table and the CI run's other blocks the
byte trained to the same codes as with A's, so the lane's deck and bits
are unchanged. The tables' points fall by 19,366 (7.5 %) at typical. The
ngspice time fell by less than the points, because the machine carried a
heavier load during B. Slow and fast were not run with the new table_job.

65.1 Shorter warm-up, not adopted
---------------------------------

A run of the block deck at code 8 and typical from its operating point
(60 ns, outside signoff, 21 December 2026, with the CI run's corner files)
showed why the warm-up is long. Each DAC's mirror gates ripple by 38 mV
(mir_n) and 64 mV (mir_p) over every clock period, kicked down as the
integrating nodes collapse and back up at reset, and their average over a
period stays within 0.6 mV of the operating point. The operating point
starts every gate at that average, so the gates reach their ripple with
the mirrors' time constant of about 10 ns, and the ibias line of each DAC
drifts by 0.7 mV over the same 60 ns with a much longer one.

Two shorter warm-ups were tried at code 8 with the mission references,
each from a script that reused measure() with the module's WARM and
COARSE_FROM changed. The thresholds are compared with the tables of the
previous tree's thresholds() run (A, note 65) in the table below, with the
present warm-up searched again from A's own thresholds as a control.

==============================================  ========  ========  ========
Run at code 8, typical                          Points    Even      Odd
                                                          B - A     B - A
                                                          (mV)      (mV)
==============================================  ========  ========  ========
24 cycles, from the operating point (control)   9,681     +0.11     -0.82
8 cycles, from the operating point              8,968     +1.95     -0.51
8 cycles, mirror gates set on their ripple      5,821     -4.02     +2.28
==============================================  ========  ========  ========

From the operating point the eight-cycle warm-up saved only 7 % of the
points, because the coarse search lost the cycles that it had inside the
warm-up and the settled search then needed more passes. Setting each
mirror gate with .ic to its value at the same phase of the settled ripple
(read from a 60 ns run at the same code) saved 40 % of the points, but
moved the thresholds by up to 4 mV, because the other states of the DAC,
such as its ibias line, still start from the operating point. Neither was
taken, and the warm-up stays at 24 cycles.

66. Slicer bench CPU time
=========================

The slicer bench prints bench_cpu_min as its last figure, as the other
benches do. It is the CPU time of the bench process and of every ngspice run
it has waited for, in minutes, and a report without it fails. The bench also
logs each deck's CPU time, and the threshold and loop decks log their
transient points and ngspice time (rusage) after every threshold search and
after the loop transient.

One cut was taken. The loop deck's two deser are cut to the parts that load
the nets it times, which took its CPU time at typical from 209.9 to 116.8 s
and moved no figure by more than 0.01 ps or 0.01 uW. The bench at typical
went from 9.34 to 7.45 CPU-minutes. The threshold deck and the park deck
are unchanged apart from the log lines.

66.1 Where the time goes
------------------------

The breakdown below comes from run A (listed in section 66.2), the bench at
typical with the decks of 68ab531 and the rusage lines added. Its figures
equal those of note 53.3 at typical to the printed digits. The ngspice time
is the transient analysis time that rusage reports, and the deck time is
the CPU time of the whole ngspice process. The park deck runs at slow alone
and was not part of this run, so its line repeats section 58.6.

===============================================  ==========  =======  ========  ===========
Part                                             Transients  Points   ngspice   Deck
                                                                      (CPU s)   (CPU s)
===============================================  ==========  =======  ========  ===========
Threshold, jobs 0 to 8 (codes 28 to 36 at vcm)   90          28,170   185.5
Threshold, jobs 9 to 12 (vhi and vlo)            40          12,520   57.0
Threshold, jobs 13 to 16 (codes 44, 20, 39, 15)  40          12,520   84.1
Threshold deck                                   170         53,210   326.6     350.4
Loop deck                                        1           5,833    202.1     209.9
Park deck (slow only, section 58.6)              9           207,000  not read  about 1,260
===============================================  ==========  =======  ========  ===========

Every threshold halving runs 313 points of 10 ps from the operating point,
about 6.1 ms a point on 281 kit transistors. The loop deck runs 34.6 ms a
point on 1041 kit transistors, 752 of them in the two deser. Outside its
transients the threshold deck spends about 24 s, and the loop deck about
8 s, which covers its load and every measure. Searches with equal points
took 11.9 to 22.5 s each, because the machine carried simulations of other
worktrees (a load of 6 to 8 on 8 cores). CPU times in this note therefore
scatter by about 15 % between runs of the same deck, and the point counts
are the firmer measure.

66.2 Trials
-----------

Each trial was compared with run A at typical. The figures must agree
within these bounds: lsb_mv, lsb_hi_mv, lsb_lo_mv, the four shifts and
offset_32_mv within 0.1 mV, dnl_max_lsb within 0.01 LSB, every resolve,
loop slack, clock-to-mux, clock-to-retime and mux time within 2 ps, and the
three power figures within 0.2 %. The runs are listed below. Every one was
made on 21 December 2026 with READEQ_SLOTS=1. The scratch runs used the
deck that readeq.slicer had written in the named run, with only the changes
given, in a folder outside the project.

===  ============  ==========================================================
Run  Corner        Command and decks
===  ============  ==========================================================
A    tt_25C_1v80   `signoff sim signoff/readeq.toml slicer --corner
                   tt_25C_1v80 --out build/ab/base_tt`, decks of 68ab531
                   with the rusage lines
B1   tt_25C_1v80   as A with --out build/ab/b1_tt, trials 1 and 2
B2   tt_25C_1v80   as A with --out build/ab/b2_tt, trials 1, 3 and 4
C    tt_25C_1v80   `ngspice -b slicer_loop.sp` on A's loop deck, trial 4
D    tt_25C_1v80   as C with trials 4 and 5
B3   tt_25C_1v80   as A with --out build/ab/b3_tt, trials 1, 4 and 5
S1   ss_125C_1v71  `signoff sim signoff/readeq.toml slicer --corner
                   ss_125C_1v71 --out build/ab/b3_ss`, trials 1, 4 and 5,
                   stopped in its park deck
S2   ss_125C_1v71  `.venv/bin/python -m readeq.slicer` with the SIGNOFF
                   variables set to the corner files of S1 and no park
                   corner, trials 4 and 5
S3   ss_125C_1v71  `ngspice -b` on S2's threshold deck without the rusage
                   lines
F    ff_n40C_1v89  `signoff sim signoff/readeq.toml slicer --corner
                   ff_n40C_1v89 --out build/ab/c_ff`, trials 4 and 5
G    ff_n40C_1v89  `ngspice -b` on F's loop deck at 5 ps, trial 5
G0   ff_n40C_1v89  as G with the whole deser
H    ss_125C_1v71  `ngspice -b` on S2's loop deck at 5 ps, trial 5
E    tt_25C_1v80   as A with --out build/ab/e_tt, trial 5 (as committed)
===  ============  ==========================================================

The trials and their results follow.

==  ===================================  =========  =========  ================================  =====
No  Change                               Deck       Runs       Result                            Taken
==  ===================================  =========  =========  ================================  =====
1   even slicers read at 2.125 ns, the   threshold  B1, S1,    equal at typical, lsb_mv          no
    odd jobs last at 2.8 ns after a                 S2         +0.146 mV at slow
    reset
2   10 ps step                           loop       B1         resolve up to +3.06 ps, loop      no
                                                               slack -2.92 ps, clock to mux
                                                               +3.04 ps
3   20 ps step                           threshold  B2         thresholds moved by up to         no
                                                               8.2 mV, lsb_mv 7.102 mV
4   7.5 ps step                          loop       C, F, G    within 0.99 ps at typical, loop   no
                                                               slack -6.52 ps and resolve up
                                                               to +3.70 ps at fast
5   deser cut as below                   loop       C, D, A,   within 0.01 ps and 0.01 uW at     yes
                                                    E, G, G0   typical and at fast
==  ===================================  =========  =========  ================================  =====

Trial 1 read the even slicers as their clock source starts to fall after
the second edge, as the deck reads the odd ones at 2.8 ns, and ran the two
odd jobs last after a reset with the stop time at 2.8 ns. It cut the
threshold deck from 53,210 to 42,260 points. At typical every figure was
equal to run A's to the printed digits. At slow (S1 against S2) jobs 0 to 3
were equal, and jobs 4 to 13 moved by 0.06 to 1.44 mV, so lsb_mv rose by
0.146 mV and shift_44_mv by 1.22 mV. The even slicers at slow therefore had
not always settled 575 ps after their edge, and the read stays at 2.8 ns,
after the clock has fallen and the SR latch holds. The odd jobs, read at
2.8 ns in both runs, moved by -0.11 and +0.19 mV after the reset. Each
halving starts from an operating point found from the last solution, and
the SR latches can settle either way, so the thresholds at slow may depend
on the order of the searches by about 0.2 mV. That was not probed further.

Trial 2 and B2 were both read against A. B2's loop figures moved by up to
14 ps, but its thresholds had moved under trial 3, and the loop deck tests
20 mV either side of them, so trial 4 was run again alone as run C. Trial 3
shows that the threshold deck needs its 10 ps step. At 20 ps each halving
ran 134 points with no shorter step taken, and the thresholds moved by
+2.6 mV at code 28 and -8.2 mV at code 44. Whether 10 ps is close enough to
a shorter step was not checked.

Trial 4 passed at typical (C against A) and was first committed, then
withdrawn when the fast run F, read against G at 5 ps on the same
thresholds, moved loop_slack_ps from 427.98 to 421.46 ps and
resolve_44_up_ps from 192.57 to 196.26 ps. The loop deck stays at 5 ps.

Trial 5 cuts the divide-by-8 (Xdiv8, Xeighthb), the word clock buffers
(Xloadb, Xrclk200, Xrclk100), the word and observation registers (Xword3 to
Xword0, Xobs1, Xobs0) and their two wire capacitors from each deser. The
deck keeps every device that loads a net it times: the retime flops on the
quad's outputs, the late-clock inverters, the shift register and the first
divider on clk and clk_n, and the word clock flop on the late clocks. The
bench writes the cut subcircuit (deser_loop) from the deser of the corner's
netlist and stops with an error when a named part is missing, so a later
change of the cell carries into the deck. Each deser falls from 376 to 200
kit transistors. The loop deck's CPU time fell from 153.0 to 77.4 s at
7.5 ps and typical (C, D), from 209.9 to 116.8 s at 5 ps and typical (A, E),
and from 218.6 to 124.7 s at 5 ps and fast (G0, G).

66.3 Figures
------------

The table lists the bench's figures before the cut (A) and as committed.
The committed slow and fast columns take the threshold figures from S2 and
F and the loop figures from H and G, because the threshold deck is the
committed one in those runs and the loop deck there ran at 7.5 ps. The
bench as committed was run whole at typical only (E), and its park deck
ran alone at slow (section 66.5).

====================  ===========  ===========  ===========  ===========
Figure                Typical, A   Typical, E   Slow, S2     Fast, F
                                                and H        and G
====================  ===========  ===========  ===========  ===========
lsb_mv                7.80908      7.80908      8.35938      7.41602
lsb_hi_mv             9.85303      9.85303      10.3921      8.69629
lsb_lo_mv             6.36035      6.36035      7.5957       6.18066
dnl_max_lsb           0.05146      0.05146      0.159346     0.0408217
offset_32_mv          1.9043       1.9043       1.25977      3.60352
shift_44_mv           101.713      101.713      99.2754      100.646
resolve_ps            253.592      253.593      339.344      195.007
loop_slack_ps         366.4        366.4        282.13       427.98
clock_to_mux_ps       355.14       355.14       475.19       266.66
clock_to_retime_ps    773.836      773.841      808.965      748.518
mux_data_ps           104.3        104.3        127.99       82.11
mux_select_ps         86.37        86.38        108.26       65.11
power_uw              1398.94      1398.94      1249.76      1586.47
Threshold deck (s)    350.4        329.9        252.7        293.0
Loop deck (s)         209.9        116.8        128.4        124.7
bench_cpu_min         9.34         7.45         not run      not run
====================  ===========  ===========  ===========  ===========

At typical and fast the threshold figures equal those of note 53.3 to the
printed digits. At slow they do not (lsb_mv 8.35938 against 8.33691), with
the threshold deck and the cells unchanged since that note, and S3 gave the
same figures as S2, so the log lines are not the cause. At fast the whole
deser at 5 ps (G0) gives loop_slack_ps 427.98 ps against 424.80 ps in note
53.3, on thresholds equal to that note's. Neither difference was traced.

66.4 What was not cut
---------------------

With the cut the bench costs about 7.5 CPU-minutes at typical, about 7 at
fast (293.0 s and 124.7 s for its decks), and about 6.4 at slow (252.7 s
and 128.4 s) before the park deck's 16 to 21, so 36 to 41 CPU-minutes for
the three corners against the 10 of the architecture's budget.

The threshold deck is now about 70 % of the bench at typical and fast. Its
170 halvings each need 10 ps (trial 3) and the read at 2.8 ns (trial 1).
Searches bracketed from the thresholds already found (codes 29 to
36 from the step of the codes before, the resolve codes from the DAC step)
would save about 30 of the 170 transients at the same resolution. That was
not tried, because its figures would move within their resolution rather
than stay equal, and the order effect of section 66.2 makes such an A/B at
slow harder to read.

The park deck is unchanged. A 15 ps step missed its A/B at slow (section
66.5), and its 40-cycle lead-in was not tried.

66.5 Park deck step at slow
---------------------------

The park deck alone was run at slow with `ngspice -b slicer_park.sp` on
21 December 2026, in a scratch folder, on the deck that readeq.slicer
writes with the corner files of run S1 (the deck of S1 itself). Run P10 kept
its 10 ps step and run P15 had only its .tran card at 15 ps. The bound is
one step of the park search, 0.375 mV, for every park figure. The table
gives both runs in mV, with the points of each of the eight park transients
and the CPU time of the ngspice process.

=====================  ===========  ===========
Figure                 P10          P15
=====================  ===========  ===========
park_steady_14_mv      -133.354     -134.127
park_steady_52_mv      166.861      165.596
park_14_1_mv           -3.375       -6
park_14_8_mv           0.375        1.125
park_14_64_mv          -0.375       0.375
park_52_1_mv           7.5          6.375
park_52_8_mv           1.125        -0.75
park_52_64_mv          -0.375       -1.5
Points a transient     27,694       19,578
CPU (s)                939.7        714.7
=====================  ===========  ===========

At 15 ps every one of the eight figures moved by more than one step (0.75
to 2.6 mV), so the step stays at 10 ps. P10 cost 15.7
CPU-minutes against the 21 of section 58.6. Its figures are not those of
note 58.7 at slow (park_steady_52_mv 166.861 against 164.787 mV, park_14_1_mv
-3.375 against -3 mV), as today's slow thresholds of section 66.3 are not.

67. Shared level of two touching brackets
=========================================

Design note 62 found that half_levels could stall. When the brackets of a
half's two slicers touch, one slot's level being the high end of one and the
low end of the other, and each needs one more level, the shared search
places its single level in the middle of the union. With brackets of equal
width that is the common end, which narrows neither bracket, and with a pad
that lands exactly on its aim the same level repeats until the passes run
out. half_levels now plans two levels across the union in that case, one
inside each bracket. Three tests run the case in both orders and close both
brackets on an exact pad. They fail on the previous search.

The new branch acts only where a planned level equals a bracket end
exactly. On the deck every level is the pad's measured level, so that
needs two measured widths equal to the last bit. The tables were not
searched again after the change.

68. Tables to the DAC's end codes and the planted mirror fault
==============================================================

Design note 64 found no slip of dac6 or slicer_quad that the model bench
catches at slow without stopping. A slip that shrinks the DAC's range
sends the training to codes past the ends of the tables, where the model
decides no sample that the bound of an unmeasured code cannot decide, so
the training raised. The logic can set any code, so the tables now reach
the DAC's end codes at both references: the mission table holds codes 0,
8, 16, 24, 32, 40, 48, 56 and 63, and the training table codes 0, 4, 8,
16, 24, 32, 40, 48, 52, 56 and 63 on both halves. This takes back the
training codes that note 65 dropped. An end code whose threshold lies
beyond the pad's reach is still left unmeasured, as before. Wherever the
model decided a sample on the bound of an unmeasured code, the measured
threshold decides it the same way, because the table rises with the code,
so a training that did not raise before gives the same codes.

The planted fault dac_mirror_units draws both output mirror devices of
dac6 (Xoutn and Xoutp) as one unit in place of four, a multiplier left off,
so the mirrors pass a quarter of the steered current. Its tables were
searched with quad.thresholds on 21 December 2026 outside signoff, with the
slow corner's header and cells of the clean-clone CI run of 3f0e88f and
the two mirror lines changed, in 2124.5 CPU s of ngspice and 666 s of wall
time with four slots. Every code of both tables was measured. The mission
thresholds of slicer 0 ran from -27.4 mV at code 0 to +33.2 mV at code 63,
about 1 mV a code, against -168.5 mV and +213.2 mV at codes 8 and 56 on the
clean tables. The byte was then trained with readeq.logic.train on the CI
run's other blocks at slow. The training finished in 152.6 us with every
level flag set, the slicer codes pinned at or near 63 and 0 on every DQ,
and a worst bathtub margin of 0 UI against the 0.35 UI of row
timing_margin.

The fault was then run through the model bench at slow on a copy of the
tree with the patch applied (`READEQ_SLOTS=4 signoff sim
signoff/readeq.toml model --corner ss_125C_1v71`, 21 December 2026, with a
lane bench of another tree on the same machine). The bench measured its own
blocks and ran to its end. It printed margin_ui = 0 against the 0.35 UI of
row timing_margin, which it reported missed, with training_us = 140.1,
level_flags = 32, clamped_codes = 18, slicer codes 63, 0, 63, 0 and a DFE
eye of 81.6 mV on DQ 0, and bench_cpu_min = 67.94. Its tables took 2945.7
CPU s of ngspice with every code measured.

69. Deserialiser load of the threshold deck
===========================================

The quad's block deck loads the slicers with the deserialisers' input
gates alone, each gate's channel tied to its rail (design note 27). That
load was compared with the whole deser and with the deser cut to its cells
on clk and clk_n and the cells that feed them (the anchor's cut of design
note 55). Each run searched the mission thresholds at codes 32, 48 and 16
in that order, and the aperture at code 32, in one session, outside
signoff on 21 December 2026 with the typical corner files of the
clean-clone CI run of 3f0e88f. All three started their searches from the
same guesses, so the pin-load run stands as the control of the other two.
The thresholds are given less those of the previous tree's thresholds()
run of note 65 (A), even half and odd half.

===================  ==============  ==============  ==============  ==============  ========
Deser in the deck    Code 16 (mV)    Code 32 (mV)    Code 48 (mV)    Aperture        CPU (s)
                                                                     (ps)
===================  ==============  ==============  ==============  ==============  ========
Input gates          +0.17, +0.24    +0.83, +0.83    -0.67, +0.87    17.4, 14.5      218
Clocked cells        +2.98, +2.38    +0.84, +0.82    -3.34, -3.60    15.8, 16.6      517
Whole deser          +2.39, +3.04    +0.84, +0.82    -3.34, -3.60    15.8, 16.6      1013
===================  ==============  ==============  ==============  ==============  ========

The whole deser moves the thresholds at codes 16 and 48 by 2.2 to 4.5 mV
against the pin load, about 2 % of the DAC's gain, and leaves code 32 where
it was. The clocked cut gives the whole deser's figures within 0.66 mV at
half its cost. The aperture moved by less than its 4 ps resolution. The
pin load therefore misses the whole deser by more than the 2 mV of an A/B,
and the likely cause is the clock load. Note 55 found that a clock gate in
a flop's stack loads its pin less than a gate tied to its rail, which moved
the clocks by about 4 ps. The clocked cut costs 2.4 times the pin load, or
about 40 more CPU-minutes a bench and corner for the tables, so it was not
taken, and the pending item quad_deck_deser_load holds these figures.

70. Planted LMS fault after the quarter-code levels
===================================================

The clean-clone CI run of cd5de42 (21 December 2026, 5590 s and 525.6
CPU-minutes on 8 cores) ended in SIGNOFF FAIL with every failing row of
the specification on the pending list. Its one unlisted failure was the
faults check: the patch of the planted fault lms_sign no longer applied,
because design note 63 rewrote the level update of rq_lms for quarter-code
steps. The other two faults were caught: dac_ref_units put lsb_mv at
3.06 mV at typical against row dac_lsb, and dac_mirror_units put
margin_ui at 0 UI at slow against row timing_margin.

The patch was made again from the new rq_lms, with the same slip (the signs
of the rising and falling counts swapped, so each level moves away from the
level it should follow). On a copy of the tree with the patch applied, the
logic bench (`READEQ_SLOTS=4 signoff sim signoff/readeq.toml logic`,
21 December 2026, bench_cpu_min 12.21) printed failures = 13 of 17 cases
and reported row logic_failures missed.

`signoff run signoff/readeq.toml --only faults` was then started in a clean
clone of 5c46839. Its fault runs applied the new patch, and the logic bench
under it printed failures = 13 of 17 cases, as did dac_ref_units its
lsb_mv of 3.06 mV. The same check also runs the whole specification clean
as its baseline, about 90 minutes on this machine, so the run was stopped
before its verdict, and the faults check of the present tree has not been
judged whole.
