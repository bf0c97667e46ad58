* ------------------------------------------------------------------------------
* pod_driver.spice         Calibrated 34 ohm POD output driver
* ------------------------------------------------------------------------------
* Each output leg is a poly ballast resistor in series with a MOSFET. The
* ballast is about 70% of a pull-down leg and 45% of a pull-up leg, which
* keeps the pull-down within 10% of 34 ohm from 0.75 V to 1.27 V. A DRAM
* calibrates its driver, so each bench sets legs (pull-down) and legs_up
* (pull-up) at its own corner with decks.driver_legs: the counts nearest
* 34 ohm in tenths of an ohm, ties to fewer legs. The table below gives them
* at the locked corners. The pull-down is the pad voltage over the pad
* current and the pull-up is (VDDQ - pad) over the current, both with the pad
* forced. The low level is against a 48 ohm pull-up to VDDQ, and the pad
* capacitance is taken at 800 MHz with oe low.
*
*   corner          legs  legs_up  pull-down (ohm)   pull-up (ohm)    low     pad
*                                  0.746 V  1.27 V   0.746 V  1.27 V  (VDDQ)  (fF)
*   tt_25C_1v80       66       60     34.1    36.8      39.4    34.1  0.416   248
*   ss_125C_1v71      91       72     34.2    37.6      38.1    33.9  0.415   320
*   ff_n40C_1v89      51       51     34.2    36.3      40.6    34.3  0.417   198

.subckt pod_driver data oe pad vddq vss legs=66 legs_up=60

* ------------------------------------------------------------------------------
* enable gating
* ------------------------------------------------------------------------------
* pull_up_n low turns the pull-up on, pull_down high turns the pull-down on

Xoen    oe_n      oe        vss      vss  sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ static input
Xoep    oe_n      oe        vddq     vddq sky130_fd_pr__pfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ static input

* nand of data and oe
Xnan1   gate_pu_a data      nand_mid vss  sky130_fd_pr__nfet_01v8 w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ stacked pair
Xnan2   nand_mid  oe        vss      vss  sky130_fd_pr__nfet_01v8 w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ stacked pair
Xnap1   gate_pu_a data      vddq     vddq sky130_fd_pr__pfet_01v8 w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ matches stack
Xnap2   gate_pu_a oe        vddq     vddq sky130_fd_pr__pfet_01v8 w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ matches stack

* nor of data and oe_n
Xnon1   gate_pd_a data      vss      vss  sky130_fd_pr__nfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ parallel pair
Xnon2   gate_pd_a oe_n      vss      vss  sky130_fd_pr__nfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ parallel pair
Xnop1   gate_pd_a data      nor_mid  vddq sky130_fd_pr__pfet_01v8 w=8  l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ stacked pmos
Xnop2   nor_mid   oe_n      vddq     vddq sky130_fd_pr__pfet_01v8 w=8  l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ stacked pmos

* ------------------------------------------------------------------------------
* pre-drivers
* ------------------------------------------------------------------------------
* The last stages set the pad edges. They were sized so the rising and falling
* pad delays match at typical, because a skewed driver widens or narrows every
* single-bit pulse and moves h0 and h1.

Xpu1n   gate_pu_b gate_pu_a vss      vss  sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ slows pull-up
Xpu1p   gate_pu_b gate_pu_a vddq     vddq sky130_fd_pr__pfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ slows pull-up
Xpu2n   pull_up_n gate_pu_b vss      vss  sky130_fd_pr__nfet_01v8 w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ sets rise edge
Xpu2p   pull_up_n gate_pu_b vddq     vddq sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ fast pull-up release

Xpd1n   gate_pd_b gate_pd_a vss      vss  sky130_fd_pr__nfet_01v8 w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ fanout about 4
Xpd1p   gate_pd_b gate_pd_a vddq     vddq sky130_fd_pr__pfet_01v8 w=6  l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ fanout about 4
Xpd2n   pull_down gate_pd_b vss      vss  sky130_fd_pr__nfet_01v8 w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ fast pull-down release
Xpd2p   pull_down gate_pd_b vddq     vddq sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ sets fall edge

* ------------------------------------------------------------------------------
* output legs
* ------------------------------------------------------------------------------

Xdn     leg_dn    pull_down vss      vss  sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 m={legs}     $ 10 ohm at 66 legs
Xrdn    pad       leg_dn    sky130_fd_pr__res_generic_po w=2 l=64 m={legs}                                                 $ 1.5 kohm a leg
Xup     leg_up    pull_up_n vddq     vddq sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 m={legs_up} $ 19 ohm at 60 legs
Xrup    pad       leg_up    sky130_fd_pr__res_generic_po w=2 l=36 m={legs_up}                                              $ 870 ohm a leg

* ------------------------------------------------------------------------------
* pad
* ------------------------------------------------------------------------------
* The legs and diodes give about 200 fF at typical. The plain C is the pad
* metal that brings the DRAM pad to 250 fF.

Xesdn   vss       pad       sky130_fd_pr__diode_pw2nd_05v5 area=20 perim=18 rs_int=0 $ small ESD clamp
Xesdp   pad       vddq      sky130_fd_pr__diode_pd2nw_05v5 area=20 perim=18 rs_int=0 $ small ESD clamp
Cpad    pad       vss       45f
.ends pod_driver
