* ------------------------------------------------------------------------------
* dqs_delay.spice          Seven-bit switched-load DQS delay line
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* inverter
* ------------------------------------------------------------------------------
.subckt dqs_delay_inv a y vdd vss wn=0.42 wp=0.84
xn      y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
xp      y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
.ends dqs_delay_inv

* ------------------------------------------------------------------------------
* switched load, one half step
* ------------------------------------------------------------------------------
* A full-rail transmission gate and an NMOS plus PMOS gate capacitance keep
* the load the same for rising and falling edges, so the duty cycle holds.
.subckt dqs_delay_load node on off vdd vss
xsn     node      on        cap       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ minimum switch, RC << edge
xsp     node      off       cap       vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ passes the upper half
xcn     vss       cap       vss       vss   sky130_fd_pr__nfet_01v8  w=0.5   l=0.42  ad=0.145   as=0.145   pd=1.58   ps=1.58   nf=1  $ gate load, upper swing
xcp     vdd       cap       vdd       vdd   sky130_fd_pr__pfet_01v8  w=0.5   l=0.42  ad=0.145   as=0.145   pd=1.58   ps=1.58   nf=1  $ gate load, lower swing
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

.subckt dqs_delay_aoi21 a b c y vdd vss
xpa     mid       a         vdd       vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ series with c
xpb     mid       b         vdd       vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ series with c
xpc     y         c         mid       vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nf=1  $ series pull-up
xna     y         a         low       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ series pull-down
xnb     low       b         vss       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ series pull-down
xnc     y         c         vss       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nf=1  $ static, minimum
.ends dqs_delay_aoi21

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

* binary lower bits, both polarities
xbin0   code[0]   bit0_n    vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ static, minimum
xbip0   bit0_n    bit0      vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ static, minimum
xbin1   code[1]   bit1_n    vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ static, minimum
xbip1   bit1_n    bit1      vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ static, minimum
xbin2   code[2]   bit2_n    vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ static, minimum
xbip2   bit2_n    bit2      vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ static, minimum
xbin3   code[3]   bit3_n    vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ static, minimum
xbip3   bit3_n    bit3      vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ static, minimum

* thermometer upper bits
xdec1   code[6]   code[5]   code[4]   therm1_n  vdd vss dqs_delay_nor3   $ code >= 16
xdec2   code[6]   code[5]   therm2_n  vdd vss dqs_delay_nor2    $ code >= 32
xdec3   code[5]   code[4]   code[6]   therm3_n  vdd vss dqs_delay_aoi21  $ code >= 48
xdec4   code[6]   therm4_n  vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ code >= 64
xdec5   code[5]   code[4]   code[6]   therm5_n  vdd vss dqs_delay_oai21  $ code >= 80
xdec6   code[6]   code[5]   therm6_n  vdd vss dqs_delay_nand2   $ code >= 96
xdec7   code[6]   code[5]   code[4]   therm7_n  vdd vss dqs_delay_nand3  $ code >= 112
xthp1   therm1_n  therm1    vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ static, minimum
xthp2   therm2_n  therm2    vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ static, minimum
xthp3   therm3_n  therm3    vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ static, minimum
xthp4   therm4_n  therm4    vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ static, minimum
xthp5   therm5_n  therm5    vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ static, minimum
xthp6   therm6_n  therm6    vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ static, minimum
xthp7   therm7_n  therm7    vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ static, minimum

* input buffer
xin1    in        buf       vdd vss dqs_delay_inv    wn=0.84  wp=1.68   $ sharpens the driving edge
xin2    buf       n0        vdd vss dqs_delay_inv    wn=0.84  wp=1.68   $ drives the first tap

* Each unit step is a load on both nodes of one pair, so every edge sees
* one rising and one falling loaded node per unit.
* pair 1
xline1  n0        n1        vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_1     n1    therm1  therm1_n vdd vss dqs_delay_load
xt2_1     n1    therm2  therm2_n vdd vss dqs_delay_load
xt3_1     n1    therm3  therm3_n vdd vss dqs_delay_load
xt4_1     n1    therm4  therm4_n vdd vss dqs_delay_load
xt5_1     n1    therm5  therm5_n vdd vss dqs_delay_load
xt6_1     n1    therm6  therm6_n vdd vss dqs_delay_load
xt7_1     n1    therm7  therm7_n vdd vss dqs_delay_load
xb3_1     n1    bit3    bit3_n   vdd vss dqs_delay_load
xline2  n1        n2        vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_2     n2    therm1  therm1_n vdd vss dqs_delay_load
xt2_2     n2    therm2  therm2_n vdd vss dqs_delay_load
xt3_2     n2    therm3  therm3_n vdd vss dqs_delay_load
xt4_2     n2    therm4  therm4_n vdd vss dqs_delay_load
xt5_2     n2    therm5  therm5_n vdd vss dqs_delay_load
xt6_2     n2    therm6  therm6_n vdd vss dqs_delay_load
xt7_2     n2    therm7  therm7_n vdd vss dqs_delay_load
xb3_2     n2    bit3    bit3_n   vdd vss dqs_delay_load

* pair 2
xline3  n2        n3        vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_3     n3    therm1  therm1_n vdd vss dqs_delay_load
xt2_3     n3    therm2  therm2_n vdd vss dqs_delay_load
xt3_3     n3    therm3  therm3_n vdd vss dqs_delay_load
xt4_3     n3    therm4  therm4_n vdd vss dqs_delay_load
xt5_3     n3    therm5  therm5_n vdd vss dqs_delay_load
xt6_3     n3    therm6  therm6_n vdd vss dqs_delay_load
xt7_3     n3    therm7  therm7_n vdd vss dqs_delay_load
xb3_3     n3    bit3    bit3_n   vdd vss dqs_delay_load
xline4  n3        n4        vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_4     n4    therm1  therm1_n vdd vss dqs_delay_load
xt2_4     n4    therm2  therm2_n vdd vss dqs_delay_load
xt3_4     n4    therm3  therm3_n vdd vss dqs_delay_load
xt4_4     n4    therm4  therm4_n vdd vss dqs_delay_load
xt5_4     n4    therm5  therm5_n vdd vss dqs_delay_load
xt6_4     n4    therm6  therm6_n vdd vss dqs_delay_load
xt7_4     n4    therm7  therm7_n vdd vss dqs_delay_load
xb3_4     n4    bit3    bit3_n   vdd vss dqs_delay_load

* pair 3
xline5  n4        n5        vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_5     n5    therm1  therm1_n vdd vss dqs_delay_load
xt2_5     n5    therm2  therm2_n vdd vss dqs_delay_load
xt3_5     n5    therm3  therm3_n vdd vss dqs_delay_load
xt4_5     n5    therm4  therm4_n vdd vss dqs_delay_load
xt5_5     n5    therm5  therm5_n vdd vss dqs_delay_load
xt6_5     n5    therm6  therm6_n vdd vss dqs_delay_load
xt7_5     n5    therm7  therm7_n vdd vss dqs_delay_load
xb3_5     n5    bit3    bit3_n   vdd vss dqs_delay_load
xline6  n5        n6        vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_6     n6    therm1  therm1_n vdd vss dqs_delay_load
xt2_6     n6    therm2  therm2_n vdd vss dqs_delay_load
xt3_6     n6    therm3  therm3_n vdd vss dqs_delay_load
xt4_6     n6    therm4  therm4_n vdd vss dqs_delay_load
xt5_6     n6    therm5  therm5_n vdd vss dqs_delay_load
xt6_6     n6    therm6  therm6_n vdd vss dqs_delay_load
xt7_6     n6    therm7  therm7_n vdd vss dqs_delay_load
xb3_6     n6    bit3    bit3_n   vdd vss dqs_delay_load

* pair 4
xline7  n6        n7        vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_7     n7    therm1  therm1_n vdd vss dqs_delay_load
xt2_7     n7    therm2  therm2_n vdd vss dqs_delay_load
xt3_7     n7    therm3  therm3_n vdd vss dqs_delay_load
xt4_7     n7    therm4  therm4_n vdd vss dqs_delay_load
xt5_7     n7    therm5  therm5_n vdd vss dqs_delay_load
xt6_7     n7    therm6  therm6_n vdd vss dqs_delay_load
xt7_7     n7    therm7  therm7_n vdd vss dqs_delay_load
xb3_7     n7    bit3    bit3_n   vdd vss dqs_delay_load
xline8  n7        n8        vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_8     n8    therm1  therm1_n vdd vss dqs_delay_load
xt2_8     n8    therm2  therm2_n vdd vss dqs_delay_load
xt3_8     n8    therm3  therm3_n vdd vss dqs_delay_load
xt4_8     n8    therm4  therm4_n vdd vss dqs_delay_load
xt5_8     n8    therm5  therm5_n vdd vss dqs_delay_load
xt6_8     n8    therm6  therm6_n vdd vss dqs_delay_load
xt7_8     n8    therm7  therm7_n vdd vss dqs_delay_load
xb3_8     n8    bit3    bit3_n   vdd vss dqs_delay_load

* pair 5
xline9  n8        n9        vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_9     n9    therm1  therm1_n vdd vss dqs_delay_load
xt2_9     n9    therm2  therm2_n vdd vss dqs_delay_load
xt3_9     n9    therm3  therm3_n vdd vss dqs_delay_load
xt4_9     n9    therm4  therm4_n vdd vss dqs_delay_load
xt5_9     n9    therm5  therm5_n vdd vss dqs_delay_load
xt6_9     n9    therm6  therm6_n vdd vss dqs_delay_load
xt7_9     n9    therm7  therm7_n vdd vss dqs_delay_load
xb3_9     n9    bit3    bit3_n   vdd vss dqs_delay_load
xline10 n9        n10       vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_10    n10   therm1  therm1_n vdd vss dqs_delay_load
xt2_10    n10   therm2  therm2_n vdd vss dqs_delay_load
xt3_10    n10   therm3  therm3_n vdd vss dqs_delay_load
xt4_10    n10   therm4  therm4_n vdd vss dqs_delay_load
xt5_10    n10   therm5  therm5_n vdd vss dqs_delay_load
xt6_10    n10   therm6  therm6_n vdd vss dqs_delay_load
xt7_10    n10   therm7  therm7_n vdd vss dqs_delay_load
xb3_10    n10   bit3    bit3_n   vdd vss dqs_delay_load

* pair 6
xline11 n10       n11       vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_11    n11   therm1  therm1_n vdd vss dqs_delay_load
xt2_11    n11   therm2  therm2_n vdd vss dqs_delay_load
xt3_11    n11   therm3  therm3_n vdd vss dqs_delay_load
xt4_11    n11   therm4  therm4_n vdd vss dqs_delay_load
xt5_11    n11   therm5  therm5_n vdd vss dqs_delay_load
xt6_11    n11   therm6  therm6_n vdd vss dqs_delay_load
xt7_11    n11   therm7  therm7_n vdd vss dqs_delay_load
xb3_11    n11   bit3    bit3_n   vdd vss dqs_delay_load
xline12 n11       n12       vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_12    n12   therm1  therm1_n vdd vss dqs_delay_load
xt2_12    n12   therm2  therm2_n vdd vss dqs_delay_load
xt3_12    n12   therm3  therm3_n vdd vss dqs_delay_load
xt4_12    n12   therm4  therm4_n vdd vss dqs_delay_load
xt5_12    n12   therm5  therm5_n vdd vss dqs_delay_load
xt6_12    n12   therm6  therm6_n vdd vss dqs_delay_load
xt7_12    n12   therm7  therm7_n vdd vss dqs_delay_load
xb3_12    n12   bit3    bit3_n   vdd vss dqs_delay_load

* pair 7
xline13 n12       n13       vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_13    n13   therm1  therm1_n vdd vss dqs_delay_load
xt2_13    n13   therm2  therm2_n vdd vss dqs_delay_load
xt3_13    n13   therm3  therm3_n vdd vss dqs_delay_load
xt4_13    n13   therm4  therm4_n vdd vss dqs_delay_load
xt5_13    n13   therm5  therm5_n vdd vss dqs_delay_load
xt6_13    n13   therm6  therm6_n vdd vss dqs_delay_load
xt7_13    n13   therm7  therm7_n vdd vss dqs_delay_load
xb3_13    n13   bit3    bit3_n   vdd vss dqs_delay_load
xline14 n13       n14       vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_14    n14   therm1  therm1_n vdd vss dqs_delay_load
xt2_14    n14   therm2  therm2_n vdd vss dqs_delay_load
xt3_14    n14   therm3  therm3_n vdd vss dqs_delay_load
xt4_14    n14   therm4  therm4_n vdd vss dqs_delay_load
xt5_14    n14   therm5  therm5_n vdd vss dqs_delay_load
xt6_14    n14   therm6  therm6_n vdd vss dqs_delay_load
xt7_14    n14   therm7  therm7_n vdd vss dqs_delay_load
xb3_14    n14   bit3    bit3_n   vdd vss dqs_delay_load

* pair 8
xline15 n14       n15       vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_15    n15   therm1  therm1_n vdd vss dqs_delay_load
xt2_15    n15   therm2  therm2_n vdd vss dqs_delay_load
xt3_15    n15   therm3  therm3_n vdd vss dqs_delay_load
xt4_15    n15   therm4  therm4_n vdd vss dqs_delay_load
xt5_15    n15   therm5  therm5_n vdd vss dqs_delay_load
xt6_15    n15   therm6  therm6_n vdd vss dqs_delay_load
xt7_15    n15   therm7  therm7_n vdd vss dqs_delay_load
xb3_15    n15   bit3    bit3_n   vdd vss dqs_delay_load
xline16 n15       n16       vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_16    n16   therm1  therm1_n vdd vss dqs_delay_load
xt2_16    n16   therm2  therm2_n vdd vss dqs_delay_load
xt3_16    n16   therm3  therm3_n vdd vss dqs_delay_load
xt4_16    n16   therm4  therm4_n vdd vss dqs_delay_load
xt5_16    n16   therm5  therm5_n vdd vss dqs_delay_load
xt6_16    n16   therm6  therm6_n vdd vss dqs_delay_load
xt7_16    n16   therm7  therm7_n vdd vss dqs_delay_load
xb3_16    n16   bit3    bit3_n   vdd vss dqs_delay_load

* pair 9
xline17 n16       n17       vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_17    n17   therm1  therm1_n vdd vss dqs_delay_load
xt2_17    n17   therm2  therm2_n vdd vss dqs_delay_load
xt3_17    n17   therm3  therm3_n vdd vss dqs_delay_load
xt4_17    n17   therm4  therm4_n vdd vss dqs_delay_load
xt5_17    n17   therm5  therm5_n vdd vss dqs_delay_load
xt6_17    n17   therm6  therm6_n vdd vss dqs_delay_load
xt7_17    n17   therm7  therm7_n vdd vss dqs_delay_load
xb2_17    n17   bit2    bit2_n   vdd vss dqs_delay_load
xline18 n17       n18       vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_18    n18   therm1  therm1_n vdd vss dqs_delay_load
xt2_18    n18   therm2  therm2_n vdd vss dqs_delay_load
xt3_18    n18   therm3  therm3_n vdd vss dqs_delay_load
xt4_18    n18   therm4  therm4_n vdd vss dqs_delay_load
xt5_18    n18   therm5  therm5_n vdd vss dqs_delay_load
xt6_18    n18   therm6  therm6_n vdd vss dqs_delay_load
xt7_18    n18   therm7  therm7_n vdd vss dqs_delay_load
xb2_18    n18   bit2    bit2_n   vdd vss dqs_delay_load

* pair 10
xline19 n18       n19       vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_19    n19   therm1  therm1_n vdd vss dqs_delay_load
xt2_19    n19   therm2  therm2_n vdd vss dqs_delay_load
xt3_19    n19   therm3  therm3_n vdd vss dqs_delay_load
xt4_19    n19   therm4  therm4_n vdd vss dqs_delay_load
xt5_19    n19   therm5  therm5_n vdd vss dqs_delay_load
xt6_19    n19   therm6  therm6_n vdd vss dqs_delay_load
xt7_19    n19   therm7  therm7_n vdd vss dqs_delay_load
xb2_19    n19   bit2    bit2_n   vdd vss dqs_delay_load
xline20 n19       n20       vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_20    n20   therm1  therm1_n vdd vss dqs_delay_load
xt2_20    n20   therm2  therm2_n vdd vss dqs_delay_load
xt3_20    n20   therm3  therm3_n vdd vss dqs_delay_load
xt4_20    n20   therm4  therm4_n vdd vss dqs_delay_load
xt5_20    n20   therm5  therm5_n vdd vss dqs_delay_load
xt6_20    n20   therm6  therm6_n vdd vss dqs_delay_load
xt7_20    n20   therm7  therm7_n vdd vss dqs_delay_load
xb2_20    n20   bit2    bit2_n   vdd vss dqs_delay_load

* pair 11
xline21 n20       n21       vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_21    n21   therm1  therm1_n vdd vss dqs_delay_load
xt2_21    n21   therm2  therm2_n vdd vss dqs_delay_load
xt3_21    n21   therm3  therm3_n vdd vss dqs_delay_load
xt4_21    n21   therm4  therm4_n vdd vss dqs_delay_load
xt5_21    n21   therm5  therm5_n vdd vss dqs_delay_load
xt6_21    n21   therm6  therm6_n vdd vss dqs_delay_load
xt7_21    n21   therm7  therm7_n vdd vss dqs_delay_load
xb2_21    n21   bit2    bit2_n   vdd vss dqs_delay_load
xline22 n21       n22       vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_22    n22   therm1  therm1_n vdd vss dqs_delay_load
xt2_22    n22   therm2  therm2_n vdd vss dqs_delay_load
xt3_22    n22   therm3  therm3_n vdd vss dqs_delay_load
xt4_22    n22   therm4  therm4_n vdd vss dqs_delay_load
xt5_22    n22   therm5  therm5_n vdd vss dqs_delay_load
xt6_22    n22   therm6  therm6_n vdd vss dqs_delay_load
xt7_22    n22   therm7  therm7_n vdd vss dqs_delay_load
xb2_22    n22   bit2    bit2_n   vdd vss dqs_delay_load

* pair 12
xline23 n22       n23       vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_23    n23   therm1  therm1_n vdd vss dqs_delay_load
xt2_23    n23   therm2  therm2_n vdd vss dqs_delay_load
xt3_23    n23   therm3  therm3_n vdd vss dqs_delay_load
xt4_23    n23   therm4  therm4_n vdd vss dqs_delay_load
xt5_23    n23   therm5  therm5_n vdd vss dqs_delay_load
xt6_23    n23   therm6  therm6_n vdd vss dqs_delay_load
xt7_23    n23   therm7  therm7_n vdd vss dqs_delay_load
xb2_23    n23   bit2    bit2_n   vdd vss dqs_delay_load
xline24 n23       n24       vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_24    n24   therm1  therm1_n vdd vss dqs_delay_load
xt2_24    n24   therm2  therm2_n vdd vss dqs_delay_load
xt3_24    n24   therm3  therm3_n vdd vss dqs_delay_load
xt4_24    n24   therm4  therm4_n vdd vss dqs_delay_load
xt5_24    n24   therm5  therm5_n vdd vss dqs_delay_load
xt6_24    n24   therm6  therm6_n vdd vss dqs_delay_load
xt7_24    n24   therm7  therm7_n vdd vss dqs_delay_load
xb2_24    n24   bit2    bit2_n   vdd vss dqs_delay_load

* pair 13
xline25 n24       n25       vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_25    n25   therm1  therm1_n vdd vss dqs_delay_load
xt2_25    n25   therm2  therm2_n vdd vss dqs_delay_load
xt3_25    n25   therm3  therm3_n vdd vss dqs_delay_load
xt4_25    n25   therm4  therm4_n vdd vss dqs_delay_load
xt5_25    n25   therm5  therm5_n vdd vss dqs_delay_load
xt6_25    n25   therm6  therm6_n vdd vss dqs_delay_load
xt7_25    n25   therm7  therm7_n vdd vss dqs_delay_load
xb1_25    n25   bit1    bit1_n   vdd vss dqs_delay_load
xline26 n25       n26       vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_26    n26   therm1  therm1_n vdd vss dqs_delay_load
xt2_26    n26   therm2  therm2_n vdd vss dqs_delay_load
xt3_26    n26   therm3  therm3_n vdd vss dqs_delay_load
xt4_26    n26   therm4  therm4_n vdd vss dqs_delay_load
xt5_26    n26   therm5  therm5_n vdd vss dqs_delay_load
xt6_26    n26   therm6  therm6_n vdd vss dqs_delay_load
xt7_26    n26   therm7  therm7_n vdd vss dqs_delay_load
xb1_26    n26   bit1    bit1_n   vdd vss dqs_delay_load

* pair 14
xline27 n26       n27       vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_27    n27   therm1  therm1_n vdd vss dqs_delay_load
xt2_27    n27   therm2  therm2_n vdd vss dqs_delay_load
xt3_27    n27   therm3  therm3_n vdd vss dqs_delay_load
xt4_27    n27   therm4  therm4_n vdd vss dqs_delay_load
xt5_27    n27   therm5  therm5_n vdd vss dqs_delay_load
xt6_27    n27   therm6  therm6_n vdd vss dqs_delay_load
xt7_27    n27   therm7  therm7_n vdd vss dqs_delay_load
xb1_27    n27   bit1    bit1_n   vdd vss dqs_delay_load
xline28 n27       n28       vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_28    n28   therm1  therm1_n vdd vss dqs_delay_load
xt2_28    n28   therm2  therm2_n vdd vss dqs_delay_load
xt3_28    n28   therm3  therm3_n vdd vss dqs_delay_load
xt4_28    n28   therm4  therm4_n vdd vss dqs_delay_load
xt5_28    n28   therm5  therm5_n vdd vss dqs_delay_load
xt6_28    n28   therm6  therm6_n vdd vss dqs_delay_load
xt7_28    n28   therm7  therm7_n vdd vss dqs_delay_load
xb1_28    n28   bit1    bit1_n   vdd vss dqs_delay_load

* pair 15
xline29 n28       n29       vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_29    n29   therm1  therm1_n vdd vss dqs_delay_load
xt2_29    n29   therm2  therm2_n vdd vss dqs_delay_load
xt3_29    n29   therm3  therm3_n vdd vss dqs_delay_load
xt4_29    n29   therm4  therm4_n vdd vss dqs_delay_load
xt5_29    n29   therm5  therm5_n vdd vss dqs_delay_load
xt6_29    n29   therm6  therm6_n vdd vss dqs_delay_load
xt7_29    n29   therm7  therm7_n vdd vss dqs_delay_load
xb0_29    n29   bit0    bit0_n   vdd vss dqs_delay_load
xline30 n29       n30       vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_30    n30   therm1  therm1_n vdd vss dqs_delay_load
xt2_30    n30   therm2  therm2_n vdd vss dqs_delay_load
xt3_30    n30   therm3  therm3_n vdd vss dqs_delay_load
xt4_30    n30   therm4  therm4_n vdd vss dqs_delay_load
xt5_30    n30   therm5  therm5_n vdd vss dqs_delay_load
xt6_30    n30   therm6  therm6_n vdd vss dqs_delay_load
xt7_30    n30   therm7  therm7_n vdd vss dqs_delay_load
xb0_30    n30   bit0    bit0_n   vdd vss dqs_delay_load

* pair 16
xline31 n30       n31       vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_31    n31   therm1  therm1_n vdd vss dqs_delay_load
xt2_31    n31   therm2  therm2_n vdd vss dqs_delay_load
xt3_31    n31   therm3  therm3_n vdd vss dqs_delay_load
xt4_31    n31   therm4  therm4_n vdd vss dqs_delay_load
xt5_31    n31   therm5  therm5_n vdd vss dqs_delay_load
xt6_31    n31   therm6  therm6_n vdd vss dqs_delay_load
xt7_31    n31   therm7  therm7_n vdd vss dqs_delay_load
xline32 n31       n32       vdd vss dqs_delay_inv    wn=0.42  wp=0.84   $ weak, sets ps per fF
xt1_32    n32   therm1  therm1_n vdd vss dqs_delay_load
xt2_32    n32   therm2  therm2_n vdd vss dqs_delay_load
xt3_32    n32   therm3  therm3_n vdd vss dqs_delay_load
xt4_32    n32   therm4  therm4_n vdd vss dqs_delay_load
xt5_32    n32   therm5  therm5_n vdd vss dqs_delay_load
xt6_32    n32   therm6  therm6_n vdd vss dqs_delay_load
xt7_32    n32   therm7  therm7_n vdd vss dqs_delay_load

* output buffer
xout1   n32       obuf      vdd vss dqs_delay_inv    wn=0.84  wp=1.68   $ restores the edge
xout2   obuf      out       vdd vss dqs_delay_inv    wn=1.68  wp=3.36   $ drives clk_gen and route
.ends dqs_delay
