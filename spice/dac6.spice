* ------------------------------------------------------------------------------
* dac6.spice        Threshold current DAC of one slicer
* ------------------------------------------------------------------------------
.subckt dac6 code[5] code[4] code[3] code[2] code[1] code[0] inj_p inj_n ibias vdd vss

* code inverters
Xinvp0   codeb0    code[0]  vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1               ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ static code
Xinvn0   codeb0    code[0]  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1               ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ static code
Xinvp1   codeb1    code[1]  vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1               ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ static code
Xinvn1   codeb1    code[1]  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1               ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ static code
Xinvp2   codeb2    code[2]  vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1               ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ static code
Xinvn2   codeb2    code[2]  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1               ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ static code
Xinvp3   codeb3    code[3]  vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1               ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ static code
Xinvn3   codeb3    code[3]  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1               ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ static code
Xinvp4   codeb4    code[4]  vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1               ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ static code
Xinvn4   codeb4    code[4]  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1               ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ static code
Xinvp5   codeb5    code[5]  vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1               ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ static code
Xinvn5   codeb5    code[5]  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1               ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ static code

* reference diode, ibias is a current drawn by the bias block
* Units run at about 0.3 uA, so they are long and narrow to stay in strong
* inversion. Wide units sat in weak inversion with several percent of current
* mismatch.
Xref     ibias     ibias    vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=8    nf=1 m=2 mult=2    ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ two units

* unit sources
Xunit0   tail0     ibias    vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=8    nf=1               ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ unit, strong inversion
Xunit1   tail1     ibias    vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=8    nf=1 m=2 mult=2    ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ 2 matched units
Xunit2   tail2     ibias    vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=8    nf=1 m=4 mult=4    ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ 4 matched units
Xunit3   tail3     ibias    vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=8    nf=1 m=8 mult=8    ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ 8 matched units
Xunit4   tail4     ibias    vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=8    nf=1 m=16 mult=16  ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ 16 matched units
Xunit5   tail5     ibias    vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=8    nf=1 m=32 mult=32  ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ 32 matched units
Xunitf   tailf     ibias    vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=8    nf=1               ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ fixed unit, zero at 32

* steering
* A set bit sends its units to the vref side and a clear bit to the din side.
* With the fixed unit on the din side, I(inj_n) - I(inj_p) = 2*(code - 32)
* units. Both sides move by the same amount in opposite directions, which
* cancels most of the slicer's square-law response to a one-sided current.
Xsn0     mir_n     codeb0   tail0   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1               ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ bit set, vref side
Xsp0     mir_p     code[0]  tail0   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1               ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ bit clear, din side
Xsn1     mir_n     codeb1   tail1   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1               ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ bit set, vref side
Xsp1     mir_p     code[1]  tail1   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1               ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ bit clear, din side
Xsn2     mir_n     codeb2   tail2   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1               ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ bit set, vref side
Xsp2     mir_p     code[2]  tail2   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1               ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ bit clear, din side
Xsn3     mir_n     codeb3   tail3   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1               ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ bit set, vref side
Xsp3     mir_p     code[3]  tail3   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1               ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ bit clear, din side
Xsn4     mir_n     codeb4   tail4   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1               ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ bit set, vref side
Xsp4     mir_p     code[4]  tail4   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1               ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ bit clear, din side
Xsn5     mir_n     codeb5   tail5   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1               ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ bit set, vref side
Xsp5     mir_p     code[5]  tail5   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1               ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ bit clear, din side
Xspf     mir_p     vss      tailf   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1               ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ always on, matches Xsp

* output mirrors
* The slicer pulls inj_p and inj_n to ground after every decision. Only the
* small output devices see that swing, so the long unit sources stay saturated
* and the load on the integrating nodes does not depend on the code.
Xdion    mir_n     mir_n    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    nf=1               ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ gain of eight
Xoutn    inj_n     mir_n    vss     vss  sky130_fd_pr__nfet_01v8     w=0.84 l=2    nf=1 m=4 mult=4    ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ small load on slicer
Xdiop    mir_p     mir_p    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    nf=1               ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ gain of eight
Xoutp    inj_p     mir_p    vss     vss  sky130_fd_pr__nfet_01v8     w=0.84 l=2    nf=1 m=4 mult=4    ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ small load on slicer

* mirror gate filters
* Each collapse of an integrating node kicks its mirror gate through Cgd.
* The gate caps hold both gates still, so unequal recovery of the two sides
* cannot add a code-dependent offset.
Xfiltn   vss       mir_n    vss     vss  sky130_fd_pr__nfet_01v8     w=4    l=4    nf=1               ad={4*0.29}    as={4*0.29}    pd={2*(4+0.29)}    ps={2*(4+0.29)}    $ about 150 fF
Xfiltp   vss       mir_p    vss     vss  sky130_fd_pr__nfet_01v8     w=4    l=4    nf=1               ad={4*0.29}    as={4*0.29}    pd={2*(4+0.29)}    ps={2*(4+0.29)}    $ about 150 fF

* wire
Cwinjp   inj_p     vss    4f     $ wire, route to the quad
Cwinjn   inj_n     vss    4f     $ wire, route to the quad
Cwbias   ibias     vss    5f     $ wire, bias route

.ends dac6
