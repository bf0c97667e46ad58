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
* Both sampling edges leave the cell as rising edges through identical middle
* stages and drivers, so the two clocks have the same edges at the same load.
* The even path carries an always-on pass gate in place of the odd path's extra
* inversion. Its resistance into the gate of xeven1 is sized to the delay of
* xodd0 plus 0.5 to 3 ps, which offsets the slightly short high phase at the
* delay line output.
.subckt clk_gen in clk_e clk_o vdd vss

* even path
xpassn  even0     vdd       in        vss   sky130_fd_pr__nfet_01v8  w=1.4   l=0.15  ad=0.406   as=0.406   pd=3.38   ps=3.38   nf=1  $ sets the added delay
xpassp  even0     vss       in        vdd   sky130_fd_pr__pfet_01v8  w=2.8   l=0.15  ad=0.812   as=0.812   pd=6.18   ps=6.18   nf=1  $ twice the nfet, flat resistance
xeven1  even0     even1     vdd vss clk_gen_inv  wn=1.8   wp=5.4    $ fanout 3 to driver
xeven2  even1     clk_e     vdd vss clk_gen_inv  wn=5     wp=15     $ 60 fF slicer and deser load

* odd path
xodd0   in        odd0      vdd vss clk_gen_inv  wn=1.26  wp=3.78   $ light load on in
xodd1   odd0      odd1      vdd vss clk_gen_inv  wn=1.8   wp=5.4    $ same as xeven1
xodd2   odd1      clk_o     vdd vss clk_gen_inv  wn=5     wp=15     $ same as xeven2
.ends clk_gen
