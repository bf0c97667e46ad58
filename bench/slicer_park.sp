finch-readeq slicer quad park deck
* ------------------------------------------------------------------------------
* slicer_park.sp   Thresholds after a parked strobe
* ------------------------------------------------------------------------------
.include slicer.spice

* ------------------------------------------------------------------------------
* transient
* ------------------------------------------------------------------------------
* 40 clocked cycles, 100 ns parked, 64 cycles and the last read
.options minbreak=1e-15 klu
.tran 10p 230.7n

* ------------------------------------------------------------------------------
* loads
* ------------------------------------------------------------------------------
* as in the threshold deck
Cqe      q_e   0  15f
Cqo      q_o   0  15f
Cs0      s0    0  8f
Cs1      s1    0  8f
Cs2      s2    0  8f
Cs3      s3    0  8f

* ------------------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------------------
.control
set num_threads=1
option numdgt=7

* state lives in the constant plot so every later analysis can see it
let vddv    = @vquad[dc]
let half    = vddv/2
let vcm     = 0.707*vddv
let ui      = 625e-12
let period  = 1.25e-9
let tfirst  = 300e-12
let warm    = 40
let tpark   = warm*period
let tback   = tpark + 100e-9
let failed  = 0
let k       = 0
let u       = 0
let n       = 0
let id      = 0
let tb      = 0
let t       = 0
let value   = 0
let part    = 0
let half_id = 0

* codes of a read, upper slicers 0 and 2 at 52, lower slicers 1 and 3 at 14
alter vb5_0 dc = $&vddv
alter vb4_0 dc = $&vddv
alter vb3_0 dc = 0
alter vb2_0 dc = $&vddv
alter vb1_0 dc = 0
alter vb0_0 dc = 0
alter vb5_1 dc = 0
alter vb4_1 dc = 0
alter vb3_1 dc = $&vddv
alter vb2_1 dc = $&vddv
alter vb1_1 dc = $&vddv
alter vb0_1 dc = 0
alter vb5_2 dc = $&vddv
alter vb4_2 dc = $&vddv
alter vb3_2 dc = 0
alter vb2_2 dc = $&vddv
alter vb1_2 dc = 0
alter vb0_2 dc = 0
alter vb5_3 dc = 0
alter vb4_3 dc = 0
alter vb3_3 dc = $&vddv
alter vb2_3 dc = $&vddv
alter vb1_3 dc = $&vddv
alter vb0_3 dc = 0

* Slicer 1 (even, code 14) is read on the even edges and slicer 2 (odd,
* code 52) on the odd ones, so din alternates between the two levels under
* search. UI u is centred on the clock edge tfirst + u*ui, plus about 50 ps.
let units   = 370
let pwl     = vector(1480)*0
let lo      = vector(2)*0
let hi      = vector(2)*0
let mid     = vector(2)*0
let centre  = vector(2)*0
let lo[0]   = vcm - 0.144 - 0.102
let hi[0]   = vcm - 0.144 + 0.102
let lo[1]   = vcm + 0.160 - 0.102
let hi[1]   = vcm + 0.160 + 0.102

* ------------------------------------------------------------------------------
* din pattern
* ------------------------------------------------------------------------------
* din stays at vcm while the strobe is parked, as the line it would sample is
* not driven then.
let u = 0
while u < units
  let tb = tfirst + u*ui - ui/2 + 50e-12
  let id = 4*u
  let pwl[id] = tb + 25e-12
  let id = 4*u + 2
  let pwl[id] = tb + ui - 25e-12
  let u = u + 1
end
let pwl[0] = 0

* ------------------------------------------------------------------------------
* steady state
* ------------------------------------------------------------------------------
* One clocked search of both slicers after the warm cycles, one decision a
* halving with the clock left running. It only centres the park searches.
* Each latch output is read 940 ps after its source edge, before din moves
* towards the next level of that half.
let mid = (lo + hi)/2
let u = 0
while u < units
  let half_id = u - 2*floor(u/2)
  let id = 4*u + 1
  let pwl[id] = mid[half_id] - vcm
  let id = 4*u + 3
  let pwl[id] = mid[half_id] - vcm
  let u = u + 1
end
alter @vpattern[pwl] = pwl
let n = warm - 1
let t = tfirst + n*period + 0.94e-9
stop when time > $&t
run
let k = 0
while k < 10
  * even read, next even level
  let value = v(s1)[length(v(s1)) - 1]
  if value > half
    let hi[0] = mid[0]
  else
    let lo[0] = mid[0]
  end
  let mid[0] = (lo[0] + hi[0])/2
  let u = 2*n + 2
  let id = 4*u + 1
  let pwl[id] = mid[0] - vcm
  let id = 4*u + 3
  let pwl[id] = mid[0] - vcm
  alter @vpattern[pwl] = pwl
  delete all
  let t = tfirst + ui + n*period + 0.94e-9
  stop when time > $&t
  resume

  * odd read, next odd level
  let value = v(s2)[length(v(s2)) - 1]
  if value > half
    let hi[1] = mid[1]
  else
    let lo[1] = mid[1]
  end
  let mid[1] = (lo[1] + hi[1])/2
  let u = 2*n + 3
  let id = 4*u + 1
  let pwl[id] = mid[1] - vcm
  let id = 4*u + 3
  let pwl[id] = mid[1] - vcm
  alter @vpattern[pwl] = pwl
  delete all
  let n = n + 1
  let t = tfirst + n*period + 0.94e-9
  stop when time > $&t
  resume
  let k = k + 1
end
let centre = mid
destroy all
delete all
if abs(centre[0] - vcm + 0.144) > 0.101
  echo "error: steady threshold of slicer 1 outside its bracket"
  let failed = 1
end
if abs(centre[1] - vcm - 0.160) > 0.101
  echo "error: steady threshold of slicer 2 outside its bracket"
  let failed = 1
end

* ------------------------------------------------------------------------------
* park searches
* ------------------------------------------------------------------------------
* Searches 0 to 3 are slicer 1 at the last even decision before the park and
* the 1st, 8th and 64th after it; 4 to 7 are slicer 2 at the same odd
* decisions. All eight halve together, one transient a halving. A parked read
* holds clk_e low and clk_o high, so the even slicers sit in reset and the odd
* ones in evaluation. The clocks stop and restart exactly in phase.
let decision = vector(4)
let decision[0] = warm - 1
let decision[1] = warm + 80
let decision[2] = warm + 87
let decision[3] = warm + 143
let slo  = vector(8)*0
let shi  = vector(8)*0
let smid = vector(8)*0
let j = 0
while j < 4
  let slo[j] = centre[0] - 0.048
  let shi[j] = centre[0] + 0.048
  let id = j + 4
  let slo[id] = centre[1] - 0.048
  let shi[id] = centre[1] + 0.048
  let j = j + 1
end

let run_e  = vector(7)
let run_e[0] = 0
let run_e[1] = vddv
let run_e[2] = tfirst
let run_e[3] = 50e-12
let run_e[4] = 50e-12
let run_e[5] = ui - 50e-12
let run_e[6] = 2*ui
let run_o  = run_e
let run_o[2] = tfirst + ui
let hold_e = run_e
let hold_e[1] = 0
let hold_o = run_o
let hold_o[0] = vddv

let k = 0
while k < 8
  let smid = (slo + shi)/2
  let u = 0
  while u < units
    let t = tfirst + u*ui
    let half_id = u - 2*floor(u/2)
    let value = centre[half_id] - vcm
    if t > tpark
      if t < tback
        let value = 0
      end
    end
    let id = 4*u + 1
    let pwl[id] = value
    let id = 4*u + 3
    let pwl[id] = value
    let u = u + 1
  end
  let j = 0
  while j < 4
    let u = 2*decision[j]
    let id = 4*u + 1
    let pwl[id] = smid[j] - vcm
    let id = 4*u + 3
    let pwl[id] = smid[j] - vcm
    let u = 2*decision[j] + 1
    let half_id = j + 4
    let id = 4*u + 1
    let pwl[id] = smid[half_id] - vcm
    let id = 4*u + 3
    let pwl[id] = smid[half_id] - vcm
    let j = j + 1
  end
  alter @vpattern[pwl] = pwl
  alter @vclke[pulse] = run_e
  alter @vclko[pulse] = run_o
  stop when time > $&tpark
  run
  alter @vclke[pulse] = hold_e
  alter @vclko[pulse] = hold_o
  delete all
  stop when time > $&tback
  resume
  alter @vclke[pulse] = run_e
  alter @vclko[pulse] = run_o
  delete all
  resume

  * clocks parked and back
  let t = tback - 1e-9
  meas tran held_e find v(clk_e) at=$&t
  meas tran held_o find v(clk_o) at=$&t
  if held_e > half
    echo "error: clk_e not parked low"
    let failed = 1
  end
  if held_o < half
    echo "error: clk_o not parked high"
    let failed = 1
  end
  meas tran back_e when v(clk_e)=$&half rise=1 td=$&tback
  if abs(back_e - tback - 0.3e-9) > 0.2e-9
    echo "error: clk_e did not restart in phase"
    let failed = 1
  end

  let j = 0
  while j < 4
    let t = tfirst + decision[j]*period + 0.94e-9
    meas tran even_bit find v(s1) at=$&t
    if even_bit > half
      let shi[j] = smid[j]
    else
      let slo[j] = smid[j]
    end
    let t = tfirst + ui + decision[j]*period + 0.94e-9
    meas tran odd_bit find v(s2) at=$&t
    let id = j + 4
    if odd_bit > half
      let shi[id] = smid[id]
    else
      let slo[id] = smid[id]
    end
    let j = j + 1
  end
  destroy all
  let k = k + 1
end
let smid = (slo + shi)/2

* ------------------------------------------------------------------------------
* report
* ------------------------------------------------------------------------------
let j = 0
while j < 8
  let half_id = floor(j/4)
  if abs(smid[j] - centre[half_id]) > 0.047
    echo "error: park search $&j outside its bracket"
    let failed = 1
  end
  let j = j + 1
end
if failed > 0
  echo "error: park deck failed, figures withheld"
  quit 1
end
let part = 1000*(smid[0] - vcm)
echo "park_steady_14_mv = $&part"
let part = 1000*(smid[4] - vcm)
echo "park_steady_52_mv = $&part"
let part = 1000*(smid[1] - smid[0])
echo "park_14_1_mv = $&part"
let part = 1000*(smid[2] - smid[0])
echo "park_14_8_mv = $&part"
let part = 1000*(smid[3] - smid[0])
echo "park_14_64_mv = $&part"
let part = 1000*(smid[5] - smid[4])
echo "park_52_1_mv = $&part"
let part = 1000*(smid[6] - smid[4])
echo "park_52_8_mv = $&part"
let part = 1000*(smid[7] - smid[4])
echo "park_52_64_mv = $&part"
quit 0
.endc
.end
