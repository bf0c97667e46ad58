* ------------------------------------------------------------------------------
* dq_pad.spice             Controller DQ pad with ESD diodes
* ------------------------------------------------------------------------------

.subckt dq_pad pad vdd vss

* ESD diodes
* rs_int=0 is passed as in the kit's own ESD diode wrappers. The kit's default
* series resistance of under a nanohm makes ngspice lose several microamps to
* rounding at a pad near 1.2 V, which pulls the pad off vref during offset
* calibration.
Xesd_up    pad  vdd  sky130_fd_pr__diode_pd2nw_05v5  area=49  perim=76  rs_int=0  $ fills the 200 fF budget
Xesd_down  vss  pad  sky130_fd_pr__diode_pw2nd_05v5  area=49  perim=76  rs_int=0  $ fills the 200 fF budget

* pad metal
* Estimated from the kit's area and fringe capacitance of a 60 um met5 over
* met4 bond pad, plus about 50 um of wide route to the diodes and ODT.
Cpad       pad  vss  50f  $ wire, bond pad and route

.ends dq_pad
