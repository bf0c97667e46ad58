* ------------------------------------------------------------------------------
* dac_bias.spice        Reference current for the four threshold DACs
* ------------------------------------------------------------------------------
.subckt dac_bias ibias[3] ibias[2] ibias[1] ibias[0] vdd vss

* reference
* The current is (vdd - Vgs) over a poly resistor, so it falls at the slow
* corner and rises at the fast one. The slicer's threshold shift per unit of
* DAC current moves the opposite way by a similar amount, so the step stays
* near 8 mV. A constant-gm reference would hold the current flat and let the
* step follow the slicer.
Xres     vdd       gate     vss     sky130_fd_pr__res_high_po_0p35 l=212              $ about 5.5 uA
Xdiode   gate      gate     vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 m=10 mult=10  ad={1*0.29}    as={1*0.29}    pd={2*(1+0.29)}    ps={2*(1+0.29)}    $ ten units, four go out

* outputs, one unit a DAC
Xout0    ibias[0]  gate     vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1               ad={1*0.29}    as={1*0.29}    pd={2*(1+0.29)}    ps={2*(1+0.29)}    $ tenth of the reference
Xout1    ibias[1]  gate     vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1               ad={1*0.29}    as={1*0.29}    pd={2*(1+0.29)}    ps={2*(1+0.29)}    $ tenth of the reference
Xout2    ibias[2]  gate     vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1               ad={1*0.29}    as={1*0.29}    pd={2*(1+0.29)}    ps={2*(1+0.29)}    $ tenth of the reference
Xout3    ibias[3]  gate     vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1               ad={1*0.29}    as={1*0.29}    pd={2*(1+0.29)}    ps={2*(1+0.29)}    $ tenth of the reference

* wire
Cwgate   gate      vss    5f     $ wire, gate line to four outputs

.ends dac_bias
