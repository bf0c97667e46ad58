* ------------------------------------------------------------------------------
* slicer_quad.spice        Speculative slicer quad with DFE muxes
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* StrongARM comparator
* ------------------------------------------------------------------------------
* outp falls first when inp is above inn. xp and xn are the integrating nodes,
* brought out so the threshold DAC can sink current from them.
.subckt slicer_quad_strongarm clk inp inn outp outn xp xn vdd vss

* tail and input pair
Xtail    tail  clk   vss   vss  sky130_fd_pr__nfet_01v8      w=3    l=0.15 nf=1 ad={3*0.29}    as={3*0.29}    pd={2*(3+0.29)}    ps={2*(3+0.29)}    $ integration current
Xinp     xp    inp   tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15 nf=1 ad={4*0.29}    as={4*0.29}    pd={2*(4+0.29)}    ps={2*(4+0.29)}    $ lvt for 1.2 V common mode
Xinn     xn    inn   tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15 nf=1 ad={4*0.29}    as={4*0.29}    pd={2*(4+0.29)}    ps={2*(4+0.29)}    $ matches input device

* regenerative latch
Xlatnp   outp  outn  xp    vss  sky130_fd_pr__nfet_01v8      w=1.5  l=0.15 nf=1 ad={1.5*0.29}  as={1.5*0.29}  pd={2*(1.5+0.29)}  ps={2*(1.5+0.29)}  $ regeneration gm
Xlatnn   outn  outp  xn    vss  sky130_fd_pr__nfet_01v8      w=1.5  l=0.15 nf=1 ad={1.5*0.29}  as={1.5*0.29}  pd={2*(1.5+0.29)}  ps={2*(1.5+0.29)}  $ regeneration gm
Xlatpp   outp  outn  vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15 nf=1 ad={1.5*0.29}  as={1.5*0.29}  pd={2*(1.5+0.29)}  ps={2*(1.5+0.29)}  $ restores the high side
Xlatpn   outn  outp  vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15 nf=1 ad={1.5*0.29}  as={1.5*0.29}  pd={2*(1.5+0.29)}  ps={2*(1.5+0.29)}  $ restores the high side

* precharge
Xpreop   outp  clk   vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ reset within half a cycle
Xpreon   outn  clk   vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ reset within half a cycle
Xprexp   xp    clk   vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ clears integration memory
Xprexn   xn    clk   vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ clears integration memory

.ends slicer_quad_strongarm

* ------------------------------------------------------------------------------
* NAND set-reset latch
* ------------------------------------------------------------------------------
.subckt slicer_quad_latch set_b reset_b q qb vdd vss

* q side
Xqp1     q     set_b vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15 nf=1 ad={1.5*0.29}  as={1.5*0.29}  pd={2*(1.5+0.29)}  ps={2*(1.5+0.29)}  $ fast set edge
Xqp2     q     qb    vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15 nf=1 ad={1.5*0.29}  as={1.5*0.29}  pd={2*(1.5+0.29)}  ps={2*(1.5+0.29)}  $ hold
Xqn1     q     set_b qmid  vss  sky130_fd_pr__nfet_01v8      w=1.5  l=0.15 nf=1 ad={1.5*0.29}  as={1.5*0.29}  pd={2*(1.5+0.29)}  ps={2*(1.5+0.29)}  $ two-high stack
Xqn2     qmid  qb    vss   vss  sky130_fd_pr__nfet_01v8      w=1.5  l=0.15 nf=1 ad={1.5*0.29}  as={1.5*0.29}  pd={2*(1.5+0.29)}  ps={2*(1.5+0.29)}  $ two-high stack

* qb side
Xbp1     qb    reset_b vdd vdd  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15 nf=1 ad={1.5*0.29}  as={1.5*0.29}  pd={2*(1.5+0.29)}  ps={2*(1.5+0.29)}  $ fast reset edge
Xbp2     qb    q     vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15 nf=1 ad={1.5*0.29}  as={1.5*0.29}  pd={2*(1.5+0.29)}  ps={2*(1.5+0.29)}  $ hold
Xbn1     qb    reset_b bmid vss sky130_fd_pr__nfet_01v8      w=1.5  l=0.15 nf=1 ad={1.5*0.29}  as={1.5*0.29}  pd={2*(1.5+0.29)}  ps={2*(1.5+0.29)}  $ two-high stack
Xbn2     bmid  q     vss   vss  sky130_fd_pr__nfet_01v8      w=1.5  l=0.15 nf=1 ad={1.5*0.29}  as={1.5*0.29}  pd={2*(1.5+0.29)}  ps={2*(1.5+0.29)}  $ two-high stack

.ends slicer_quad_latch

* ------------------------------------------------------------------------------
* 2:1 mux with consensus term
* ------------------------------------------------------------------------------
* q = sel ? a : b. The a.b term keeps q steady while sel moves with a = b,
* so the cross-selected loop sees no glitch from the select path.
.subckt slicer_quad_mux sel a b q vdd vss

* select inverter
Xsip     selb  sel   vdd   vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1 ad={1*0.29}    as={1*0.29}    pd={2*(1+0.29)}    ps={2*(1+0.29)}    $ drives two gates
Xsin     selb  sel   vss   vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 nf=1 ad={0.5*0.29}  as={0.5*0.29}  pd={2*(0.5+0.29)}  ps={2*(0.5+0.29)}  $ drives two gates

* pull-down a.(sel+b) + b.selb
Xna      outb  a     nd1   vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 nf=1 ad={1*0.29}    as={1*0.29}    pd={2*(1+0.29)}    ps={2*(1+0.29)}    $ two-high stack
Xnsel    nd1   sel   vss   vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 nf=1 ad={1*0.29}    as={1*0.29}    pd={2*(1+0.29)}    ps={2*(1+0.29)}    $ two-high stack
Xnb1     nd1   b     vss   vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 nf=1 ad={1*0.29}    as={1*0.29}    pd={2*(1+0.29)}    ps={2*(1+0.29)}    $ consensus leg
Xnb2     outb  b     nd2   vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 nf=1 ad={1*0.29}    as={1*0.29}    pd={2*(1+0.29)}    ps={2*(1+0.29)}    $ two-high stack
Xnselb   nd2   selb  vss   vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 nf=1 ad={1*0.29}    as={1*0.29}    pd={2*(1+0.29)}    ps={2*(1+0.29)}    $ two-high stack

* pull-up (a' + sel'.b').(b' + sel)
Xpb1     pu1   b     vdd   vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15 nf=1 ad={2*0.29}    as={2*0.29}    pd={2*(2+0.29)}    ps={2*(2+0.29)}    $ three-high stack
Xpselb   pu1   selb  vdd   vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15 nf=1 ad={2*0.29}    as={2*0.29}    pd={2*(2+0.29)}    ps={2*(2+0.29)}    $ three-high stack
Xpa      outb  a     pu1   vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15 nf=1 ad={2*0.29}    as={2*0.29}    pd={2*(2+0.29)}    ps={2*(2+0.29)}    $ three-high stack
Xpsel    pu2   sel   pu1   vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15 nf=1 ad={2*0.29}    as={2*0.29}    pd={2*(2+0.29)}    ps={2*(2+0.29)}    $ three-high stack
Xpb2     outb  b     pu2   vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15 nf=1 ad={2*0.29}    as={2*0.29}    pd={2*(2+0.29)}    ps={2*(2+0.29)}    $ three-high stack

* output buffer
Xop      q     outb  vdd   vdd  sky130_fd_pr__pfet_01v8      w=3    l=0.15 nf=1 ad={3*0.29}    as={3*0.29}    pd={2*(3+0.29)}    ps={2*(3+0.29)}    $ retiming flop and select load
Xon      q     outb  vss   vss  sky130_fd_pr__nfet_01v8      w=1.5  l=0.15 nf=1 ad={1.5*0.29}  as={1.5*0.29}  pd={2*(1.5+0.29)}  ps={2*(1.5+0.29)}  $ retiming flop and select load

.ends slicer_quad_mux

* ------------------------------------------------------------------------------
* quad
* ------------------------------------------------------------------------------
.subckt slicer_quad din vref_e vref_o clk_e clk_o
+ inj_p[3] inj_p[2] inj_p[1] inj_p[0] inj_n[3] inj_n[2] inj_n[1] inj_n[0]
+ q_e q_o s[3] s[2] s[1] s[0] vdd vss

* even half, upper and lower threshold
Xarm0    clk_e din vref_e outp0 outn0 inj_p[0] inj_n[0] vdd vss slicer_quad_strongarm
Xarm1    clk_e din vref_e outp1 outn1 inj_p[1] inj_n[1] vdd vss slicer_quad_strongarm
Xsr0     outp0 outn0 s[0] sb0 vdd vss slicer_quad_latch
Xsr1     outp1 outn1 s[1] sb1 vdd vss slicer_quad_latch

* odd half, upper and lower threshold
Xarm2    clk_o din vref_o outp2 outn2 inj_p[2] inj_n[2] vdd vss slicer_quad_strongarm
Xarm3    clk_o din vref_o outp3 outn3 inj_p[3] inj_n[3] vdd vss slicer_quad_strongarm
Xsr2     outp2 outn2 s[2] sb2 vdd vss slicer_quad_latch
Xsr3     outp3 outn3 s[3] sb3 vdd vss slicer_quad_latch

* cross-selected muxes
Xmuxe    q_o s[0] s[1] q_e vdd vss slicer_quad_mux
Xmuxo    q_e s[2] s[3] q_o vdd vss slicer_quad_mux

* wire
Cwdin    din    vss  8f     $ wire, input spine to four pairs
Cwop0    outp0  vss  0.5f   $ wire
Cwon0    outn0  vss  0.5f   $ wire
Cwop1    outp1  vss  0.5f   $ wire
Cwon1    outn1  vss  0.5f   $ wire
Cwop2    outp2  vss  0.5f   $ wire
Cwon2    outn2  vss  0.5f   $ wire
Cwop3    outp3  vss  0.5f   $ wire
Cwon3    outn3  vss  0.5f   $ wire
Cws0     s[0]   vss  2f     $ wire, latch to mux
Cws1     s[1]   vss  2f     $ wire, latch to mux
Cws2     s[2]   vss  2f     $ wire, latch to mux
Cws3     s[3]   vss  2f     $ wire, latch to mux
Cwqe     q_e    vss  3f     $ wire, across to odd mux
Cwqo     q_o    vss  3f     $ wire, across to even mux

.ends slicer_quad
