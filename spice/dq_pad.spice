* ------------------------------------------------------------------------------
* dq_pad.spice             Controller DQ pad with ESD diodes
* ------------------------------------------------------------------------------

.subckt dq_pad pad vdd vss

* ESD diodes
Xesd_up    pad  vdd  sky130_fd_pr__diode_pd2nw_05v5  area=60  perim=92  $ fills the 200 fF budget
Xesd_down  vss  pad  sky130_fd_pr__diode_pw2nd_05v5  area=60  perim=92  $ fills the 200 fF budget

* pad metal
* Estimated from the kit's area and fringe capacitance of a 60 um met5 over
* met4 bond pad, plus about 50 um of wide route to the diodes and ODT.
Cpad       pad  vss  50f  $ wire, bond pad and route

.ends dq_pad
