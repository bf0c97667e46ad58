* ------------------------------------------------------------------------------
* slicer.spice     Slicer quad bench circuit shared by both decks
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* levels
* ------------------------------------------------------------------------------
.param vcm      = {0.707*vdd}
.param ui       = 625p
.param tfirst   = 300p

* ------------------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------------------
Vquad    vdd_quad 0  {vdd}
Vdac     vdd_dac  0  {vdd}
Vdrive   vdd_drv  0  {vdd}

* ------------------------------------------------------------------------------
* clocks
* ------------------------------------------------------------------------------
* Each phase comes from a 100 ohm source with 50 ps edges through two kit
* inverters, so the quad sees real clock edges and loads its own driver.
Vclke    src_e    0  PULSE(0 {vdd} {tfirst}    50p 50p {ui-50p} {2*ui})
Vclko    src_o    0  PULSE(0 {vdd} {tfirst+ui} 50p 50p {ui-50p} {2*ui})
Rclke    src_e    in_e  100
Rclko    src_o    in_o  100

Xbep1    mid_e  in_e   vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xben1    mid_e  in_e   0       0       sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
Xbep2    clk_e  mid_e  vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
Xben2    clk_e  mid_e  0       0       sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xbop1    mid_o  in_o   vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xbon1    mid_o  in_o   0       0       sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
Xbop2    clk_o  mid_o  vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
Xbon2    clk_o  mid_o  0       0       sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Cwclke   clk_e  0  10f   $ wire
Cwclko   clk_o  0  10f   $ wire

* ------------------------------------------------------------------------------
* data and references
* ------------------------------------------------------------------------------
* din is a DC level for the threshold search plus a pattern for the loop
* run, both behind 25 ohm (ODT in parallel with the line).
Vlevel   din_dc   0       {vcm}
Vpattern din_src  din_dc  PWL(0 0 1n 0)
Rdin     din_src  din     25

Vrefe    vr_e     0       {vcm}
Vrefo    vr_o     0       {vcm}
Rrefe    vr_e     vref_e  500
Rrefo    vr_o     vref_o  500
Crefe    vref_e   0       2p
Crefo    vref_o   0       2p

* ------------------------------------------------------------------------------
* codes, one source a bit
* ------------------------------------------------------------------------------
Vb5_0 b5_0 0 {vdd}
Vb4_0 b4_0 0 0
Vb3_0 b3_0 0 0
Vb2_0 b2_0 0 0
Vb1_0 b1_0 0 0
Vb0_0 b0_0 0 0
Vb5_1 b5_1 0 {vdd}
Vb4_1 b4_1 0 0
Vb3_1 b3_1 0 0
Vb2_1 b2_1 0 0
Vb1_1 b1_1 0 0
Vb0_1 b0_1 0 0
Vb5_2 b5_2 0 {vdd}
Vb4_2 b4_2 0 0
Vb3_2 b3_2 0 0
Vb2_2 b2_2 0 0
Vb1_2 b1_2 0 0
Vb0_2 b0_2 0 0
Vb5_3 b5_3 0 {vdd}
Vb4_3 b4_3 0 0
Vb3_3 b3_3 0 0
Vb2_3 b2_3 0 0
Vb1_3 b1_3 0 0
Vb0_3 b0_3 0 0

* ------------------------------------------------------------------------------
* device under test
* ------------------------------------------------------------------------------
Xquad din vref_e vref_o clk_e clk_o inj_p3 inj_p2 inj_p1 inj_p0 inj_n3 inj_n2 inj_n1 inj_n0
+ q_e q_o s3 s2 s1 s0 vdd_quad 0 slicer_quad
Xdac0 b5_0 b4_0 b3_0 b2_0 b1_0 b0_0 inj_p0 inj_n0 ibias0 vdd_dac 0 dac6
Xdac1 b5_1 b4_1 b3_1 b2_1 b1_1 b0_1 inj_p1 inj_n1 ibias1 vdd_dac 0 dac6
Xdac2 b5_2 b4_2 b3_2 b2_2 b1_2 b0_2 inj_p2 inj_n2 ibias2 vdd_dac 0 dac6
Xdac3 b5_3 b4_3 b3_3 b2_3 b1_3 b0_3 inj_p3 inj_n3 ibias3 vdd_dac 0 dac6
Xbias ibias3 ibias2 ibias1 ibias0 vdd_dac 0 dac_bias
