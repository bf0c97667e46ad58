* ------------------------------------------------------------------------------
* slicer.spice     Slicer quad bench circuit on the lane's clocks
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
Vtree    vdd_tree 0  {vdd}
Vdes     vdd_des  0  {vdd}

* ------------------------------------------------------------------------------
* clocks
* ------------------------------------------------------------------------------
* The strobe comes from a 100 ohm source with 50 ps edges through two kit
* inverters sized as the delay line's output stage, and clk_gen drives the
* quad and both deser as in dq_lane. The source leads by tlead, which puts
* the quad's clock edges 40 to 145 ps after tfirst plus a whole number of UI
* from fast to slow.
.param tlead    = 150p
Vstrobe  strobe_src 0  PULSE(0 {vdd} {tfirst-tlead} 50p 50p {ui-50p} {2*ui})
Rstrobe  strobe_src strobe_in  100

Xtreep1  strobe_b strobe_in vdd_tree vdd_tree sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad={3.5*0.29} as={3.5*0.29} pd={2*(3.5+0.29)} ps={2*(3.5+0.29)}  $ delay line xout1
Xtreen1  strobe_b strobe_in 0        0        sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad={1*0.29}   as={1*0.29}   pd={2*(1+0.29)}   ps={2*(1+0.29)}    $ delay line xout1
Xtreep2  strobe_d strobe_b  vdd_tree vdd_tree sky130_fd_pr__pfet_01v8 w=7   l=0.15 nf=1 ad={7*0.29}   as={7*0.29}   pd={2*(7+0.29)}   ps={2*(7+0.29)}    $ delay line xout2
Xtreen2  strobe_d strobe_b  0        0        sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad={2*0.29}   as={2*0.29}   pd={2*(2+0.29)}   ps={2*(2+0.29)}    $ delay line xout2
Xclk     strobe_d clk_e clk_o vdd_tree 0 clk_gen

* Every SR latch starts low, the odd StrongARMs holding theirs there. An
* operating point with the even slicers in reset and the odd ones evaluating
* leaves each latch in either state or at mid-rail, which moved a threshold
* at typical by up to 1.2 mV from one search to the next.
.ic v(s0)=0 v(s1)=0 v(s2)=0 v(s3)=0 v(xquad.outp2)={vdd} v(xquad.outn2)=0 v(xquad.outp3)={vdd} v(xquad.outn3)=0

* lane wire loads
Cwdelay  strobe_d 0  8f
Cwclke   clk_e    0  10f
Cwclko   clk_o    0  10f
Cwdin    din      0  20f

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

* Each half retimes its mux output on the other half's clock. The bench
* writes deser_bench from the corner's deser cell, with the word clock flop's
* data brought out as the last port before the supplies.
Vprobe_e probe_e 0  PWL(0 0 1n 0)
Vprobe_o probe_o 0  PWL(0 0 1n 0)
Xdes_e   q_e s1 s0 clk_e clk_o qe3 qe2 qe1 qe0 obs1 obs0 rclk200 rclk100 probe_e vdd_des 0 deser_bench
Xdes_o   q_o s3 s2 clk_o clk_e qo3 qo2 qo1 qo0 obs3 obs2 rclk200_o rclk100_o probe_o vdd_des 0 deser_bench
