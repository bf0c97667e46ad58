* ------------------------------------------------------------------------------
* wrdata_case.sp           RC step for the waveform reader tests
* ------------------------------------------------------------------------------

* 1 V step at 0.5 ns into 1 kohm and 1 pF (tau 1 ns)
vin   in    0     pwl(0 0 0.5n 0 0.501n 1)
r1    in    out   1k
c1    out   0     1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 50p 5n
wrdata wrdata_case.txt v(out) v(in) i(vin)
.endc
.end
