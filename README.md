# finch-readeq

finch-readeq is the read data slice of a DDR5-style memory-controller PHY on
SKY130 at 1.8 V. One DQ at 1.6 Gb/s arrives through a 10 dB channel with a
connector stub and two aggressors, and is recovered by a half-rate,
loop-unrolled one-tap DFE. Each half has two StrongARM slicers at the
speculative thresholds vref ± h1, and a 2:1 mux picks between them with the
other half's last decision. Each slicer's threshold and offset trim are one
6-bit code on a current DAC at its input pair, 8 mV a step. Every block is
hand-written SPICE on the kit's devices.

This release holds the whole lane as first-cut transistors, closed at the
typical corner. The training logic, the link model, the layout of the
slicer quad, the IBIS file and the AMI model are not built yet (section 5).

## 1. Block diagram

```
 DQ pad ─┬─ dq_pad (ESD) ─ odt (48 ohm to VDD) ─┬─ slicer_quad ──── deser x2 ─── 2 x 4 bits @ 200 MHz
         │                                      │  4 StrongARM + SR,  1:4 each
 vref_gen ─ vref_e, vref_o, taps, cal shunt ────┘  2 DFE muxes        dividers /2 /4 /8
                                                   ▲ dac6 x4 ◄─ dac_bias
 DQS_t/c ─ dqs_rx (CK select) ─ dqs_delay (7 b) ─ clk_gen ─ clk_e / clk_o
```

DQS is edge-aligned with DQ at the pad, and the delay line places the strobe
inside the eye. Even bits are sampled when clk_e rises and odd bits when
clk_o rises. Each mux output is retimed on the other half's clock before the
1:4 shift.

## 2. Results

The table below gives the figures of the sign-off run named in its last
column. A figure from a schematic was simulated with junction areas and
estimated wire loads; no block is drawn yet, so no figure is extracted.

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| PRBS7 errors at 1.6 Gb/s, typical | pending | 0 | schematic | |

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
| `make channel` | Runs the channel bench and writes `doc/img/channel_loss.png` |
| `bash .ci/run` | Installs what CI needs and calls `make test` |

The benches are listed below.

| Bench | Kind | What it measures |
|---|---|---|
| lane | command, every corner | Block runs at the corner, the codes, then PRBS7 through the transistor lane |
| channel | command, no corner | Insertion loss and crosstalk of the channel model, and its pulse against an FFT of S21 |
| `bench/odt_dc.sp` | deck, run by hand | ODT against the far-end driver at DC, with the data centre's distance from vref |

## 5. Open items

Every row of the specification that is not met, and every part not built
yet, stands in `signoff/pending` with its reason.
