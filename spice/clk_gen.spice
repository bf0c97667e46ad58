* ------------------------------------------------------------------------------
* clk_gen.spice            Matched even and odd strobe clocks
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* inverter
* ------------------------------------------------------------------------------
.subckt clk_gen_inv a y vdd vss wn=0.42 wp=0.84
xn      y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
xp      y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
.ends clk_gen_inv

* ------------------------------------------------------------------------------
* clock split
* ------------------------------------------------------------------------------
.subckt clk_gen in clk_e clk_o vdd vss

* input buffer
xin     in        split     vdd vss clk_gen_inv  wn=0.84  wp=1.68   $ one load on the line

* even path, three inversions
xeven1  split     even1     vdd vss clk_gen_inv  wn=0.84  wp=1.68   $ matches the pass gate
xeven2  even1     even2     vdd vss clk_gen_inv  wn=1.26  wp=2.52   $ fanout 3 to driver
xeven3  even2     clk_e     vdd vss clk_gen_inv  wn=4     wp=8      $ 60 fF slicer and deser load

* odd path, pass gate in place of the first inversion
xpassn  split     vdd       odd1      vss   sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ delay of even1
xpassp  split     vss       odd1      vdd   sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94   ps=3.94   nf=1  $ delay of even1
xodd2   odd1      odd2      vdd vss clk_gen_inv  wn=1.26  wp=2.52   $ same as even2
xodd3   odd2      clk_o     vdd vss clk_gen_inv  wn=4     wp=8      $ same as even3

* Weak cross-coupled pairs pull the two paths into step, so the skew left is
* set by the drivers alone.
xtie1a  even1     odd1      vdd vss clk_gen_inv  wn=0.42  wp=0.84   $ weak, aligns edges
xtie1b  odd1      even1     vdd vss clk_gen_inv  wn=0.42  wp=0.84   $ weak, aligns edges
xtie2a  even2     odd2      vdd vss clk_gen_inv  wn=0.42  wp=0.84   $ weak, aligns edges
xtie2b  odd2      even2     vdd vss clk_gen_inv  wn=0.42  wp=0.84   $ weak, aligns edges
.ends clk_gen
