* ------------------------------------------------------------------------------
* dac6.spice        Threshold current DAC of one slicer
* ------------------------------------------------------------------------------
* Binary weights of matched unit sinks are steered to inj_n when their bit is set
* and to inj_p when it is clear. The fixed unit on inj_p makes the differential
* sink I(inj_n) - I(inj_p) = 2 * (code - 32) units, so each code is two units and
* code 32 is zero. ibias takes a current from the bias block into two units of
* diode.
.subckt dac6 code[5] code[4] code[3] code[2] code[1] code[0] inj_p inj_n ibias vdd vss

* code inverters
Xinvp0   codeb0  code[0]  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1       ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ static code
Xinvn0   codeb0  code[0]  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1       ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ static code
Xinvp1   codeb1  code[1]  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1       ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ static code
Xinvn1   codeb1  code[1]  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1       ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ static code
Xinvp2   codeb2  code[2]  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1       ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ static code
Xinvn2   codeb2  code[2]  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1       ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ static code
Xinvp3   codeb3  code[3]  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1       ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ static code
Xinvn3   codeb3  code[3]  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1       ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ static code
Xinvp4   codeb4  code[4]  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1       ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ static code
Xinvn4   codeb4  code[4]  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1       ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ static code
Xinvp5   codeb5  code[5]  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1       ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ static code
Xinvn5   codeb5  code[5]  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1       ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ static code

* reference diode
Xref     ibias   ibias    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=4    nf=1 m=2   ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ two units of reference

* unit sinks
Xsink0   tail0   ibias    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=4    nf=1       ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ 1 matched units
Xsink1   tail1   ibias    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=4    nf=1 m=2   ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ 2 matched units
Xsink2   tail2   ibias    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=4    nf=1 m=4   ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ 4 matched units
Xsink3   tail3   ibias    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=4    nf=1 m=8   ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ 8 matched units
Xsink4   tail4   ibias    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=4    nf=1 m=16  ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ 16 matched units
Xsink5   tail5   ibias    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=4    nf=1 m=32  ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ 32 matched units
Xsinkf   tailf   ibias    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=4    nf=1       ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ fixed unit, zero at 32

* steering
Xstn0    inj_n   code[0]  tail0  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1       ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ bit set, vref side
Xstp0    inj_p   codeb0   tail0  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1       ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ bit clear, din side
Xstn1    inj_n   code[1]  tail1  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1       ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ bit set, vref side
Xstp1    inj_p   codeb1   tail1  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1       ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ bit clear, din side
Xstn2    inj_n   code[2]  tail2  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1       ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ bit set, vref side
Xstp2    inj_p   codeb2   tail2  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1       ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ bit clear, din side
Xstn3    inj_n   code[3]  tail3  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1       ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ bit set, vref side
Xstp3    inj_p   codeb3   tail3  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1       ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ bit clear, din side
Xstn4    inj_n   code[4]  tail4  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1       ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ bit set, vref side
Xstp4    inj_p   codeb4   tail4  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1       ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ bit clear, din side
Xstn5    inj_n   code[5]  tail5  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1       ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ bit set, vref side
Xstp5    inj_p   codeb5   tail5  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1       ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ bit clear, din side
Xstpf    inj_p   vdd      tailf  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1       ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ fixed unit always on
Xstnf    inj_n   vss      tailf  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1       ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ off, balances inj_n load

* wire
Cwinjp   inj_p   vss  4f    $ wire, route to the quad
Cwinjn   inj_n   vss  4f    $ wire, route to the quad
Cwbias   ibias   vss  5f    $ wire, bias route

.ends dac6
