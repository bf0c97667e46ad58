* ------------------------------------------------------------------------------
* clk_gen.spice            Matched even and odd strobe clocks
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* inverter
* ------------------------------------------------------------------------------
.subckt clk_gen_inv a y vdd vss wn=0.42 wp=1.26
xn      y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
xp      y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
.ends clk_gen_inv

* ------------------------------------------------------------------------------
* clock split
* ------------------------------------------------------------------------------
* Both sampling edges leave the cell as rising edges through the same pair of
* stages. The odd path has one more rising stage (xodd0), so its driver has a
* wider PMOS to give that time back. A dummy gate on even1 keeps the two
* middle stages equally loaded.
.subckt clk_gen in clk_e clk_o vdd vss

* even path
xeven1  in        even1     vdd vss clk_gen_inv  wn=1.26  wp=3.78   $ fanout 6 to driver
xeven2  even1     clk_e     vdd vss clk_gen_inv  wn=3     wp=9      $ 60 fF slicer and deser load

* odd path
xodd0   in        odd0      vdd vss clk_gen_inv  wn=2     wp=5      $ fast, light inversion
xodd1   odd0      odd1      vdd vss clk_gen_inv  wn=1.26  wp=3.78   $ same as even1
xodd2   odd1      clk_o     vdd vss clk_gen_inv  wn=4.8   wp=20.7   $ rise gains back xodd0

* load match on even1
xdummyp vdd       even1     vdd       vdd   sky130_fd_pr__pfet_01v8  w=11.7  l=0.15  ad=3.393   as=3.393   pd=23.98  ps=23.98  nf=1  $ xodd2 PMOS excess
xdummyn vss       even1     vss       vss   sky130_fd_pr__nfet_01v8  w=1.8   l=0.15  ad=0.522   as=0.522   pd=4.18   ps=4.18   nf=1  $ xodd2 NMOS excess
.ends clk_gen
