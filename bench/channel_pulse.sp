channel pulse response, 50 ohm ports
* ------------------------------------------------------------------------------
* channel_pulse.sp         Channel transient pulse at 50 ohm ports
* ------------------------------------------------------------------------------
* The source swings 2 V behind 50 ohm, so the far port shows the pulse
* response of S21. The pulse is one 625 ps bit with 50 ps linear edges,
* starting at t = 0, as the FFT of S21 assumes.

.include channel.spice

Vpulse  src     0        pulse(0 2 0 50p 50p 575p 100n)
Rsrc    src     dram_v   50
Xch     dram_a1 dram_v dram_a2 ctrl_a1 ctrl_v ctrl_a2 channel
Rdram1  dram_a1 0        50
Rdram2  dram_a2 0        50
Rctrl1  ctrl_a1 0        50
Rctrl   ctrl_v  0        50
Rctrl2  ctrl_a2 0        50

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 2p 15n 0 5p
wrdata channel_pulse.txt v(ctrl_v)
.endc

.end
