* ------------------------------------------------------------------------------
* vref_gen.spice           Reference ladder, per-half select, calibration shunt
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* inverter
* ------------------------------------------------------------------------------
.subckt vref_gen_inv in out vdd vss
Xp       out       in        vdd      vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}  $ static decode
Xn       out       in        vss      vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 nf=1 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}  $ static decode
.ends vref_gen_inv

* ------------------------------------------------------------------------------
* two-input NOR
* ------------------------------------------------------------------------------
.subckt vref_gen_nor a b out vdd vss
Xpa      stack     a         vdd      vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}  $ two-high stack
Xpb      out       b         stack    vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}  $ two-high stack
Xna      out       a         vss      vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 nf=1 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}  $ static decode
Xnb      out       b         vss      vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 nf=1 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}  $ static decode
.ends vref_gen_nor

* ------------------------------------------------------------------------------
* reference select of one half
* ------------------------------------------------------------------------------
* 00 and 11 pick the main tap, 01 the high tap, 10 the low tap.
.subckt vref_gen_select sel[1] sel[0] tap_high tap_mid tap_low out vdd vss

* decode
Xinv1    sel[1]    sel1_n    vdd       vss       vref_gen_inv
Xinv0    sel[0]    sel0_n    vdd       vss       vref_gen_inv
Xnorh    sel[1]    sel0_n    pick_high vdd       vss       vref_gen_nor
Xnorl    sel[0]    sel1_n    pick_low  vdd       vss       vref_gen_nor
Xnorm    pick_high pick_low  pick_mid  vdd       vss       vref_gen_nor
Xinvh    pick_high high_n    vdd       vss       vref_gen_inv
Xinvm    pick_mid  mid_n     vdd       vss       vref_gen_inv
Xinvl    pick_low  low_n     vdd       vss       vref_gen_inv

* transmission gates
Xnh      tap_high  pick_high out      vss  sky130_fd_pr__nfet_01v8  w=8   l=0.15 nf=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}  $ conducts near the low tap
Xph      tap_high  high_n    out      vdd  sky130_fd_pr__pfet_01v8  w=16  l=0.15 nf=1 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}  $ output follows the pad step
Xnm      tap_mid   pick_mid  out      vss  sky130_fd_pr__nfet_01v8  w=8   l=0.15 nf=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}  $ conducts near the low tap
Xpm      tap_mid   mid_n     out      vdd  sky130_fd_pr__pfet_01v8  w=16  l=0.15 nf=1 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}  $ output follows the pad step
Xnl      tap_low   pick_low  out      vss  sky130_fd_pr__nfet_01v8  w=8   l=0.15 nf=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}  $ conducts near the low tap
Xpl      tap_low   low_n     out      vdd  sky130_fd_pr__pfet_01v8  w=16  l=0.15 nf=1 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}  $ output follows the pad step

.ends vref_gen_select

* ------------------------------------------------------------------------------
* reference generator
* ------------------------------------------------------------------------------
.subckt vref_gen vref_e vref_o sel_e[1] sel_e[0] sel_o[1] sel_o[0] cal_en pad vdd vss

* ladder
* Every section is a whole number of identical 166 ohm units, so the taps keep
* their ratio when head and body resistance move apart over the corners. The
* main tap sits at 29/41 of VDD, exactly the data centre of a 34 ohm driver
* against 48 ohm, and the training taps sit 7 units (307 mV at 1.8 V) either
* side. The 41 units draw 0.26 mA at 1.8 V.
Xunit1   vss       rung1     vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit2   rung1     rung2     vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit3   rung2     rung3     vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit4   rung3     rung4     vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit5   rung4     rung5     vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit6   rung5     rung6     vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit7   rung6     rung7     vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit8   rung7     rung8     vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit9   rung8     rung9     vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit10  rung9     rung10    vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit11  rung10    rung11    vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit12  rung11    rung12    vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit13  rung12    rung13    vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit14  rung13    rung14    vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit15  rung14    rung15    vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit16  rung15    rung16    vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit17  rung16    rung17    vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit18  rung17    rung18    vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit19  rung18    rung19    vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit20  rung19    rung20    vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit21  rung20    rung21    vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit22  rung21    tap_low   vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit23  tap_low   rung23    vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit24  rung23    rung24    vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit25  rung24    rung25    vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit26  rung25    rung26    vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit27  rung26    rung27    vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit28  rung27    rung28    vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit29  rung28    tap_mid   vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit30  tap_mid   rung30    vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit31  rung30    rung31    vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit32  rung31    rung32    vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit33  rung32    rung33    vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit34  rung33    rung34    vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit35  rung34    rung35    vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit36  rung35    tap_high  vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit37  tap_high  rung37    vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit38  rung37    rung38    vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit39  rung38    rung39    vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit40  rung39    rung40    vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit
Xunit41  rung40    vdd       vss  sky130_fd_pr__res_high_po_5p73  l=1.65  $ matched unit

* tap decoupling
Xdec_high  tap_high  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  m=1  $ 1.8 pF, holds the tap
Xdec_mid   tap_mid   vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  m=2  $ 3.6 pF, takes the pad charge
Xdec_low   tap_low   vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  m=1  $ 1.8 pF, holds the tap

* per-half select
Xsel_e   sel_e[1] sel_e[0] tap_high tap_mid tap_low vref_e vdd vss  vref_gen_select
Xsel_o   sel_o[1] sel_o[0] tap_high tap_mid tap_low vref_o vdd vss  vref_gen_select

* output decoupling
* The kickback of two StrongARM pairs lands on each output within a few tens
* of picoseconds, too fast for the select switch, so each output carries its
* own capacitance.
Xdec_e     vref_e    vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  m=4  $ 7.3 pF, kickback under 2 mV
Xdec_o     vref_o    vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  m=4  $ 7.3 pF, kickback under 2 mV

* calibration shunt
Xinv_cal cal_en    cal_en_n  vdd       vss       vref_gen_inv
Xncal    pad       cal_en    tap_mid  vss  sky130_fd_pr__nfet_01v8  w=4   l=0.15 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}  $ half the pfet
Xpcal    pad       cal_en_n  tap_mid  vdd  sky130_fd_pr__pfet_01v8  w=8   l=0.15 nf=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}  $ ODT leakage drop under 0.5 mV

.ends vref_gen
