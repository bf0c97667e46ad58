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
==================================================

The first link model kept a DQ's random divider phase through a divider
reset, so the first word after div_rst was released started up to three
strobe periods late, and the data held under reset used that offset too.
Its known-answer test against PRBS7 caught it. A held divider now clears
the offset, and the first word after release starts on the next rising
strobe edge, as the deserialiser's reset does.

12. Divider reset glitching in the training logic
==================================================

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
