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
with exactly the codes that the logic found. A mismatch bench trims one
slicer with the logic's search in 20 samples. The layout of the slicer quad,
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

The table below gives the figures of the sign-off run named under it, the
transistor figures beside the link model's at every corner. Every
transistor figure comes from a schematic simulated with junction areas and
estimated wire loads, since no block is drawn yet, and none is from an
extracted layout. Each error count gives the bits compared. A PRBS7 run of
this length proves no low error rate.

| Figure | Typical | Slow | Fast | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 errors at 1.6 Gb/s, in bits compared | 0 in 136 | 0 in 144 | 0 in 144 | 0 errors, 127 bits or more | schematic |
| Vertical eye about the selected threshold | 285.0 mV | 302.2 mV | 271.8 mV | 120 mV at slow, extracted | schematic |
| Same eye, link model | 297.3 mV | 297.9 mV | 297.2 mV |  | model |
| Model against transistor eye | 4.3 % | 1.4 % | 9.3 % | 20 % at typical | model, schematic |
| Eye 0.2 UI early and late | 187.8 and 149.0 mV | 206.0 and 148.1 mV | 201.2 and 140.4 mV |  | schematic |
| Eye centre from the trained strobe code | -0.32 codes | -0.75 codes | -1.48 codes | two codes | schematic |
| Strobe code and slicer codes trained by the logic | 27; 47, 21, 48, 22 | 47; 41, 15, 41, 15 | 34; 51, 27, 51, 27 |  | RTL on the model |
| h1 and centre applied, even and odd half | 100.8, 100.0 and +22.1 mV | 99.8, 98.9 and -30.8 mV | 98.4, 97.1 and +60.6 mV |  | schematic |
| Setup of the deser word registers | 715 ps | 727 ps | 706 ps | 60 ps | schematic |
| Energy per bit, ODT excluded | 4.28 pJ/bit | 3.93 pJ/bit | 4.93 pJ/bit | 8 pJ/bit at typical | schematic |
| Training of eight DQs | 149.9 µs | 157.5 µs | 169.6 µs | 2 ms | RTL on the model |
| Timing margin at 1e-12, worst DQ of the byte | 0.384 UI | 0.395 UI | 0.366 UI | 0.35 UI at slow | model |
| Timing margin at 1e-12, DQ 0 | 0.389 UI | 0.397 UI | 0.387 UI |  | model |
| Plain-slicer eye, delay-centred strobe | 87 mV | 29 mV | -6 mV | at most 120 mV at slow | model |
| DFE eye at DQ 0's codes | 282.5 mV | 285.8 mV | 277.7 mV |  | model |
| Training flags over the byte: window, level, clamped | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | clamped 0 | RTL on the model |
| Threshold table against its held-out code 32, mission and training | 0.69 and 0.55 mV | 0.73 and 1.64 mV | 0.81 and 1.02 mV | 2 mV at every corner | schematic |
| Slicer resolve time, 20 mV, worst case | 289 ps | 389 ps | 222 ps | 450 ps at slow, extracted, and at every corner | schematic |
| DFE loop slack to the deser's retime edge | 243 ps | 119 ps | 327 ps | 50 ps at every corner | schematic |
| Retime flop setup, bisected | 127 ps | 154 ps | 105 ps |  | schematic |
| Mux delay, data and select | 104 and 86 ps | 128 and 108 ps | 82 and 65 ps |  | schematic |
| Threshold DAC step at the mission reference, slicer bench | 7.52 mV | 7.49 mV | 7.65 mV | 7 to 9 mV at typical and at every corner | schematic |
| Same step at the training references, vref_hi and vref_lo | 9.10 and 6.50 mV | 9.22 and 7.05 mV | 8.22 and 7.24 mV |  | schematic |
| Threshold move after 100 ns parked, worst of codes 14, 32 and 52 at the 1st, 8th and 64th decision, as DAC charge | 0.48 mV | 1.84 mV | 0.09 mV | 2 mV at every corner | schematic |
| Smallest saturation margin of a DAC unit over all codes | 188 mV | 129 mV | 226 mV |  | schematic |
| DQS delay range | 1481 ps | 1933 ps | 1150 ps | 625 ps at fast, 1015 ps at fast for a whole window | schematic |
| Largest and smallest DQS delay step | 13.6 and 7.8 ps | 21.4 and 13.2 ps | 11.1 and 2.2 ps | 25 ps, 0 ps | schematic |
| Strobe edges added or dropped over the sweep | 0 | 0 | 0 | 0 | schematic |
| Largest miss of the 16-code strobe table | 0.38 ps | 0.55 ps | 0.28 ps | 1 ps at every corner | schematic |
| Slicer residual offset after trim, worst of 20 mismatch samples | 5.5 mV | | | 12 mV | schematic |

These figures come from one run of `.ci/run` in a clean clone of commit
e491b45 on 2026-12-22 with an empty HOME, which ended in `SIGNOFF OPEN` with exit 0 in 6684 s and 544.7 CPU-minutes on 8 cores of an Intel Xeon at 2.0 GHz.
Of the 40 items of the specification's rows 31 passed and the other nine
(the AMI, IBIS and flow rows) stand in `signoff/pending`; the three planted faults were caught: `lms_sign` failed 13 logic cases, `dac_ref_units` put the slicer bench's step at 2.49 mV and `dac_clamp_level` the dac bench's park move at 4.22 mV at slow. The
commits after e491b45 up to 6155eeb change only the README, the PNGs,
`signoff/pending`, the design notes and `bench/cross_corners.toml`. The
far-end driver's calibration (design note 86) came next, and a clean-clone
run of `.ci/run` on cb0a868 with an empty HOME gave every figure of the
table again, 1,072,832,311 kit-device time points and the three faults
caught, and ended in `SIGNOFF OPEN` with exit 0 in 5521 s and 475.5
CPU-minutes on 8 cores of an AMD EPYC at 2.0 GHz; one lane bench of the
crossed corners shared the machine for its first 25 minutes. At each corner the lane bench measured the blocks on
its own block decks, the training logic trained eight DQs on the link
model built from them, and the transistor lane ran with DQ 0's codes as
the logic left them. The lane runs start from the operating point, where
both deserialisers' dividers settle in step; in the other three relative
divider states that a power-up can leave, the two halves' words do not
interleave, and PRBS7 on the lane and training fail (pending
`review_divider_chain`). The model bench made its own block decks and
training in the same way, and gave the same codes at every corner. The slicer
figures come from the slicer bench, the park move and saturation margin
from the dac bench, and the residual offset from the mismatch bench of 20
samples at typical, whose offsets at code 32 were trimmed with residuals
of 0.5 to 5.5 mV. The DAC's four cells draw 1.14 mW at typical
against the architecture's 1.0 mW (section 5). `doc/img/eye_tt.png` shows
the two conditional eyes of the typical lane, `doc/img/bathtub_ss.png` the
bathtub of DQ 0 at slow and `doc/img/training_trace.png` the codes of DQ 0
against time at slow, each drawn by its bench in that run, and
`doc/img/channel_loss.png` is made by `make channel`.

The strobe table times each clock edge from the pad crossing and launch
that caused it, on a strobe that has run for eight periods (design notes
39 and 41). The first edges of a burst that starts from a parked strobe
arrive with a high phase up to 18 ps short at slow, and the link model does
not estimate the bits that they strobe. The coarse strobe sweep runs with
the DFE off at several centre terms, so the byte trains at fast although
the plain eye at vref is closed there (design note 43).

Each block's shortest bench and the lane were run once outside CI, on the
schematic, at the crossings that the supply and temperature ranges allow
beside the locked corners, kept in `bench/cross_corners.toml`: slow and
cold, fast and hot at 1.71 and 1.89 V, and the kit's passives against its
transistors (design notes 85 to 88). With the far-end driver calibrated at
each corner (design note 86, 75ec4d4), the lane trained with no flag and
carried PRBS7 without error at ss_n40C_1v71, ff_125C_1v71 and ff_125C_1v89,
and on a3d5487 at ss_125C_1v71 with fast passives, where the middle of its
eye lay 2.41 codes from the trained strobe code against the two codes of
row eye_centre. At ff_n40C_1v89 with slow passives it stops in training,
because the DAC step follows the poly resistor's corner (5.25 mV there,
10.86 mV at ss_125C_1v71 with fast passives) and an LMS level walks past
the end of its training table (pending `crossed_corners`). A second
reference, on replicas of the slicers' precharge devices, brought the step
within 7 to 9 mV at all seven corners, but the typical lane then stopped in
its aperture search, so it was not taken (design note 88).

The training logic's own cases, with 10 ps rms jitter and 5 mV rms noise on
model blocks written by a committed generator for the corner named, gave
the figures below in the same run.

| Figure | Typical | Slow | Fast | Limit | Source |
|---|---|---|---|---|---|
| Training of eight DQs, offset, h1, centre and strobe | 196.4 µs | 172.9 µs | 206.6 µs | 2 ms | model |
| Training from delay codes 0, 32, 64 and 96 | | 183.2, 157.6, 157.6 and 170.5 µs | | | model |
| Logic cases failed, of cases run | 0 of 17, no listed miss | | | 0, at least 8 | RTL on the model |
| Output bits unknown after reset | 0 | | | 0 | RTL, Icarus |

Cases that miss and stay in the bench are named with their reasons in
`tests/cases/logic_listed_misses.txt`, printed apart as `listed_misses` and
kept out of `failures` (design note 51). The list is empty in this run.

The thresholds are measured on a block deck of the quad with its DACs,
vref_gen and the deserialisers' input gates, clocked by clk_gen from a
bench clock. Each reference is searched at six codes, each to 1 mV after
eight clocked cycles of warm-up (design note 84), and filled between them
as a monotone cubic in each DAC's DC current, which one DC code sweep for
each half gives at every code (design note 77). Code 32 of each reference
is searched as well and held against the curve within 2 mV by the project
rows `table_holdout_mission` and `table_holdout_training`. The searches go
as far as the pad's DC range from the far-end driver against the ODT at the
corner, and a code whose threshold lies beyond it is left unmeasured. The
codes that the lane applies are searched directly. Against the whole
deser, the input gates alone put the thresholds at codes 16 and 48 2.2 to
4.5 mV off at typical (design note 69, pending `quad_deck_deser_load`).
The aperture is taken where the pad itself crosses each slicer's
threshold, in the mission table's transient at code 32 and again at the
codes the lane applies, with every step planned inside its slot. The lane
and model benches sweep the delay line and clk_gen through 16 basis codes
(0 to 8 and the thermometer codes 16 to 112) in one CK-fed transient,
loaded by the clock pins of the quad and both deserialisers, and take every
other code as the sum of its bits' changes. The dqs_delay bench sweeps all
128 codes and prints the sum's largest miss, which the project row
`dqs_additive` holds to 1 ps (design note 80). The table is anchored at
code 0 by DQS through the channel and dqs_rx into the quad and both
deserialisers cut to their clocked cells (design note 55). The pulse
responses come from a deck of the channel into the pad, the ODT and the
quad's input.

The slicer bench runs the quad and its DACs on the lane's own clocking,
clk_gen driving the quad and both deserialisers, the latter cut to the
parts that load the nets it times (design note 74). It searches the DAC
step at the mission and both training references, and times the resolve,
the mux and the DFE loop to the retime edge, whose setup it bisects on the
word-clock flop. The dac bench runs one transient on the same circuit: 100
ns with the strobe parked and DQ high as the ODT parks it, full-scale code
steps, and the DC transfer. Its figures are each DAC's charge in the last
150 ps before each clock edge, turned into threshold at the deck's own
step (design note 72), held by the project row `dac_park` at 2 mV at every
corner. The mismatch bench trims one slicer through vref_gen's calibration
shunt with the logic's search in one transient a sample (design note 79).

## 3. Blocks

Every leaf cell is one subcircuit in `spice/`, with the reason for each size
beside the device. `spice/dq_lane.spice` wires them and is included by the
benches. The ports are listed below.

| Cell | Function | Ports |
|---|---|---|
| dq_pad | Controller pad with primary ESD diodes, and a poly series resistor and secondary diodes in front of the slicer input, 200 fF in all with its load | pad, din, vdd, vss |
| odt | 48 ohm pull-up of res_high_po legs with PMOS enables | pad, odt_en_n, vdd, vss |
| vref_gen | Ladder at 29/41 of VDD with training taps, per-half select, calibration shunt | vref_e, vref_o, sel_e[1:0], sel_o[1:0], cal_en, pad, vdd, vss |
| slicer_quad | Four StrongARM slicers with SR latches and two DFE muxes | din, vref_e, vref_o, clk_e, clk_o, inj_p[3:0], inj_n[3:0], q_e, q_o, s[3:0], vdd, vss |
| dac6 | 6-bit current DAC into one slicer, offset binary, code 32 is zero. One cascoded mirror diode carries two units at every code, and the code steers 64 matched units (w 2, l 4) between inj_p and inj_n below a static cascode on each side, so no code step moves a gate; each cascode's drain is fed from its integrating node while that node is up, from vdd by a matched dump once it has fallen, and held by a clamp between them (design note 71) | code[5:0], inj_p, inj_n, ibias, vdd, vss |
| dac_bias | Reference currents of the four DACs, from a poly resistor and a diode | ibias[3:0], vdd, vss |
| dqs_rx | DQS receiver with poly preamplifier loads, and the controller CK selected for calibration | dqs_t, dqs_c, ck, ck_sel, strobe, vdd, vss |
| dqs_delay | Seven-bit switched-load delay line, bits 0 to 3 binary and bits 4 to 6 decoded into a thermometer of seven load steps | in, out, code[6:0], vdd, vss |
| clk_gen | Even and odd clocks | in, clk_e, clk_o, vdd, vss |
| deser | 1:4 deserialiser of one half, observation flops, dividers, word clock retimed one phase after them | d, s[1:0], clk, clk_n, q[3:0], obs[1:0], rclk200, rclk100, vdd, vss |

Slicers 0 and 1 belong to the even half and slicers 2 and 3 to the odd half.
The even slicers hold the upper and the lower threshold in that order, and
so do the odd ones. A slicer decides 1 when din is above its threshold,
vref + (code − 32) · 8 mV.

The training logic of a byte is synthesisable SystemVerilog in `rtl/`, one
module a file, on the controller clock (clk, 100 MHz). It trains the eight
DQs at once in the order offset search, coarse strobe sweep with the DFE
off at several centre terms, checker lock, sign-sign LMS of h1 and the centre term, and fine sweep
with the DFE on, repeated until the delay code moves by one step or less.
Every phase has a time-out, and every code is formed in a wider signed
adder and flagged before it is clamped. The codes hold at the supply and
temperature at which training ran: codes trained at -40 °C fail at 125 °C
at the fast corner, so the byte must be trained again after the die
temperature changes. The registers are described in the
register map (Training logic registers, section 1). The modules are listed
below.

| Module | Function |
|---|---|
| rq_top | Byte top with the APB port and the slice ports of eight DQs, DQ d in bits [w·d +: w] |
| rq_sequencer | Training phases of all eight DQs, time-outs, strobe-activity flags, registered slice controls |
| rq_dq_train | One DQ: FIFO, gearbox, checker, offset search, LMS, strobe sweep and the four code adders |
| rq_offset_cal | Bracketing binary search on the majority of the observation bits, flag at code 0 or 63 |
| rq_lms | Sign-sign LMS of the four conditional levels in quarter-code steps, the DACs driven with the rounded levels, h1 and centre from the means of the last levels, step ratio per half |
| rq_dqs_sweep | Coarse centring at several centre terms and fine centring, one delay step at a time, words after a step dropped; a fine window cut at a line end is placed from its found edge and the width of the complete window one UI along |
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
| `make test` | Makes the Python environment, runs pytest, runs `signoff run signoff/readeq.toml` whole, prints CI's time points and kit-device time points and `signoff/pending` |
| `make lane` | Runs the lane bench at typical, writes `doc/img/eye_tt.png`, and fails only on a missed row that `signoff/pending` does not hold |
| `make model` | Runs the model bench at slow and writes `doc/img/bathtub_ss.png` and `doc/img/training_trace.png` |
| `make channel` | Runs the channel bench and writes `doc/img/channel_loss.png` |
| `make odt` | Runs the ODT bench at the three corners |
| `make logic` | Runs the logic bench, every case of the training logic on the link model |
| `make trace` | Runs the logic bench's typical case and draws its training trace into `build/logic` |
| `make counts` | Prints the time points and kit-device time points of the last sign-off run, each bench and fault and in all |
| `make synth` | Synthesises the training logic in Yosys and prints its cells |
| `bash .ci/run` | Installs what CI needs and calls `make test` |

The benches are listed below with what they cost in the clean-clone CI
run of e491b45, where all of them shared the 8 cores: their ngspice time
points, their kit-device time points (time points times the deck's kit
transistors, summed over every run), and the CPU-minutes that each bench
prints (`bench_cpu_min`, with every process it waited for; the mismatch
bench's is its ngspice time). CI prints the same totals after the verdict
(`make counts` prints them again).

| Bench | Kind | What it measures | Time points | Kit-device time points | CPU-min |
|---|---|---|---|---|---|
| lane | command, every corner | Its own block decks (threshold tables, aperture, strobe table, pulse responses, ODT), the training logic on the link model, then PRBS7 through the transistor lane in one segment at a 6.25 ps step at the trained codes | 562,559 | 336,486,383 | 168.3 |
| model | command, every corner | Its own block decks and training, as the lane bench makes them, then the link model's figures: bathtub margin, plain and DFE eyes, training time, table hold-outs | 451,991 | 211,938,747 | 98.6 |
| slicer | command, every corner | On clk_gen's clocks with both deser: the DAC step at the three references, then resolve, mux, retime setup and DFE loop slack | 178,556 | 135,166,892 | 91.4 |
| dac | command, every corner | One transient on the slicer bench's circuit: DAC charge through a 100 ns park and full-scale code steps, reset level, kickback, bend, saturation margin | 118,305 | 48,386,745 | 19.2 |
| slicer_offset | command, 20 mismatch samples at typical | One slicer with its DAC trimmed through vref_gen's shunt by the logic's search in one transient a sample | 849,751 | 154,654,682 | 52.4 |
| dqs_delay | command, every corner | Its own strobe sweep over all 128 delay codes: range, steps, duty-cycle error, edges added or dropped, and the 16-code table's miss | 184,471 | 92,423,154 | 34.0 |
| logic | command, no corner | 17 cases of the training logic in Icarus on eight DQs of the link model, and a reset test | 0 | 0 | 11.0 |
| channel | command, no corner | Insertion loss and crosstalk of the channel model, its pulse against an FFT of S21, model eyes on its pulse | 3,020 | 0 | seconds |
| odt | deck, by `make odt` | ODT against the far-end driver at DC; no row uses it, and the lane and model benches run the same deck | not run | | |
| faults | three patched copies | lms_sign on the logic bench, dac_ref_units on the slicer bench at typical, dac_clamp_level on the dac bench | 178,264 | 93,775,708 | |

CI counted 1,072,832,311 kit-device time points in all, 83.8 % of the
1,280,019,579 of the reference run of d3b7840's decks (design note 76),
against the two thirds (853,346,386) that the architecture sets until the
drawn quad, the flow, IBIS and AMI come (pending `ci_time`). The threshold
tables are still the largest part: about 57 M a bench and corner in the
lane and model benches after the cut to eight cycles of warm-up (design
note 84). The DAC's DC code sweeps count no time points but took 30 to
190 CPU s a run before the mirror cascode left the bin that Newton could
not solve (design note 83).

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
claimed. The far end is a transistor POD driver with a 250 fF pad. Every
bench that uses it calibrates its leg counts to 34 ohm at its own corner,
as a DRAM's ZQ calibration does, which gives 66/60, 91/72 and 51/51 pull-down and pull-up
legs at the three locked corners. The odt deck, run by `make odt`, keeps
those three pairs by supply.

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
| slicer_quad | Mux 60 ps, select or data to output, slow | 128 ps from data and 108 ps from select; clock to mux output is 525 ps, and the DFE loop keeps 119 ps of slack to the deser's retime edge, whose bisected setup is 154 ps (slicer bench in the CI run of e491b45) |
| dqs_rx, dqs_delay, clk_gen | Duty-cycle error 5 ps together | −5.5 ps at slow at code 0 and −8.6 ps at code 91 in the strobe table with the poly-loaded dqs_rx (design note 49); the line alone gives up to 6.5 ps at slow and 9.7 ps at fast over all codes |
| dqs_delay with clock buffers | 3.0 mW at typical | 3.56 mW at code 127, over budget above about code 79 |
| vref_gen | 0.5 mW | 0.62 mW at fast (0.48 mW at typical) |
| vref_gen | Calibration shunt settles in about 30 ns | Pad within 0.5 mV of vref in 26 to 77 ns, within 1 mV absolute in 67 to 148 ns; the logic must wait 200 ns after cal_en |
| dac6 with dac_bias | Four DACs and bias 1.0 mW at typical | 1.14 mW at typical on the slicer bench, most of it the dump current while the integrating nodes are collapsed (design note 71); the step at vref_hi and vref_lo is 9.10 and 6.50 mV against 7.52 mV at vref |

The bench models miss two of their own aims. The far-end driver's rising
edge is 26 ps at fast, under the 40 ps aimed for, and its pad is 320 fF at
slow against 250 fF.
