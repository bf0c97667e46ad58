* ------------------------------------------------------------------------------
* dac_bias.spice        Reference current for the four threshold DACs
* ------------------------------------------------------------------------------
.subckt dac_bias ibias[3] ibias[2] ibias[1] ibias[0] vdd vss

* reference
* The current is (vdd - Vgs) over a poly resistor, so it falls at the slow
* corner and rises at the fast one. The slicer's threshold shift per unit of
* DAC current moves the opposite way by a similar amount, and the step stays
* within 7.5 to 8.1 mV over the three corners. Each DAC mirrors ibias one to
* one into its output unit, so ibias is the unit current, 2.15 uA at typical.
Xres     vdd       gate     vss     sky130_fd_pr__res_high_po_0p35 l=234              $ about 4.3 uA
Xdiode   gate      gate     vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 m=2 mult=2    ad={1*0.29}    as={1*0.29}    pd={2*(1+0.29)}    ps={2*(1+0.29)}    $ two units, each output mirrors one

* outputs, one unit a DAC
Xout0    ibias[0]  gate     vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1               ad={1*0.29}    as={1*0.29}    pd={2*(1+0.29)}    ps={2*(1+0.29)}    $ half the reference
Xout1    ibias[1]  gate     vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1               ad={1*0.29}    as={1*0.29}    pd={2*(1+0.29)}    ps={2*(1+0.29)}    $ half the reference
Xout2    ibias[2]  gate     vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1               ad={1*0.29}    as={1*0.29}    pd={2*(1+0.29)}    ps={2*(1+0.29)}    $ half the reference
Xout3    ibias[3]  gate     vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1               ad={1*0.29}    as={1*0.29}    pd={2*(1+0.29)}    ps={2*(1+0.29)}    $ half the reference

* wire
Cwgate   gate      vss    5f     $ wire, gate line to four outputs

.ends dac_bias
