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

* bias currents
Xref     ibias     ibias    vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=2    nf=1               ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ one unit of ibias
Xpmir    vg        ibias    vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=2    nf=1 m=2 mult=2    ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ mirror diode current, every code
Xplev    vcas      ibias    vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=2    nf=1               ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ cascode level stack
Xclsink  vclamp    vg       vss     vss  sky130_fd_pr__nfet_01v8     w=2    l=4    nf=1               ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ one output unit of current

* mirror diode
* Its cascode puts the diode's drain where the outputs' drains sit, so the
* units copy it without a channel-length error.
Xmcas    vg        vcas     nd      vss  sky130_fd_pr__nfet_01v8     w=0.55 l=0.35 nf=1               ad={0.55*0.29} as={0.55*0.29} pd={2*(0.55+0.29)} ps={2*(0.55+0.29)} $ a side cascode's density at midscale; w 0.5 fell in a kit bin where Newton failed at every DC step
Xmdio    nd        vg       vss     vss  sky130_fd_pr__nfet_01v8     w=2    l=4    nf=1 m=2 mult=2    ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ two output units

* cascode and clamp levels
Xcrep    vcas      vcas     rb      vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1.2  nf=1               ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ side cascode density near full scale
Xrbot    rb        vss      vss     sky130_fd_pr__res_xhigh_po_0p35 l=26              $ outputs 0.1 V or more above saturation at slow
Xrclamp  vdd       vclamp   vss     sky130_fd_pr__res_xhigh_po_0p35 l=21              $ clamp about 0.3 V under the feed

* output units
* The matched units carry the DAC's matching. Each unit is 8 um2 of gate at
* about 0.2 V of overdrive, near 1 % of current mismatch.
Xout0    a0        vg       vss     vss  sky130_fd_pr__nfet_01v8     w=2    l=4    nf=1               ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ unit
Xout1    a1        vg       vss     vss  sky130_fd_pr__nfet_01v8     w=2    l=4    nf=1 m=2 mult=2    ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ 2 matched units
Xout2    a2        vg       vss     vss  sky130_fd_pr__nfet_01v8     w=2    l=4    nf=1 m=4 mult=4    ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ 4 matched units
Xout3    a3        vg       vss     vss  sky130_fd_pr__nfet_01v8     w=2    l=4    nf=1 m=8 mult=8    ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ 8 matched units
Xout4    a4        vg       vss     vss  sky130_fd_pr__nfet_01v8     w=2    l=4    nf=1 m=16 mult=16  ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ 16 matched units
Xout5    a5        vg       vss     vss  sky130_fd_pr__nfet_01v8     w=2    l=4    nf=1 m=32 mult=32  ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ 32 matched units
Xoutf    af        vg       vss     vss  sky130_fd_pr__nfet_01v8     w=2    l=4    nf=1               ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ fixed unit, zero at 32

* steering
* A set bit sends its units to the vref side and a clear bit to the din side.
* With the fixed unit on the din side, I(inj_n) - I(inj_p) = 2*(code - 32)
* units, and both sides together always carry 64 units. Each switch is sized
* with its bit so that every unit sees the same few mV of drop.
Xsn0     bn        code[0]  a0      vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1               ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ bit set, vref side
Xsp0     bp        codeb0   a0      vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1               ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ bit clear, din side
Xsn1     bn        code[1]  a1      vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1               ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ bit set, vref side
Xsp1     bp        codeb1   a1      vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1               ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ bit clear, din side
Xsn2     bn        code[2]  a2      vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1               ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ bit set, vref side
Xsp2     bp        codeb2   a2      vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1               ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ bit clear, din side
Xsn3     bn        code[3]  a3      vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 nf=1               ad={1.68*0.29} as={1.68*0.29} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)} $ bit set, vref side
Xsp3     bp        codeb3   a3      vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 nf=1               ad={1.68*0.29} as={1.68*0.29} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)} $ bit clear, din side
Xsn4     bn        code[4]  a4      vss  sky130_fd_pr__nfet_01v8     w=3.36 l=0.15 nf=1               ad={3.36*0.29} as={3.36*0.29} pd={2*(3.36+0.29)} ps={2*(3.36+0.29)} $ bit set, vref side
Xsp4     bp        codeb4   a4      vss  sky130_fd_pr__nfet_01v8     w=3.36 l=0.15 nf=1               ad={3.36*0.29} as={3.36*0.29} pd={2*(3.36+0.29)} ps={2*(3.36+0.29)} $ bit clear, din side
Xsn5     bn        code[5]  a5      vss  sky130_fd_pr__nfet_01v8     w=6.72 l=0.15 nf=1               ad={6.72*0.29} as={6.72*0.29} pd={2*(6.72+0.29)} ps={2*(6.72+0.29)} $ bit set, vref side
Xsp5     bp        codeb5   a5      vss  sky130_fd_pr__nfet_01v8     w=6.72 l=0.15 nf=1               ad={6.72*0.29} as={6.72*0.29} pd={2*(6.72+0.29)} ps={2*(6.72+0.29)} $ bit clear, din side
Xspf     bp        vdd      af      vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1               ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ always on, matches Xsp0

* side cascodes, feeds, dumps and clamps
* Each side's static cascode holds b, and with it every output drain, while
* its integrating node collapses. Its drain s is fed from the integrating node
* while that node is up and from vdd by the dump once it has fallen. Feed and
* dump are matched followers with their gates at vdd, so s sits at one level
* in both states. The clamp holds s during the changeover, which the sense
* inverters reach only after the node has passed s.
Xcasn    sn        vcas     bn      vss  sky130_fd_pr__nfet_01v8     w=8.8  l=0.35 nf=1               ad={8.8*0.29} as={8.8*0.29} pd={2*(8.8+0.29)} ps={2*(8.8+0.29)} $ low saturation voltage at full scale, 16 times Xmcas
Xcasp    sp        vcas     bp      vss  sky130_fd_pr__nfet_01v8     w=8.8  l=0.35 nf=1               ad={8.8*0.29} as={8.8*0.29} pd={2*(8.8+0.29)} ps={2*(8.8+0.29)} $ low saturation voltage at full scale, 16 times Xmcas
Xfeedn   inj_n     gonn     sn      vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 nf=1               ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)} $ small load on inj_n
Xfeedp   inj_p     gonp     sp      vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 nf=1               ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)} $ small load on inj_p
Xdumpn   vdd       goffn    sn      vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 nf=1               ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)} $ matches Xfeedn
Xdumpp   vdd       goffp    sp      vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 nf=1               ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)} $ matches Xfeedp
Xclampn  vdd       vclamp   sn      vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 nf=1               ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} $ off while the feed or dump holds s
Xclampp  vdd       vclamp   sp      vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 nf=1               ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} $ off while the feed or dump holds s

* sense inverters and feed drivers
* The high trip turns the dump on before the low trip lets the feed go, and
* the low trip turns the feed on before the high trip lets the dump go.
Xhipn    goffn     inj_n    vdd     vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 nf=1               ad={1.26*0.29} as={1.26*0.29} pd={2*(1.26+0.29)} ps={2*(1.26+0.29)} $ high trip
Xhinn    goffn     inj_n    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1               ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ high trip
Xlopn    xn        inj_n    vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1               ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ low trip
Xlonn    xn        inj_n    vss     vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1               ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ low trip
Xdrvpn   gonn      xn       vdd     vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 nf=1               ad={1.68*0.29} as={1.68*0.29} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)} $ feed on above the low trip
Xdrvnn   gonn      goffn    vss     vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1               ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ feed off below the high trip
Xhipp    goffp     inj_p    vdd     vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 nf=1               ad={1.26*0.29} as={1.26*0.29} pd={2*(1.26+0.29)} ps={2*(1.26+0.29)} $ high trip
Xhinp    goffp     inj_p    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1               ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ high trip
Xlopp    xp        inj_p    vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1               ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ low trip
Xlonp    xp        inj_p    vss     vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1               ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ low trip
Xdrvpp   gonp      xp       vdd     vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 nf=1               ad={1.68*0.29} as={1.68*0.29} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)} $ feed on above the low trip
Xdrvnp   gonp      goffp    vss     vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1               ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ feed off below the high trip

* decoupling
Xdecg    vg        vss      sky130_fd_pr__cap_mim_m3_1 w=10 l=10                   $ 200 fF
Xdecc    vcas      vss      sky130_fd_pr__cap_mim_m3_1 w=20 l=20                   $ 800 fF, takes the cascodes' kicks
Xdeck    vclamp    vss      sky130_fd_pr__cap_mim_m3_1 w=10 l=10                   $ 200 fF

* wire
Cwinjp   inj_p     vss    4f     $ wire, route to the quad
Cwinjn   inj_n     vss    4f     $ wire, route to the quad
Cwbias   ibias     vss    5f     $ wire, bias route
Cwbn     bn        vss    3f     $ wire, steering bus
Cwbp     bp        vss    3f     $ wire, steering bus

.ends dac6
