* ------------------------------------------------------------------------------
* odt.spice                48 ohm pull-up termination to VDD
* ------------------------------------------------------------------------------

.subckt odt pad odt_en_n vdd vss

* ------------------------------------------------------------------------------
* enables
* ------------------------------------------------------------------------------
* The enables sit on the VDD side of the legs, so their drain junctions hang
* behind the poly and add almost nothing to the pad capacitance.
Xen1   top1  odt_en_n  vdd  vdd  sky130_fd_pr__pfet_01v8  w=7  l=0.15  nf=1  m=20  mult=20  ad={7*0.29}  as={7*0.29}  pd={2*(7+0.29)}  ps={2*(7+0.29)}  $ about 6% of the leg
Xen2   top2  odt_en_n  vdd  vdd  sky130_fd_pr__pfet_01v8  w=7  l=0.15  nf=1  m=20  mult=20  ad={7*0.29}  as={7*0.29}  pd={2*(7+0.29)}  ps={2*(7+0.29)}  $ about 6% of the leg
Xen3   top3  odt_en_n  vdd  vdd  sky130_fd_pr__pfet_01v8  w=7  l=0.15  nf=1  m=20  mult=20  ad={7*0.29}  as={7*0.29}  pd={2*(7+0.29)}  ps={2*(7+0.29)}  $ about 6% of the leg
Xen4   top4  odt_en_n  vdd  vdd  sky130_fd_pr__pfet_01v8  w=7  l=0.15  nf=1  m=20  mult=20  ad={7*0.29}  as={7*0.29}  pd={2*(7+0.29)}  ps={2*(7+0.29)}  $ about 6% of the leg
Xen5   top5  odt_en_n  vdd  vdd  sky130_fd_pr__pfet_01v8  w=7  l=0.15  nf=1  m=20  mult=20  ad={7*0.29}  as={7*0.29}  pd={2*(7+0.29)}  ps={2*(7+0.29)}  $ about 6% of the leg
Xen6   top6  odt_en_n  vdd  vdd  sky130_fd_pr__pfet_01v8  w=7  l=0.15  nf=1  m=20  mult=20  ad={7*0.29}  as={7*0.29}  pd={2*(7+0.29)}  ps={2*(7+0.29)}  $ about 6% of the leg
Xen7   top7  odt_en_n  vdd  vdd  sky130_fd_pr__pfet_01v8  w=7  l=0.15  nf=1  m=20  mult=20  ad={7*0.29}  as={7*0.29}  pd={2*(7+0.29)}  ps={2*(7+0.29)}  $ about 6% of the leg
Xen8   top8  odt_en_n  vdd  vdd  sky130_fd_pr__pfet_01v8  w=7  l=0.15  nf=1  m=20  mult=20  ad={7*0.29}  as={7*0.29}  pd={2*(7+0.29)}  ps={2*(7+0.29)}  $ about 6% of the leg

* ------------------------------------------------------------------------------
* poly legs
* ------------------------------------------------------------------------------
* Each leg is 384 ohm, of which 362 ohm is poly. The kit adds about 59 ohm of
* head resistance to the 5.73 um body, and the drawn length of 5.09 um counts it.
Xleg1  top1  pad  vss  sky130_fd_pr__res_high_po_5p73  l=5.09  $ widest variant, lowest current density
Xleg2  top2  pad  vss  sky130_fd_pr__res_high_po_5p73  l=5.09  $ widest variant, lowest current density
Xleg3  top3  pad  vss  sky130_fd_pr__res_high_po_5p73  l=5.09  $ widest variant, lowest current density
Xleg4  top4  pad  vss  sky130_fd_pr__res_high_po_5p73  l=5.09  $ widest variant, lowest current density
Xleg5  top5  pad  vss  sky130_fd_pr__res_high_po_5p73  l=5.09  $ widest variant, lowest current density
Xleg6  top6  pad  vss  sky130_fd_pr__res_high_po_5p73  l=5.09  $ widest variant, lowest current density
Xleg7  top7  pad  vss  sky130_fd_pr__res_high_po_5p73  l=5.09  $ widest variant, lowest current density
Xleg8  top8  pad  vss  sky130_fd_pr__res_high_po_5p73  l=5.09  $ widest variant, lowest current density

.ends odt
