channel AC sweep, 50 ohm ports and POD terminations
* ------------------------------------------------------------------------------
* channel_ac.sp            Channel S-parameters and link transfer
* ------------------------------------------------------------------------------
* Every 50 ohm source is 2 V behind 50 ohm, so the far port voltage reads S21
* directly. The sweep starts at its own step (10 MHz) so the pulse code can
* place the points on an FFT grid.

.include channel.spice

* ------------------------------------------------------------------------------
* through, victim driven at the DRAM end
* ------------------------------------------------------------------------------
Vthru   thru_src  0          dc 0 ac 2
Rthru   thru_src  thru_in    50
Xthru   thru_a1 thru_in thru_a2 thru_b1 thru_out thru_b2 channel
Rthru1  thru_a1   0          50
Rthru2  thru_a2   0          50
Rthru3  thru_b1   0          50
Rthru4  thru_out  0          50
Rthru5  thru_b2   0          50

* ------------------------------------------------------------------------------
* far-end crosstalk, aggressors driven at the DRAM end
* ------------------------------------------------------------------------------
Vfx1    fx1_src   0          dc 0 ac 2
Rfx1s   fx1_src   fx1_a1     50
Xfx1    fx1_a1 fx1_v fx1_a2 fx1_b1 fext1_out fx1_b2 channel
Rfx11   fx1_v     0          50
Rfx12   fx1_a2    0          50
Rfx13   fx1_b1    0          50
Rfx14   fext1_out 0          50
Rfx15   fx1_b2    0          50

Vfx2    fx2_src   0          dc 0 ac 2
Rfx2s   fx2_src   fx2_a2     50
Xfx2    fx2_a1 fx2_v fx2_a2 fx2_b1 fext2_out fx2_b2 channel
Rfx21   fx2_a1    0          50
Rfx22   fx2_v     0          50
Rfx23   fx2_b1    0          50
Rfx24   fext2_out 0          50
Rfx25   fx2_b2    0          50

* ------------------------------------------------------------------------------
* near-end crosstalk, aggressors driven at the controller end
* ------------------------------------------------------------------------------
Vnx1    nx1_src   0          dc 0 ac 2
Rnx1s   nx1_src   nx1_b1     50
Xnx1    nx1_a1 nx1_v nx1_a2 nx1_b1 next1_out nx1_b2 channel
Rnx11   nx1_a1    0          50
Rnx12   nx1_v     0          50
Rnx13   nx1_a2    0          50
Rnx14   next1_out 0          50
Rnx15   nx1_b2    0          50

Vnx2    nx2_src   0          dc 0 ac 2
Rnx2s   nx2_src   nx2_b2     50
Xnx2    nx2_a1 nx2_v nx2_a2 nx2_b1 next2_out nx2_b2 channel
Rnx21   nx2_a1    0          50
Rnx22   nx2_v     0          50
Rnx23   nx2_a2    0          50
Rnx24   next2_out 0          50
Rnx25   nx2_b1    0          50

* ------------------------------------------------------------------------------
* link, POD terminations
* ------------------------------------------------------------------------------
* A linear stand-in for the lane: 34 ohm driver with the 250 fF DRAM pad, 48
* ohm ODT with the 200 fF controller pad, and the supply as AC ground. The
* sources are 1 V, so the outputs read the transfer from driver to slicer.

.param rdrv=34 rodt=48 cdram=250f cctrl=200f

Vlk     lk_src    0          dc 0 ac 1
Rlk     lk_src    lk_v       {rdrv}
Xlk     lk_a1 lk_v lk_a2 lk_b1 link_out lk_b2 channel
Rlk1    lk_a1     0          {rdrv}
Rlk2    lk_a2     0          {rdrv}
Rlk3    lk_b1     0          {rodt}
Rlk4    link_out  0          {rodt}
Rlk5    lk_b2     0          {rodt}
Clk0    lk_v      0          {cdram}
Clk1    lk_a1     0          {cdram}
Clk2    lk_a2     0          {cdram}
Clk3    lk_b1     0          {cctrl}
Clk4    link_out  0          {cctrl}
Clk5    lk_b2     0          {cctrl}

Vlx1    lx1_src   0          dc 0 ac 1
Rlx1s   lx1_src   lx1_a1     {rdrv}
Xlx1    lx1_a1 lx1_v lx1_a2 lx1_b1 linkx1_out lx1_b2 channel
Rlx11   lx1_v     0          {rdrv}
Rlx12   lx1_a2    0          {rdrv}
Rlx13   lx1_b1    0          {rodt}
Rlx14   linkx1_out 0         {rodt}
Rlx15   lx1_b2    0          {rodt}
Clx10   lx1_a1    0          {cdram}
Clx11   lx1_v     0          {cdram}
Clx12   lx1_a2    0          {cdram}
Clx13   lx1_b1    0          {cctrl}
Clx14   linkx1_out 0         {cctrl}
Clx15   lx1_b2    0          {cctrl}

Vlx2    lx2_src   0          dc 0 ac 1
Rlx2s   lx2_src   lx2_a2     {rdrv}
Xlx2    lx2_a1 lx2_v lx2_a2 lx2_b1 linkx2_out lx2_b2 channel
Rlx21   lx2_a1    0          {rdrv}
Rlx22   lx2_v     0          {rdrv}
Rlx23   lx2_b1    0          {rodt}
Rlx24   linkx2_out 0         {rodt}
Rlx25   lx2_b2    0          {rodt}
Clx20   lx2_a1    0          {cdram}
Clx21   lx2_v     0          {cdram}
Clx22   lx2_a2    0          {cdram}
Clx23   lx2_b1    0          {cctrl}
Clx24   linkx2_out 0         {cctrl}
Clx25   lx2_b2    0          {cctrl}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
ac lin 2000 10meg 20g
wrdata channel_ac.txt v(thru_out) v(fext1_out) v(fext2_out) v(next1_out) v(next2_out) v(link_out) v(linkx1_out) v(linkx2_out)
.endc

.end
