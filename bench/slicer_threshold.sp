finch-readeq slicer quad threshold deck
* ------------------------------------------------------------------------------
* slicer_threshold.sp    Threshold DAC step and offsets of the quad
* ------------------------------------------------------------------------------
.include slicer.spice

* ------------------------------------------------------------------------------
* transient
* ------------------------------------------------------------------------------
* Every halving runs this card with `run`, because a typed tran drops the
* breakpoint floor. A 20 ps step moved the thresholds by up to 8 mV and a
* 12.5 ps step by up to 4.4 mV. The odd slicers are read at the end, the
* even ones once their clock has fallen after their second decision.
* Each operating point goes straight to source stepping. Newton and both
* gmin stepping methods failed first on every run of the new DAC, and took
* three quarters of the threshold deck's CPU time for the same solution.
.options minbreak=1e-15 klu noopiter gminsteps=-1
.tran 10p 2.8n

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
* training taps one main cursor either side of vref
let vhi     = 0.868*vddv
let vlo     = 0.546*vddv
let codes   = vector(4)*0 + 32
let cc      = 0
let bit     = 0
let vb      = 0
let lo      = 0
let hi      = 0
let mid     = 0
let dd      = 0
let k       = 0
let ref     = 0
let failed  = 0
let width   = 0
let dnl     = 0
let lsb     = 0
let thr     = vector(17)*0
let thr_mv  = 0
let jcode   = vector(17)*0
let jslicer = vector(17)*0
let jref    = vector(17)*0 + vcm
let id      = 0
let step    = 0
let tfirst  = 300e-12
let ui      = 625e-12
let tread   = tfirst + 3*ui + 400e-12
let guess   = 0
let spread  = 0
let bottom  = 0
let top     = 0
let skipped = 0
let attempt = 0
let ce      = 0

* ------------------------------------------------------------------------------
* threshold jobs
* ------------------------------------------------------------------------------
* jobs 0-8: slicer 0, codes 28 to 36 at vcm; 9-10: codes 28, 36 at vhi;
* 11-12: codes 28, 36 at vlo; 13-16: resolve codes on slicers 0 to 3
let j = 0
while j < 9
  let jcode[j] = 28 + j
  let j = j + 1
end
let jcode[9]  = 28
let jcode[10] = 36
let jref[9]   = vhi
let jref[10]  = vhi
let jcode[11] = 28
let jcode[12] = 36
let jref[11]  = vlo
let jref[12]  = vlo
let jcode[13] = 44
let jcode[14] = 20
let jcode[15] = 39
let jcode[16] = 15
let jslicer[13] = 0
let jslicer[14] = 1
let jslicer[15] = 2
let jslicer[16] = 3

let j = 0
while j < 17
  let codes = vector(4)*0 + 32
  let id = jslicer[j]
  let codes[id] = jcode[j]
  foreach d 0 1 2 3
    let cc = codes[$d]
    let bit = floor(cc/32)
    let vb = bit*vddv
    alter vb5_$d dc = $&vb
    let cc = cc - 32*bit
    let bit = floor(cc/16)
    let vb = bit*vddv
    alter vb4_$d dc = $&vb
    let cc = cc - 16*bit
    let bit = floor(cc/8)
    let vb = bit*vddv
    alter vb3_$d dc = $&vb
    let cc = cc - 8*bit
    let bit = floor(cc/4)
    let vb = bit*vddv
    alter vb2_$d dc = $&vb
    let cc = cc - 4*bit
    let bit = floor(cc/2)
    let vb = bit*vddv
    alter vb1_$d dc = $&vb
    let cc = cc - 2*bit
    let vb = cc*vddv
    alter vb0_$d dc = $&vb
  end
  let ref = jref[j]
  alter vrefe dc = $&ref
  alter vrefo dc = $&ref

  * bracket about the nominal threshold, wider at large codes, 10 halvings
  let width  = 0.03 + 0.004*abs(jcode[j] - 32)
  let bottom = ref + (jcode[j] - 32)*0.008 - width
  let top    = ref + (jcode[j] - 32)*0.008 + width
  let slicer = jslicer[j]
  set slicer = "$&slicer"

  * guesses from the jobs before, with their spread over the corners
  let spread = 0
  if j > 0 and j < 9
    let step = 0.008
    let spread = 0.003
    if j > 2
      let step = (thr[j - 1] - thr[0])/(j - 1)
      let spread = 0.002
    end
    let guess = thr[j - 1] + step
  end
  if j eq 9
    let guess  = vhi + 1.22*(thr[0] - vcm)
    let spread = 0.006
  end
  if j eq 10
    let guess  = thr[9] + 1.22*(thr[8] - thr[0])
    let spread = 0.005
  end
  if j eq 11
    let guess  = vlo + 0.84*(thr[0] - vcm)
    let spread = 0.007
  end
  if j eq 12
    let guess  = thr[11] + 0.84*(thr[8] - thr[0])
    let spread = 0.007
  end

  * A halving whose midpoint lies outside the guess and its spread is taken
  * without a run, so the search ends where a whole search would as long as
  * the threshold lies inside the spread. One that ends within a final step
  * of the spread's edge is searched again without the guess.
  let attempt = 0
  while attempt < 2
    let lo = bottom
    let hi = top
    let k = 0
    let skipped = 0
    while k < 10
      let mid = (lo + hi)/2
      if spread > 0 and attempt eq 0 and guess - spread ge mid
        let lo = mid
        let skipped = skipped + 1
      else
        if spread > 0 and attempt eq 0 and guess + spread le mid
          let hi = mid
          let skipped = skipped + 1
        else
          alter vlevel dc = $&mid
          delete all
          if jslicer[j] < 2
            stop when time > $&tread
          end
          run
          let dd = v(s$slicer)[length(v(s$slicer)) - 1]
          let ce = v(clk_e)[length(v(clk_e)) - 1]
          destroy all
          if jslicer[j] < 2 and ce > half
            echo "error: even slicer of job $&j read before its clock fell"
            let failed = 1
          end
          if dd > half
            let hi = mid
          else
            let lo = mid
          end
        end
      end
      let k = k + 1
    end
    let thr[j] = (lo + hi)/2
    let attempt = 2
    if skipped > 0 and (thr[j] - guess + spread le hi - lo or guess + spread - thr[j] le hi - lo)
      echo "job $&j ended at the edge of its guess, searched again"
      let attempt = 1
    end
  end
  let thr_mv = 1000*thr[j]
  echo "threshold of job $&j: $&thr_mv mV"
  * transient points and CPU time so far
  rusage trantime tranpoints
  if abs(thr[j] - ref - (jcode[j] - 32)*0.008) > width - 0.001
    echo "error: threshold of job $&j outside its bracket"
    let failed = 1
  end
  let j = j + 1
end

* ------------------------------------------------------------------------------
* DAC step and DNL
* ------------------------------------------------------------------------------
let lsb    = (thr[8] - thr[0])/8
let lsb_hi = (thr[10] - thr[9])/8
let lsb_lo = (thr[12] - thr[11])/8
let dnl    = 0
let j = 0
while j < 8
  let id = j + 1
  let step = (thr[id] - thr[j])/lsb - 1
  if abs(step) > dnl
    let dnl = abs(step)
  end
  let j = j + 1
end
let lsb_mv    = 1000*lsb
let lsb_hi_mv = 1000*lsb_hi
let lsb_lo_mv = 1000*lsb_lo
let shift44   = 1000*(thr[13] - vcm)
let shift20   = 1000*(thr[14] - vcm)
let shift39   = 1000*(thr[15] - vcm)
let shift15   = 1000*(thr[16] - vcm)
let offset32  = 1000*(thr[4] - vcm)

* ------------------------------------------------------------------------------
* report
* ------------------------------------------------------------------------------
if failed > 0
  echo "error: threshold deck failed, figures withheld"
  quit 1
end
echo "lsb_mv = $&lsb_mv"
echo "lsb_hi_mv = $&lsb_hi_mv"
echo "lsb_lo_mv = $&lsb_lo_mv"
echo "dnl_max_lsb = $&dnl"
echo "shift_44_mv = $&shift44"
echo "shift_20_mv = $&shift20"
echo "shift_39_mv = $&shift39"
echo "shift_15_mv = $&shift15"
echo "offset_32_mv = $&offset32"

* thresholds of the loop run's codes, read by the loop deck
let part = 1000*thr[13]
echo "threshold_44_mv = $&part"
let part = 1000*thr[14]
echo "threshold_20_mv = $&part"
let part = 1000*thr[15]
echo "threshold_39_mv = $&part"
let part = 1000*thr[16]
echo "threshold_15_mv = $&part"
quit 0
.endc
.end
