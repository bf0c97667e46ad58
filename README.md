# finch-readeq

finch-readeq is the read data slice of a DDR5-style memory-controller PHY on
SKY130 at 1.8 V. One DQ at 1.6 Gb/s arrives through a 10 dB channel with a
connector stub and two aggressors, and is recovered by a half-rate,
loop-unrolled one-tap DFE. Each half has two StrongARM slicers at the
speculative thresholds vref ± h1, and a 2:1 mux picks between them with the
other half's last decision. Each slicer's threshold and offset trim are one
6-bit code on a current DAC at its input pair, 8 mV a step. Every block is
hand-written SPICE on the kit's devices.

This release holds the whole lane as first-cut transistors, the training
logic of a byte in SystemVerilog and a bit-by-bit link model. At each corner
the lane bench measures the blocks on block decks, lets the logic train
eight DQs on the link model built from them, and runs the transistor lane
with exactly the codes that the logic found. The layout of the slicer quad,
the IBIS file, the AMI model and the logic's flow are not built yet
(section 5).

## 1. Block diagram

```
 DQ pad ─┬─ dq_pad (ESD) ─ odt (48 ohm to VDD) ─┬─ slicer_quad ──── deser x2 ─── 2 x 4 bits @ 200 MHz
         │                                      │  4 StrongARM + SR,  1:4 each
 vref_gen ─ vref_e, vref_o, taps, cal shunt ────┘  2 DFE muxes        dividers /2 /4 /8
                                                   ▲ dac6 x4 ◄─ dac_bias
 DQS_t/c ─ dqs_rx (CK select) ─ dqs_delay (7 b) ─ clk_gen ─ clk_e / clk_o

 logic on clk (100 MHz), eight DQs: sequencer, offset search, SS-LMS h1 and centre,
 DQS sweep, PRBS7 checker, gearbox with bit and word slip, FIFO, code adders, APB
```

DQS is edge-aligned with DQ at the pad, and the delay line places the strobe
inside the eye. Even bits are sampled when clk_e rises and odd bits when
clk_o rises. Each mux output is retimed on the other half's clock before the
1:4 shift.

## 2. Results

The table below gives the figures of the sign-off run named under it. Every
figure comes from a schematic simulated with junction areas and estimated
wire loads, since no block is drawn yet, and none is from an extracted
layout. Each error count gives the bits compared. A PRBS7 run of this length
proves no low error rate.

| Figure | Typical | Slow | Fast | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 errors at 1.6 Gb/s, in bits compared | 0 in 144 | 0 in 148 | 0 in 144 | 0 errors, 127 bits or more | schematic |
| Vertical eye about the selected threshold | 287 mV | 316 mV | 257 mV | 120 mV at slow, extracted | schematic |
| Eye 0.2 UI early and late | 151 and 193 mV | 162 and 193 mV | 151 and 169 mV | | schematic |
| Eye centre from the chosen strobe code | +1.6 codes | +0.9 codes | +1.5 codes | two codes | schematic |
| Strobe code chosen | 29 | 10 | 107 | | schematic |
| Energy per bit, ODT excluded | 3.59 pJ/bit | 3.11 pJ/bit | 4.61 pJ/bit | 8 pJ/bit at typical | schematic |
| Data centre against vref, ODT against the driver at DC | +0.6 mV | −37.7 mV | +43.9 mV | | schematic |
| h1 and centre term applied | 106 and +17 mV | 108 and −35 mV | 102 and +61 mV | | schematic |
| Threshold DAC step in the lane, even and odd half | 8.47 and 8.34 mV | 8.10 and 8.35 mV | 8.34 and 8.34 mV | | schematic |
| Slicer resolve time, 20 mV, worst case | 266 ps | 357 ps | | 450 ps at slow, extracted | schematic |
| Threshold DAC step, slicer bench | 7.81 mV | 8.34 mV | | 7 to 9 mV at typical | schematic |
| DAC step at vref_hi and vref_lo | 9.85 and 6.36 mV | 10.36 and 7.58 mV | | | schematic |
| DQS delay range | | | 1146 ps | 625 ps at fast | schematic |
| Largest and smallest DQS delay step | 14.0 and 8.2 ps | 22.0 and 12.9 ps | 11.4 and 2.8 ps | 25 ps, 0 ps | schematic |
| Channel loss at 800 MHz | 10.83 dB | | | 10 to 11 dB | channel model |

These figures come from one run of `.ci/run` in a clean clone of commit
94c605e on 2026-12-20, which ended in `SIGNOFF OPEN`. The circuits, the
lane's decks and the other deck benches have not changed since. The lane
bench now compares both halves at one common latency (section 4), and its
final transient runs at 5 ps in place of 2 ps. Run at the three corners on
20 December 2026 from the blocks of the CI run of commit e8fd0fa, which
give the same codes, the 5 ps lane gave the same errors and bits and
energy as the table, with the present comparison, and eyes within 4 mV of
it (design note 22 and the table of design note 17), so the lane's eyes
are stated to 5 mV from now on. No whole CI run of this release has
finished (section 4). The slicer bench runs at the typical and slow
corners, where its rows are set. `doc/img/eye_tt.png` shows the slicer
input at typical from the lane bench of the run of 94c605e, drawn by
`python -m readeq.plots eye` from its folder, and `doc/img/channel_loss.png`
is made by `make channel`.

The training logic's figures below come from its logic bench in the
clean-clone CI run of commit e8fd0fa on 2026-12-20, in which the logic and
the link model were as in this release. Each case trains eight DQs on the
link model, with 10 ps rms jitter and 5 mV rms noise, from model blocks
written by a committed generator for the corner named.

| Figure | Typical | Slow | Fast | Limit | Source |
|---|---|---|---|---|---|
| Training of eight DQs, offset, h1, centre and strobe | 106.6 µs | 73.3 µs | 121.0 µs | 2 ms | model |
| Training from delay codes 0, 32, 64 and 96 | | 82.1, 71.2, 99.8 and 90.2 µs | | | model |
| Logic cases failed, of cases run | 0 of 16 | | | 0, at least 8 | RTL on the model |
| Output bits unknown after reset | 0 | | | 0 | RTL, Icarus |

`doc/img/training_trace.png` shows the codes of DQ 0 against time in the
typical case of that run, drawn by `python -m readeq.plots trace` from the
case's result. The link model is not yet run on blocks measured at a
corner, so the timing margin, the plain-slicer eye and the model's
agreement with the transistor eye have no figure yet.

The slicer codes of the lane come from a search in the lane bench, not from
the training logic, which is not written yet. The search follows the
training order: a bracketing binary search of each slicer's offset with the
pad shunted to vref and the slicers clocked from CK, then the strobe code
that places both halves' apertures at the centre of the widest open window
of a superposition model built from the measured pulse responses, then h1
and the centre term from the model's four conditional levels, each turned
into codes by that slicer's own measured DAC step. The DAC step is measured
in the lane itself, where each half is clocked by clk_gen.

The bench measures the strobe path from the DQS pad crossing to the slicer
clocks for every delay code and both edges. DQS through the channel into the
whole strobe path gives the delays at code 0, and the line's change with
the code is swept with dqs_rx clocked from CK and only the quad on the
clocks, because the deserialisers' clock load does not depend on the code.
The aperture of each half is found with a 20 mV step at the pad.

## 3. Blocks

Every leaf cell is one subcircuit in `spice/`, with the reason for each size
beside the device. `spice/dq_lane.spice` wires them and is included by the
benches. The ports are listed below.

| Cell | Function | Ports |
|---|---|---|
| dq_pad | Controller pad with ESD diodes, 200 fF in all with its load | pad, vdd, vss |
| odt | 48 ohm pull-up of res_high_po legs with PMOS enables | pad, odt_en_n, vdd, vss |
| vref_gen | Ladder at 29/41 of VDD with training taps, per-half select, calibration shunt | vref_e, vref_o, sel_e[1:0], sel_o[1:0], cal_en, pad, vdd, vss |
| slicer_quad | Four StrongARM slicers with SR latches and two DFE muxes | din, vref_e, vref_o, clk_e, clk_o, inj_p[3:0], inj_n[3:0], q_e, q_o, s[3:0], vdd, vss |
| dac6 | 6-bit current DAC into one slicer, offset binary, code 32 is zero | code[5:0], inj_p, inj_n, ibias, vdd, vss |
| dac_bias | Reference currents of the four DACs | ibias[3:0], vdd, vss |
| dqs_rx | DQS receiver with the controller CK selected for calibration | dqs_t, dqs_c, ck, ck_sel, strobe, vdd, vss |
| dqs_delay | Switched-load delay line, 7-bit code, thermometer upper bits | in, out, code[6:0], vdd, vss |
| clk_gen | Even and odd clocks | in, clk_e, clk_o, vdd, vss |
| deser | 1:4 deserialiser of one half, observation flops, dividers | d, s[1:0], clk, clk_n, q[3:0], obs[1:0], rclk200, rclk100, vdd, vss |

Slicers 0 and 1 belong to the even half and slicers 2 and 3 to the odd half.
The even slicers hold the upper and the lower threshold in that order, and
so do the odd ones. A slicer decides 1 when din is above its threshold,
vref + (code − 32) · 8 mV.

The training logic of a byte is synthesisable SystemVerilog in `rtl/`, one
module a file, on the controller clock (clk, 100 MHz). It trains the eight
DQs at once in the order offset search, coarse strobe sweep with the DFE
off, checker lock, sign-sign LMS of h1 and the centre term, and fine sweep
with the DFE on, repeated until the delay code moves by one step or less.
Every phase has a time-out, and every code is formed in a wider signed
adder and flagged before it is clamped. The registers are described in the
register map (Training logic registers, section 1). The modules are listed
below.

| Module | Function |
|---|---|
| rq_top | Byte top with the APB port and the slice ports of eight DQs, DQ d in bits [w·d +: w] |
| rq_sequencer | Training phases of all eight DQs, time-outs, strobe-activity flags, registered slice controls |
| rq_dq_train | One DQ: FIFO, gearbox, checker, offset search, LMS, strobe sweep and the four code adders |
| rq_offset_cal | Bracketing binary search on the majority of the observation bits, flag at code 0 or 63 |
| rq_lms | Sign-sign LMS of the four conditional levels, h1 and centre from the means of the last codes, step ratio per half |
| rq_dqs_sweep | Coarse and fine centring, one delay step at a time, words after a step dropped |
| rq_prbs_check | Self-synchronising PRBS7 checker that free-runs as the LMS reference, error counter |
| rq_gearbox | 2:1 of the two halves' 4-bit words into 16 bits |
| rq_word_align | Bit and word slip from the marker word sent on every DQ |
| rq_async_fifo | Gray-pointer FIFO from the strobe domain into clk |
| rq_code_adder | Offset + centre ± h1 in a signed sum, flagged before the clamp |
| rq_apb_regs | Control, status, flags, codes, error counters and time-out limits |

The byte's slice ports are listed below.

| Port | Direction | Width | Function |
|---|---|---|---|
| code | out | 8 × 4 × 6 | slicer codes, offset binary |
| dly | out | 8 × 7 | strobe delay code, moved one step at a time |
| sel_e, sel_o | out | 8 × 2 each | reference select per half |
| cal_en, ck_sel, odt_en_n | out | 8 each | calibration shunt, CK into dqs_rx, ODT enable |
| div_rst | out | 8 | divider reset while the strobe is parked |
| q | in | 8 × 8 | two halves' 4 bits at rclk200 |
| obs | in | 8 × 4 | observation bits of the four slicers |
| rclk200, rclk100 | in | 8 each | strobe-domain word clocks |
| pattern | out | 2 | what the far end is asked to send (idle, PRBS7, marker) |

The link model (`readeq/model.py`) computes each received sample as
y_n = Σ h_k·x_(n−k) plus crosstalk and noise from the pulse responses that
a bench measured at the slicer input, samples it at each half's aperture
from the measured strobe-path table for the delay code in use, and decides
it with the four speculative slicers, whose thresholds it reads from
measured tables of threshold against code at the mission and training
references, and the 2:1 mux. Thresholds rise with the code, so a code
beyond the measured span is decided by the bound that the nearest measured
code gives, and the model refuses a sample that such a bound cannot decide.
It gives the DFE and plain-slicer eyes and a bathtub estimate of the timing
margin at 1e-12 with 10 ps rms jitter and 5 mV rms noise, and one DQ's
words for the logic's testbench.

## 4. Benches, tests and sign-off

The project needs the tested sign-off command `signoff`, which is installed
on the build machine and is not part of this repository. `signoff run
signoff/readeq.toml` runs the benches at the typical, slow and fast corners
and holds each figure to the specification's limits. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make test` | Makes the Python environment, runs pytest, runs `signoff run signoff/readeq.toml` whole and prints `signoff/pending` |
| `make lane` | Runs the lane bench at typical and writes `doc/img/eye_tt.png` |
| `make model` | Runs the model bench at slow and writes `doc/img/bathtub_ss.png` and `doc/img/training_trace.png` |
| `make channel` | Runs the channel bench and writes `doc/img/channel_loss.png` |
| `make odt` | Runs the ODT bench at the three corners |
| `make logic` | Runs the logic bench, every case of the training logic on the link model |
| `make trace` | Runs the logic bench's typical case and draws its training trace into `build/logic` |
| `make synth` | Synthesises the training logic in Yosys and prints its cells |
| `bash .ci/run` | Installs what CI needs and calls `make test` |

The benches are listed below, with their duration in the clean-clone CI
run of commit 94c605e, or for the logic bench in that of e8fd0fa.

| Bench | Kind | What it measures | Duration |
|---|---|---|---|
| lane | command, every corner | Block runs at the corner, the codes, then PRBS7 through the transistor lane | 45 to 50 min |
| slicer | deck, typical and slow | Resolve time at both speculative thresholds and both polarities after a full-swing opposite bit, DAC step at the mission and training common modes | 5 min |
| dqs_delay | deck, every corner | All 128 delay codes: range, largest and smallest step, duty-cycle error | 15 to 18 min |
| odt | deck, by `make odt` | ODT against the far-end driver at DC, with the data centre's distance from vref; the lane bench runs the same deck at its corner and prints `odt_centre_error_mv` | not in the run |
| channel | command, no corner | Insertion loss and crosstalk of the channel model, its pulse against an FFT of S21, and plain and DFE eyes from the link model on the channel's own pulse | 20 s |
| logic | command, no corner | 16 cases of the training logic in Icarus, driven by cocotb over eight DQs of the link model, each case its own process, and a reset test that counts unknown outputs | 18 min |

CI took 50 minutes (3017 s) on 8 cores in the run of 94c605e, over the 30
minutes aimed for. All benches start together, and the lane bench of each
corner sets the length. The CI run of e8fd0fa, with the logic bench
added, took 5851 s and 429 CPU-minutes and ended in `SIGNOFF FAIL`. The
planted logic fault ran for 377 s after the benches and was caught. The
lane bench's block runs took 52 to 61
minutes, and its 2 ps transients had run for more than 35 CPU-minutes each
without finishing, against about 20 in the run of 94c605e, when signoff
stopped the lane at every corner after its 90-minute limit. The dqs_delay
deck had swept 63 to 85 of its 128 codes when it was stopped after 30
minutes. The
lane's transient now runs at 5 ps, and the limits are 110 minutes for the
lane, 90 for the dqs_delay deck and 60 for the slicer deck and the logic
bench. A CI run with these settings has not been made. CI prints its wall
time and the CPU time of every process it waited for.

The lane bench compares the received bits with those sent at one latency
for both halves. Each received bit carries the index of the bit that was at
the slicer at its sampling time, and one pipeline depth is searched for the
whole interleaved stream, because every decimated half of PRBS7 is itself a
PRBS7 and a search for each half alone would pass swapped or slipped halves.
The bench prints each half's errors and depth and the margin in errors to
the next depth.

The channel, far-end driver and DRAM pad are bench models in `bench/`, not
cells of the IP. The channel is the project's own RLGC model of a
controller package, a board trace, a DIMM connector with a via stub and a
DRAM package, with two coupled aggressors. No compliance with a standard is
claimed. The far end is a transistor POD driver of 34 ohm at every corner,
as a calibrated DRAM driver is, with a 250 fF pad.

## 5. Open items

Every row of the specification that is not met, and every part not built
yet, stands in `signoff/pending` with its reason, and CI prints that list.
The findings of the review of the first lane that are still open are kept
there under keys that begin with `review_`, and in the design review.
The block budgets of the plan that the first-cut circuits miss are listed
below. None of them is a row of the specification, and each was measured on
the block's own bench at the corner named.

| Block | Budget | Measured |
|---|---|---|
| slicer_quad | Mux 60 ps, select or data to output, slow | 138 ps; clock to mux output is 359 ps against the 510 ps of slicer and mux together |
| dqs_rx, dqs_delay, clk_gen | Duty-cycle error 5 ps together | −3.3 ps at slow through the whole strobe path at code 0; the dqs_delay bench's own input gives up to 13.3 ps at slow over all codes |
| dqs_delay with clock buffers | 3.0 mW at typical | 3.56 mW at code 127, over budget above about code 79 |
| vref_gen | 0.5 mW | 0.62 mW at fast (0.48 mW at typical) |
| vref_gen | Calibration shunt settles in about 30 ns | Pad within 0.5 mV of vref in 26 to 77 ns, within 1 mV absolute in 67 to 148 ns; the logic must wait 200 ns after cal_en |
| dac6 | 8 mV a step at every common mode | The step at the training taps differs from the mission step by about ±24% (section 2) |

The bench models miss two of their own aims. The far-end driver's rising
edge is 26 ps at fast, under the 40 ps aimed for, and its pad is 320 fF at
slow against 250 fF.
