* ------------------------------------------------------------------------------
* slicer_quad.spice        Speculative slicer quad with DFE muxes
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* StrongARM comparator
* ------------------------------------------------------------------------------
* outp falls first when inp is above inn. inn is the reference input. xp and
* xn are the integrating nodes, brought out so that the threshold DAC can sink
* current from them.
.subckt slicer_quad_strongarm clk inp inn outp outn xp xn vdd vss

* tail and input pair
* Xpretail holds the tail at vdd in reset, so a reset of any length ends in
* the same state. A floating tail charged through the input pair towards din
* less a threshold, to about 0.9 V in a clocked reset and 1.35 V in a parked
* one, and moved the first threshold after a park by about 13 mV.
Xtail    tail      clk      vss     vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 nf=1               ad={3*0.29}    as={3*0.29}    pd={2*(3+0.29)}    ps={2*(3+0.29)}    $ integration current
Xpretail tail      clk      vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1               ad={1*0.29}    as={1*0.29}    pd={2*(1+0.29)}    ps={2*(1+0.29)}    $ tail at vdd within a slow reset
Xinp     xp        inp      tail    vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 nf=1               ad={4*0.29}    as={4*0.29}    pd={2*(4+0.29)}    ps={2*(4+0.29)}    $ lvt for 1.2 V common mode
Xinn     xn        inn      tail    vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 nf=1               ad={4*0.29}    as={4*0.29}    pd={2*(4+0.29)}    ps={2*(4+0.29)}    $ matches input device

* reference charge
* Xinn draws its channel charge from inn at each evaluation and gives it back
* in reset. Behind the reference's source resistance the clocked ripple left
* vref about 2.5 mV high at the end of reset, which a parked reference does not
* have. Xkick has source and drain on clk, so it conducts in reset only and
* moves the opposite charge on inn at the same edges.
Xkick    clk       inn      clk     vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 nf=1               ad={4*0.29}    as={4*0.29}    pd={2*(4+0.29)}    ps={2*(4+0.29)}    $ matches Xinn

* regenerative latch
Xlatnp   outp      outn     xp      vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 nf=1               ad={1.5*0.29}  as={1.5*0.29}  pd={2*(1.5+0.29)}  ps={2*(1.5+0.29)}  $ regeneration gm
Xlatnn   outn      outp     xn      vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 nf=1               ad={1.5*0.29}  as={1.5*0.29}  pd={2*(1.5+0.29)}  ps={2*(1.5+0.29)}  $ regeneration gm
Xlatpp   outp      outn     vdd     vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 nf=1               ad={1.5*0.29}  as={1.5*0.29}  pd={2*(1.5+0.29)}  ps={2*(1.5+0.29)}  $ restores the high side
Xlatpn   outn      outp     vdd     vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 nf=1               ad={1.5*0.29}  as={1.5*0.29}  pd={2*(1.5+0.29)}  ps={2*(1.5+0.29)}  $ restores the high side

* precharge
* The DAC current flows through Xprexp and Xprexn during reset and sets the
* starting imbalance of xp and xn. Their size sets the DAC gain, so it must
* change together with the unit current. With the tail precharged the DAC
* also integrates while the tail falls, which raised the step by 9 to 16 % at
* 1.2 um, so they are wider than Xpreop and Xpreon.
Xpreop   outp      clk      vdd     vdd  sky130_fd_pr__pfet_01v8     w=1.2  l=0.15 nf=1               ad={1.2*0.29}  as={1.2*0.29}  pd={2*(1.2+0.29)}  ps={2*(1.2+0.29)}  $ reset within half a cycle
Xpreon   outn      clk      vdd     vdd  sky130_fd_pr__pfet_01v8     w=1.2  l=0.15 nf=1               ad={1.2*0.29}  as={1.2*0.29}  pd={2*(1.2+0.29)}  ps={2*(1.2+0.29)}  $ reset within half a cycle
Xprexp   xp        clk      vdd     vdd  sky130_fd_pr__pfet_01v8     w=1.55 l=0.15 nf=1               ad={1.55*0.29} as={1.55*0.29} pd={2*(1.55+0.29)} ps={2*(1.55+0.29)} $ sets DAC gain
Xprexn   xn        clk      vdd     vdd  sky130_fd_pr__pfet_01v8     w=1.55 l=0.15 nf=1               ad={1.55*0.29} as={1.55*0.29} pd={2*(1.55+0.29)} ps={2*(1.55+0.29)} $ sets DAC gain

.ends slicer_quad_strongarm

* ------------------------------------------------------------------------------
* NOR set-reset latch
* ------------------------------------------------------------------------------
* The comparator outputs see only these inverters, whose input load does not
* depend on the stored bit. Gates of the latch itself on outp and outn gave a
* state-dependent load and about 50 mV of hysteresis.
.subckt slicer_quad_latch outp outn q qb vdd vss

* input inverters
Xsetp    set       outp     vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1               ad={2*0.29}    as={2*0.29}    pd={2*(2+0.29)}    ps={2*(2+0.29)}    $ fast rising set
Xsetn    set       outp     vss     vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1               ad={0.5*0.29}  as={0.5*0.29}  pd={2*(0.5+0.29)}  ps={2*(0.5+0.29)}  $ falls during reset
Xresp    reset     outn     vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1               ad={2*0.29}    as={2*0.29}    pd={2*(2+0.29)}    ps={2*(2+0.29)}    $ fast rising reset
Xresn    reset     outn     vss     vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1               ad={0.5*0.29}  as={0.5*0.29}  pd={2*(0.5+0.29)}  ps={2*(0.5+0.29)}  $ falls during reset

* q = nor(reset, qb)
Xqp1     qm        reset    vdd     vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=1               ad={4*0.29}    as={4*0.29}    pd={2*(4+0.29)}    ps={2*(4+0.29)}    $ two-high stack
Xqp2     q         qb       qm      vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=1               ad={4*0.29}    as={4*0.29}    pd={2*(4+0.29)}    ps={2*(4+0.29)}    $ two-high stack
Xqn1     q         reset    vss     vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 nf=1               ad={1.5*0.29}  as={1.5*0.29}  pd={2*(1.5+0.29)}  ps={2*(1.5+0.29)}  $ pulls q low
Xqn2     q         qb       vss     vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1               ad={0.5*0.29}  as={0.5*0.29}  pd={2*(0.5+0.29)}  ps={2*(0.5+0.29)}  $ hold

* qb = nor(set, q)
Xbp1     bm        set      vdd     vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=1               ad={4*0.29}    as={4*0.29}    pd={2*(4+0.29)}    ps={2*(4+0.29)}    $ two-high stack
Xbp2     qb        q        bm      vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=1               ad={4*0.29}    as={4*0.29}    pd={2*(4+0.29)}    ps={2*(4+0.29)}    $ two-high stack
Xbn1     qb        set      vss     vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 nf=1               ad={1.5*0.29}  as={1.5*0.29}  pd={2*(1.5+0.29)}  ps={2*(1.5+0.29)}  $ pulls qb low
Xbn2     qb        q        vss     vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1               ad={0.5*0.29}  as={0.5*0.29}  pd={2*(0.5+0.29)}  ps={2*(0.5+0.29)}  $ hold

.ends slicer_quad_latch

* ------------------------------------------------------------------------------
* 2:1 mux
* ------------------------------------------------------------------------------
* q = sel ? a : b as one AOI22 stage on the inverted latch outputs a_b and b_b,
* so the data path is a single gate that drives the retiming flop and the other
* half's select. The gate can pulse high when sel falls with a_b = b_b = 1. The
* other half's output then depends only on its own pair, because with ordered
* thresholds that pair agrees whenever its output has just fallen, and the
* loop settles.
.subckt slicer_quad_mux sel a_b b_b q vdd vss

* select inverter
Xselp    selb      sel      vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1               ad={2*0.29}    as={2*0.29}    pd={2*(2+0.29)}    ps={2*(2+0.29)}    $ drives two gates
Xseln    selb      sel      vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1               ad={1*0.29}    as={1*0.29}    pd={2*(1+0.29)}    ps={2*(1+0.29)}    $ drives two gates

* pull-down sel.a_b + selb.b_b
Xna      q         a_b      na      vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 nf=1               ad={3*0.29}    as={3*0.29}    pd={2*(3+0.29)}    ps={2*(3+0.29)}    $ two-high stack
Xnsel    na        sel      vss     vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 nf=1               ad={3*0.29}    as={3*0.29}    pd={2*(3+0.29)}    ps={2*(3+0.29)}    $ two-high stack
Xnb      q         b_b      nb      vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 nf=1               ad={3*0.29}    as={3*0.29}    pd={2*(3+0.29)}    ps={2*(3+0.29)}    $ two-high stack
Xnselb   nb        selb     vss     vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 nf=1               ad={3*0.29}    as={3*0.29}    pd={2*(3+0.29)}    ps={2*(3+0.29)}    $ two-high stack

* pull-up (a_b' + sel').(b_b' + selb')
Xpa      q         a_b      pm      vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.15 nf=1               ad={6*0.29}    as={6*0.29}    pd={2*(6+0.29)}    ps={2*(6+0.29)}    $ drives about 35 fF
Xpsel    q         sel      pm      vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.15 nf=1               ad={6*0.29}    as={6*0.29}    pd={2*(6+0.29)}    ps={2*(6+0.29)}    $ drives about 35 fF
Xpb      pm        b_b      vdd     vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.15 nf=1               ad={6*0.29}    as={6*0.29}    pd={2*(6+0.29)}    ps={2*(6+0.29)}    $ drives about 35 fF
Xpselb   pm        selb     vdd     vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.15 nf=1               ad={6*0.29}    as={6*0.29}    pd={2*(6+0.29)}    ps={2*(6+0.29)}    $ drives about 35 fF

.ends slicer_quad_mux

* ------------------------------------------------------------------------------
* quad
* ------------------------------------------------------------------------------
.subckt slicer_quad din vref_e vref_o clk_e clk_o
+ inj_p[3] inj_p[2] inj_p[1] inj_p[0] inj_n[3] inj_n[2] inj_n[1] inj_n[0]
+ q_e q_o s[3] s[2] s[1] s[0] vdd vss

* even half, upper and lower threshold
Xarm0    clk_e  din    vref_e outp0  outn0  inj_p[0] inj_n[0] vdd vss slicer_quad_strongarm
Xarm1    clk_e  din    vref_e outp1  outn1  inj_p[1] inj_n[1] vdd vss slicer_quad_strongarm
Xsr0     outp0  outn0  s[0]   sb0    vdd    vss      slicer_quad_latch
Xsr1     outp1  outn1  s[1]   sb1    vdd    vss      slicer_quad_latch

* odd half, upper and lower threshold
Xarm2    clk_o  din    vref_o outp2  outn2  inj_p[2] inj_n[2] vdd vss slicer_quad_strongarm
Xarm3    clk_o  din    vref_o outp3  outn3  inj_p[3] inj_n[3] vdd vss slicer_quad_strongarm
Xsr2     outp2  outn2  s[2]   sb2    vdd    vss      slicer_quad_latch
Xsr3     outp3  outn3  s[3]   sb3    vdd    vss      slicer_quad_latch

* cross-selected muxes
Xmuxe    q_o    sb0    sb1    q_e    vdd    vss      slicer_quad_mux
Xmuxo    q_e    sb2    sb3    q_o    vdd    vss      slicer_quad_mux

* wire
Cwdin    din    vss    8f     $ wire, input spine to four pairs
Cwop0    outp0  vss    0.5f   $ wire
Cwon0    outn0  vss    0.5f   $ wire
Cwop1    outp1  vss    0.5f   $ wire
Cwon1    outn1  vss    0.5f   $ wire
Cwop2    outp2  vss    0.5f   $ wire
Cwon2    outn2  vss    0.5f   $ wire
Cwop3    outp3  vss    0.5f   $ wire
Cwon3    outn3  vss    0.5f   $ wire
Cwsb0    sb0    vss    2f     $ wire, latch to mux
Cwsb1    sb1    vss    2f     $ wire, latch to mux
Cwsb2    sb2    vss    2f     $ wire, latch to mux
Cwsb3    sb3    vss    2f     $ wire, latch to mux
Cwqe     q_e    vss    3f     $ wire, across to odd mux
Cwqo     q_o    vss    3f     $ wire, across to even mux

.ends slicer_quad
