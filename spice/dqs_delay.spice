* ------------------------------------------------------------------------------
* dqs_delay.spice          Seven-bit switched-load DQS delay line
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* inverter
* ------------------------------------------------------------------------------
* sizes come from each instance
.subckt dqs_delay_inv a y vdd vss wn=0.42 wp=0.84
xn      y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
xp      y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
.ends dqs_delay_inv

* ------------------------------------------------------------------------------
* switched load, one half step
* ------------------------------------------------------------------------------
* A full-rail transmission gate and an NMOS plus PMOS gate capacitance keep
* the load the same for rising and falling edges. Gate capacitance is used
* because it does not fall at the fast corner the way MIM does at cap-low.
* The two small gates on the controls hold them still against the kick
* through the switch, and scale with units like everything else here.
.subckt dqs_delay_load node on off vdd vss units=1 wcap=0.42
xsn     node      on        cap       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1 m={units}  $ minimum switch, RC << edge
xsp     node      off       cap       vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1 m={units}  $ passes the upper half
xcn     vss       cap       vss       vss   sky130_fd_pr__nfet_01v8  w={wcap} l=0.15 ad={wcap*0.29} as={wcap*0.29} pd={2*(wcap+0.29)} ps={2*(wcap+0.29)} nf=1 m={units}  $ gate load, upper swing
xcp     vdd       cap       vdd       vdd   sky130_fd_pr__pfet_01v8  w={wcap} l=0.15 ad={wcap*0.29} as={wcap*0.29} pd={2*(wcap+0.29)} ps={2*(wcap+0.29)} nf=1 m={units}  $ gate load, lower swing
xdn     vss       on        vss       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1 m={units}  $ holds on against kick
xdp     vdd       off       vdd       vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1 m={units}  $ holds off against kick
.ends dqs_delay_load

* ------------------------------------------------------------------------------
* decoder gates
* ------------------------------------------------------------------------------
.subckt dqs_delay_nor2 a b y vdd vss
xpa     mid       a         vdd       vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ series pull-up
xpb     y         b         mid       vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ series pull-up
xna     y         a         vss       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static, minimum
xnb     y         b         vss       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static, minimum
.ends dqs_delay_nor2

.subckt dqs_delay_nor3 a b c y vdd vss
xpa     mid1      a         vdd       vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ series pull-up
xpb     mid2      b         mid1      vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ series pull-up
xpc     y         c         mid2      vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ series pull-up
xna     y         a         vss       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static, minimum
xnb     y         b         vss       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static, minimum
xnc     y         c         vss       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static, minimum
.ends dqs_delay_nor3

.subckt dqs_delay_nand2 a b y vdd vss
xpa     y         a         vdd       vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static, minimum
xpb     y         b         vdd       vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static, minimum
xna     y         a         mid       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ series pull-down
xnb     mid       b         vss       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ series pull-down
.ends dqs_delay_nand2

.subckt dqs_delay_nand3 a b c y vdd vss
xpa     y         a         vdd       vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static, minimum
xpb     y         b         vdd       vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static, minimum
xpc     y         c         vdd       vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static, minimum
xna     y         a         mid1      vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ series pull-down
xnb     mid1      b         mid2      vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ series pull-down
xnc     mid2      c         vss       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ series pull-down
.ends dqs_delay_nand3

* y = !((a & b) | c)
.subckt dqs_delay_aoi21 a b c y vdd vss
xpa     mid       a         vdd       vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ series with c
xpb     mid       b         vdd       vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ series with c
xpc     y         c         mid       vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ series pull-up
xna     y         a         low       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ series pull-down
xnb     low       b         vss       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ series pull-down
xnc     y         c         vss       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static, minimum
.ends dqs_delay_aoi21

* y = !((a | b) & c)
.subckt dqs_delay_oai21 a b c y vdd vss
xpa     mid       a         vdd       vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ series pull-up
xpb     y         b         mid       vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ series pull-up
xpc     y         c         vdd       vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static, minimum
xna     y         a         low       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ series with c
xnb     y         b         low       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ series with c
xnc     low       c         vss       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ series pull-down
.ends dqs_delay_oai21

* ------------------------------------------------------------------------------
* delay line
* ------------------------------------------------------------------------------
.subckt dqs_delay in out code[6] code[5] code[4] code[3] code[2] code[1] code[0] vdd vss

* Each control driver is sized by the loads it holds (0.21 um of NMOS a
* half load), so every step sees the same kick on its control.

* binary lower bits, both polarities
xbii0   code[0]   bit0_in   vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ static, minimum
xbip0   bit0_in   bit0      vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ stiff against kick
xbin0   bit0      bit0_n    vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ stiff against kick
xbii1   code[1]   bit1_in   vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ static, minimum
xbip1   bit1_in   bit1      vdd vss dqs_delay_inv    wn=0.84  wp=1.68   $ stiff against kick
xbin1   bit1      bit1_n    vdd vss dqs_delay_inv    wn=0.84  wp=1.68   $ stiff against kick
xbii2   code[2]   bit2_in   vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ static, minimum
xbip2   bit2_in   bit2      vdd vss dqs_delay_inv    wn=1.68  wp=3.36   $ stiff against kick
xbin2   bit2      bit2_n    vdd vss dqs_delay_inv    wn=1.68  wp=3.36   $ stiff against kick
xbii3   code[3]   bit3_in   vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ static, minimum
xbip3   bit3_in   bit3      vdd vss dqs_delay_inv    wn=3.36  wp=6.72   $ stiff against kick
xbin3   bit3      bit3_n    vdd vss dqs_delay_inv    wn=3.36  wp=6.72   $ stiff against kick

* thermometer upper bits
xdec1   code[6]   code[5]   code[4]   therm1_g  vdd vss dqs_delay_nor3   $ code >= 16
xdec2   code[6]   code[5]   therm2_g  vdd vss dqs_delay_nor2    $ code >= 32
xdec3   code[5]   code[4]   code[6]   therm3_g  vdd vss dqs_delay_aoi21  $ code >= 48
xdec4   code[6]   therm4_g  vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ code >= 64
xdec5   code[5]   code[4]   code[6]   therm5_g  vdd vss dqs_delay_oai21  $ code >= 80
xdec6   code[6]   code[5]   therm6_g  vdd vss dqs_delay_nand2   $ code >= 96
xdec7   code[6]   code[5]   code[4]   therm7_g  vdd vss dqs_delay_nand3  $ code >= 112
xthp1   therm1_g  therm1    vdd vss dqs_delay_inv    wn=6.72  wp=13.44  $ stiff against kick
xthn1   therm1    therm1_n  vdd vss dqs_delay_inv    wn=6.72  wp=13.44  $ stiff against kick
xthp2   therm2_g  therm2    vdd vss dqs_delay_inv    wn=6.72  wp=13.44  $ stiff against kick
xthn2   therm2    therm2_n  vdd vss dqs_delay_inv    wn=6.72  wp=13.44  $ stiff against kick
xthp3   therm3_g  therm3    vdd vss dqs_delay_inv    wn=6.72  wp=13.44  $ stiff against kick
xthn3   therm3    therm3_n  vdd vss dqs_delay_inv    wn=6.72  wp=13.44  $ stiff against kick
xthp4   therm4_g  therm4    vdd vss dqs_delay_inv    wn=6.72  wp=13.44  $ stiff against kick
xthn4   therm4    therm4_n  vdd vss dqs_delay_inv    wn=6.72  wp=13.44  $ stiff against kick
xthp5   therm5_g  therm5    vdd vss dqs_delay_inv    wn=6.72  wp=13.44  $ stiff against kick
xthn5   therm5    therm5_n  vdd vss dqs_delay_inv    wn=6.72  wp=13.44  $ stiff against kick
xthp6   therm6_g  therm6    vdd vss dqs_delay_inv    wn=6.72  wp=13.44  $ stiff against kick
xthn6   therm6    therm6_n  vdd vss dqs_delay_inv    wn=6.72  wp=13.44  $ stiff against kick
xthp7   therm7_g  therm7    vdd vss dqs_delay_inv    wn=6.72  wp=13.44  $ stiff against kick
xthn7   therm7    therm7_n  vdd vss dqs_delay_inv    wn=6.72  wp=13.44  $ stiff against kick

* input buffer
xin1    in        buf       vdd vss dqs_delay_inv    wn=0.84  wp=2.94   $ sharpens the driving edge
xin2    buf       n0        vdd vss dqs_delay_inv    wn=1     wp=3.5    $ drives the first tap

* Every unit step loads two neighbouring nodes, so each edge sees one
* rising and one falling loaded node per step. A loaded node slows the
* next one more when that one is loaded too, which leaves a loaded pair
* with a small rise-fall difference. Each binary cell is split over a pair
* that starts on an odd node and one that starts on an even node, so the
* two differences cancel. Single unloaded nodes keep the binary weights
* independent of the code, and their gate loads are wider to match the
* units inside the thermometer run. The pair ahead of the run carries a
* load that is always on, so the first thermometer cell sees the same
* loaded neighbour as every later one.
* bit0, bit1, bit2, first half
xline1  n0        n1        vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload12   n1    bit2     bit2_n   vdd vss dqs_delay_load  units=2  wcap=0.675  $ 2 of 4 units
xload11   n1    bit1     bit1_n   vdd vss dqs_delay_load  units=1  wcap=0.675  $ 1 of 2 units
xload10   n1    bit0     bit0_n   vdd vss dqs_delay_load  units=1  wcap=0.675  $ the single unit
xline2  n1        n2        vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload22   n2    bit2     bit2_n   vdd vss dqs_delay_load  units=2  wcap=0.675  $ 2 of 4 units
xload21   n2    bit1     bit1_n   vdd vss dqs_delay_load  units=1  wcap=0.675  $ 1 of 2 units
xload20   n2    bit0     bit0_n   vdd vss dqs_delay_load  units=1  wcap=0.675  $ the single unit

* spacer
xline3  n2        n3        vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF

* bit1, bit2, second half
xline4  n3        n4        vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload42   n4    bit2     bit2_n   vdd vss dqs_delay_load  units=2  wcap=0.675  $ 2 of 4 units
xload41   n4    bit1     bit1_n   vdd vss dqs_delay_load  units=1  wcap=0.675  $ 1 of 2 units
xline5  n4        n5        vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload52   n5    bit2     bit2_n   vdd vss dqs_delay_load  units=2  wcap=0.675  $ 2 of 4 units
xload51   n5    bit1     bit1_n   vdd vss dqs_delay_load  units=1  wcap=0.675  $ 1 of 2 units

* spacer
xline6  n5        n6        vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF

* bit3, first half
xline7  n6        n7        vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload73   n7    bit3     bit3_n   vdd vss dqs_delay_load  units=4  wcap=0.675  $ 4 of 8 units
xline8  n7        n8        vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload83   n8    bit3     bit3_n   vdd vss dqs_delay_load  units=4  wcap=0.675  $ 4 of 8 units

* spacer
xline9  n8        n9        vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF

* bit3, second half
xline10 n9        n10       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload103  n10   bit3     bit3_n   vdd vss dqs_delay_load  units=4  wcap=0.675  $ 4 of 8 units
xline11 n10       n11       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload113  n11   bit3     bit3_n   vdd vss dqs_delay_load  units=4  wcap=0.675  $ 4 of 8 units

* spacer
xline12 n11       n12       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF

* lead-in, always on
xline13 n12       n13       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xlead13   n13   vdd      vss       vdd vss dqs_delay_load  units=8              $ same as a run node
xline14 n13       n14       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xlead14   n14   vdd      vss       vdd vss dqs_delay_load  units=8              $ same as a run node

* therm1
xline15 n14       n15       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload151  n15   therm1   therm1_n   vdd vss dqs_delay_load  units=8              $ 8 of 32 half loads
xline16 n15       n16       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload161  n16   therm1   therm1_n   vdd vss dqs_delay_load  units=8              $ 8 of 32 half loads
xline17 n16       n17       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload171  n17   therm1   therm1_n   vdd vss dqs_delay_load  units=8              $ 8 of 32 half loads
xline18 n17       n18       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload181  n18   therm1   therm1_n   vdd vss dqs_delay_load  units=8              $ 8 of 32 half loads

* therm2
xline19 n18       n19       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload192  n19   therm2   therm2_n   vdd vss dqs_delay_load  units=8              $ 8 of 32 half loads
xline20 n19       n20       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload202  n20   therm2   therm2_n   vdd vss dqs_delay_load  units=8              $ 8 of 32 half loads
xline21 n20       n21       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload212  n21   therm2   therm2_n   vdd vss dqs_delay_load  units=8              $ 8 of 32 half loads
xline22 n21       n22       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload222  n22   therm2   therm2_n   vdd vss dqs_delay_load  units=8              $ 8 of 32 half loads

* therm3
xline23 n22       n23       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload233  n23   therm3   therm3_n   vdd vss dqs_delay_load  units=8              $ 8 of 32 half loads
xline24 n23       n24       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload243  n24   therm3   therm3_n   vdd vss dqs_delay_load  units=8              $ 8 of 32 half loads
xline25 n24       n25       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload253  n25   therm3   therm3_n   vdd vss dqs_delay_load  units=8              $ 8 of 32 half loads
xline26 n25       n26       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload263  n26   therm3   therm3_n   vdd vss dqs_delay_load  units=8              $ 8 of 32 half loads

* therm4
xline27 n26       n27       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload274  n27   therm4   therm4_n   vdd vss dqs_delay_load  units=8              $ 8 of 32 half loads
xline28 n27       n28       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload284  n28   therm4   therm4_n   vdd vss dqs_delay_load  units=8              $ 8 of 32 half loads
xline29 n28       n29       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload294  n29   therm4   therm4_n   vdd vss dqs_delay_load  units=8              $ 8 of 32 half loads
xline30 n29       n30       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload304  n30   therm4   therm4_n   vdd vss dqs_delay_load  units=8              $ 8 of 32 half loads

* therm5
xline31 n30       n31       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload315  n31   therm5   therm5_n   vdd vss dqs_delay_load  units=8              $ 8 of 32 half loads
xline32 n31       n32       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload325  n32   therm5   therm5_n   vdd vss dqs_delay_load  units=8              $ 8 of 32 half loads
xline33 n32       n33       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload335  n33   therm5   therm5_n   vdd vss dqs_delay_load  units=8              $ 8 of 32 half loads
xline34 n33       n34       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload345  n34   therm5   therm5_n   vdd vss dqs_delay_load  units=8              $ 8 of 32 half loads

* therm6
xline35 n34       n35       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload356  n35   therm6   therm6_n   vdd vss dqs_delay_load  units=8              $ 8 of 32 half loads
xline36 n35       n36       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload366  n36   therm6   therm6_n   vdd vss dqs_delay_load  units=8              $ 8 of 32 half loads
xline37 n36       n37       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload376  n37   therm6   therm6_n   vdd vss dqs_delay_load  units=8              $ 8 of 32 half loads
xline38 n37       n38       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload386  n38   therm6   therm6_n   vdd vss dqs_delay_load  units=8              $ 8 of 32 half loads

* therm7
xline39 n38       n39       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload397  n39   therm7   therm7_n   vdd vss dqs_delay_load  units=8              $ 8 of 32 half loads
xline40 n39       n40       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload407  n40   therm7   therm7_n   vdd vss dqs_delay_load  units=8              $ 8 of 32 half loads
xline41 n40       n41       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload417  n41   therm7   therm7_n   vdd vss dqs_delay_load  units=8              $ 8 of 32 half loads
xline42 n41       n42       vdd vss dqs_delay_inv    wn=1     wp=3.5    $ sets ps per fF
xload427  n42   therm7   therm7_n   vdd vss dqs_delay_load  units=8              $ 8 of 32 half loads

* output buffer
xout1   n42       obuf      vdd vss dqs_delay_inv    wn=1     wp=3.5    $ restores the edge
xout2   obuf      out       vdd vss dqs_delay_inv    wn=2     wp=7      $ drives clk_gen and route
.ends dqs_delay
