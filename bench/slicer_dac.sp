finch-readeq slicer quad DAC deck
* ------------------------------------------------------------------------------
* slicer_dac.sp    DAC charge after a park and a code step
* ------------------------------------------------------------------------------
.include slicer.spice

* ------------------------------------------------------------------------------
* transient
* ------------------------------------------------------------------------------
* 40 clocked cycles, 100 ns parked, 64 cycles, then the code steps
* Each operating point goes straight to source stepping. Newton and both
* gmin stepping methods failed first on every run of the new DAC, and took
* three quarters of the threshold deck's CPU time for the same solution.
.options minbreak=1e-15 klu noopiter gminsteps=-1
.tran 10p 356n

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
let tpark   = 40*period
let tback   = tpark + 100e-9
let window  = 150e-12
let failed  = 0
let codes   = vector(4)*0
let cc      = 0
let bit     = 0
let vb      = 0
let c       = 0
let d       = 0
let j       = 0
let k       = 0
let n       = 0
let id      = 0
let t       = 0
let t0      = 0
let t1      = 0
let value   = 0
let part    = 0
let margin  = 0
let qq      = 0

* ------------------------------------------------------------------------------
* DC transfer of dac0
* ------------------------------------------------------------------------------
* The bench clocks start low, so the operating point holds every slicer in
* reset. The current drawn from each integrating node is the feed's.
let diff    = vector(64)*0
let common  = vector(64)*0
let satmin  = 10
while c < 64
  let cc = c
  let bit = floor(cc/32)
  let vb = bit*vddv
  alter vb5_0 dc = $&vb
  let cc = cc - 32*bit
  let bit = floor(cc/16)
  let vb = bit*vddv
  alter vb4_0 dc = $&vb
  let cc = cc - 16*bit
  let bit = floor(cc/8)
  let vb = bit*vddv
  alter vb3_0 dc = $&vb
  let cc = cc - 8*bit
  let bit = floor(cc/4)
  let vb = bit*vddv
  alter vb2_0 dc = $&vb
  let cc = cc - 4*bit
  let bit = floor(cc/2)
  let vb = bit*vddv
  alter vb1_0 dc = $&vb
  let cc = cc - 2*bit
  let vb = cc*vddv
  alter vb0_0 dc = $&vb
  op
  let diff[c] = @m.xdac0.xfeedn.msky130_fd_pr__nfet_01v8[id] - @m.xdac0.xfeedp.msky130_fd_pr__nfet_01v8[id]
  let common[c] = (@m.xdac0.xfeedn.msky130_fd_pr__nfet_01v8[id] + @m.xdac0.xfeedp.msky130_fd_pr__nfet_01v8[id])/2
  let margin = @m.xdac0.xout0.msky130_fd_pr__nfet_01v8[vds] - @m.xdac0.xout0.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < satmin
    let satmin = margin
  end
  let margin = @m.xdac0.xout1.msky130_fd_pr__nfet_01v8[vds] - @m.xdac0.xout1.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < satmin
    let satmin = margin
  end
  let margin = @m.xdac0.xout2.msky130_fd_pr__nfet_01v8[vds] - @m.xdac0.xout2.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < satmin
    let satmin = margin
  end
  let margin = @m.xdac0.xout3.msky130_fd_pr__nfet_01v8[vds] - @m.xdac0.xout3.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < satmin
    let satmin = margin
  end
  let margin = @m.xdac0.xout4.msky130_fd_pr__nfet_01v8[vds] - @m.xdac0.xout4.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < satmin
    let satmin = margin
  end
  let margin = @m.xdac0.xout5.msky130_fd_pr__nfet_01v8[vds] - @m.xdac0.xout5.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < satmin
    let satmin = margin
  end
  let margin = @m.xdac0.xoutf.msky130_fd_pr__nfet_01v8[vds] - @m.xdac0.xoutf.msky130_fd_pr__nfet_01v8[vdsat]
  if margin < satmin
    let satmin = margin
  end
  destroy all
  let c = c + 1
end
let dcstep  = (diff[40] - diff[24])/16
let bend    = (diff - diff[32] - dcstep*(vector(64) - 32))/dcstep
if dcstep le 0
  echo "error: DAC current does not rise with the code"
  let failed = 1
end

* ------------------------------------------------------------------------------
* codes of the park, upper slicers at 52, slicer 1 at 14 and slicer 3 at 32
* ------------------------------------------------------------------------------
let codes[0] = 52
let codes[1] = 14
let codes[2] = 52
let codes[3] = 32
foreach s 0 1 2 3
  let cc = codes[$s]
  let bit = floor(cc/32)
  let vb = bit*vddv
  alter vb5_$s dc = $&vb
  let cc = cc - 32*bit
  let bit = floor(cc/16)
  let vb = bit*vddv
  alter vb4_$s dc = $&vb
  let cc = cc - 16*bit
  let bit = floor(cc/8)
  let vb = bit*vddv
  alter vb3_$s dc = $&vb
  let cc = cc - 8*bit
  let bit = floor(cc/4)
  let vb = bit*vddv
  alter vb2_$s dc = $&vb
  let cc = cc - 4*bit
  let bit = floor(cc/2)
  let vb = bit*vddv
  alter vb1_$s dc = $&vb
  let cc = cc - 2*bit
  let vb = cc*vddv
  alter vb0_$s dc = $&vb
end

* ------------------------------------------------------------------------------
* din pattern
* ------------------------------------------------------------------------------
* din sits at vcm while clocked and at VDD while parked, as the ODT parks DQ.
* Slots 0 to 41 are one UI of din around the even edges that search slicer
* 0's threshold and time its decisions at codes 0, 63 and 32, 14 slots a code:
* ten halvings, then threshold + 100, - 20, - 100 and + 20 mV.
let nb      = 186
let slotn   = vector(42)
let j = 0
while j < 14
  let slotn[j] = nb + 4 + j
  let id = j + 14
  let slotn[id] = nb + 32 + j
  let id = j + 28
  let slotn[id] = nb + 80 + j
  let j = j + 1
end
let pwl = vector(2*(6 + 4*42))*0
let pwl[2] = tpark + 0.3e-9
let pwl[4] = tpark + 0.325e-9
let pwl[5] = vddv - vcm
let pwl[6] = tback - 0.35e-9
let pwl[7] = vddv - vcm
let pwl[8] = tback - 0.325e-9
let j = 0
while j < 42
  let t = tfirst + slotn[j]*period - ui/2 + 50e-12
  let id = 10 + 8*j
  let pwl[id] = t
  let id = 12 + 8*j
  let pwl[id] = t + 25e-12
  let id = 14 + 8*j
  let pwl[id] = t + ui - 25e-12
  let id = 16 + 8*j
  let pwl[id] = t + ui
  let j = j + 1
end
let pwl[346] = 360e-9
alter @vpattern[pwl] = pwl

* ------------------------------------------------------------------------------
* clocks
* ------------------------------------------------------------------------------
* A parked read holds the strobe low, so clk_gen holds clk_e low and clk_o
* high, the even slicers sit in reset and the odd ones in evaluation. The
* strobe stops and restarts in phase.
let run_s  = vector(7)
let run_s[0] = 0
let run_s[1] = vddv
* the shared circuit starts its strobe tlead (150 ps) ahead of tfirst
let run_s[2] = tfirst - 150e-12
let run_s[3] = 50e-12
let run_s[4] = 50e-12
let run_s[5] = ui - 50e-12
let run_s[6] = 2*ui
let hold_s = run_s
let hold_s[1] = 0

* ------------------------------------------------------------------------------
* park
* ------------------------------------------------------------------------------
save @m.xdac0.xfeedn.msky130_fd_pr__nfet_01v8[id] @m.xdac0.xfeedp.msky130_fd_pr__nfet_01v8[id]
save @m.xdac1.xfeedn.msky130_fd_pr__nfet_01v8[id] @m.xdac1.xfeedp.msky130_fd_pr__nfet_01v8[id]
save @m.xdac2.xfeedn.msky130_fd_pr__nfet_01v8[id] @m.xdac2.xfeedp.msky130_fd_pr__nfet_01v8[id]
save @m.xdac3.xfeedn.msky130_fd_pr__nfet_01v8[id] @m.xdac3.xfeedp.msky130_fd_pr__nfet_01v8[id]
save v(clk_e) v(clk_o) v(din) v(din_src) v(s0) v(inj_p0) v(inj_n0) v(xdac0.vg)
alter @vstrobe[pulse] = run_s
stop when time > $&tpark
run
alter @vstrobe[pulse] = hold_s
delete all
stop when time > $&tback
resume
alter @vstrobe[pulse] = run_s
delete all

* ------------------------------------------------------------------------------
* code steps and threshold searches of slicer 0
* ------------------------------------------------------------------------------
* Phase 0 sets code 0, phase 1 code 63, phase 2 code 0 and phase 3 code 32
* on every slicer, each just after an even decision, so the next even reset
* starts on the new code. Each latch output is read 940 ps after its edge,
* before din moves towards the next slot.
let change  = vector(4)
let change[0] = nb - 1
let change[1] = nb + 23
let change[2] = nb + 51
let change[3] = nb + 75
let newcode = vector(4)
let newcode[0] = 0
let newcode[1] = 63
let newcode[2] = 0
let newcode[3] = 32
let lo      = vector(3)
let hi      = vector(3)
let lo[0]   = vcm - 0.55
let hi[0]   = vcm - 0.03
let lo[1]   = vcm + 0.03
let hi[1]   = vcm + 0.55
let lo[2]   = vcm - 0.05
let hi[2]   = vcm + 0.05
let found   = vector(3)*0
let mid     = 0
let slot    = 0
let search  = 0
let p = 0
while p < 4
  let t = tfirst + change[p]*period + 0.4e-9
  stop when time > $&t
  resume
  let cc = newcode[p]
  let bit = floor(cc/32)
  let vb = bit*vddv
  foreach s 0 1 2 3
    alter vb5_$s dc = $&vb
  end
  let cc = cc - 32*bit
  let bit = floor(cc/16)
  let vb = bit*vddv
  foreach s 0 1 2 3
    alter vb4_$s dc = $&vb
  end
  let cc = cc - 16*bit
  let bit = floor(cc/8)
  let vb = bit*vddv
  foreach s 0 1 2 3
    alter vb3_$s dc = $&vb
  end
  let cc = cc - 8*bit
  let bit = floor(cc/4)
  let vb = bit*vddv
  foreach s 0 1 2 3
    alter vb2_$s dc = $&vb
  end
  let cc = cc - 4*bit
  let bit = floor(cc/2)
  let vb = bit*vddv
  foreach s 0 1 2 3
    alter vb1_$s dc = $&vb
  end
  let cc = cc - 2*bit
  let vb = cc*vddv
  foreach s 0 1 2 3
    alter vb0_$s dc = $&vb
  end
  delete all

  * searches in phases 0, 1 and 3
  let search = p
  if p = 3
    let search = 2
  end
  if p ne 2
    let k = 0
    while k < 14
      let slot = 14*search + k
      if k < 10
        let mid = (lo[search] + hi[search])/2
      else
        let mid = found[search] + 0.1
        if k = 11
          let mid = found[search] - 0.02
        end
        if k = 12
          let mid = found[search] - 0.1
        end
        if k = 13
          let mid = found[search] + 0.02
        end
      end
      let id = 13 + 8*slot
      let pwl[id] = mid - vcm
      let id = 15 + 8*slot
      let pwl[id] = mid - vcm
      alter @vpattern[pwl] = pwl
      let t = tfirst + slotn[slot]*period + 0.94e-9
      stop when time > $&t
      resume
      if k < 10
        let value = v(s0)[length(v(s0)) - 1]
        if value > half
          let hi[search] = mid
        else
          let lo[search] = mid
        end
        if k = 9
          let found[search] = (lo[search] + hi[search])/2
        end
      end
      delete all
      let k = k + 1
    end
  end
  let p = p + 1
end
resume

* ------------------------------------------------------------------------------
* charge per evaluation
* ------------------------------------------------------------------------------
* The charge is taken over the last 150 ps before each clock edge crosses
* half supply. A unit of charge injected there moves the threshold most,
* while the integrating nodes still sit at their reset level. After the
* edge the DAC's current follows the nodes' fall, which the slicer sets.
let npoints = length(time)
meas tran edge_e when v(clk_e)=$&half rise=1
meas tran edge_o when v(clk_o)=$&half rise=1
let delay_e = edge_e - tfirst
let delay_o = edge_o - tfirst - ui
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
if abs(back_e - tfirst - 120*period - delay_e) > 5e-12
  echo "error: clk_e did not restart in phase"
  let failed = 1
end

let idiff0 = @m.xdac0.xfeedn.msky130_fd_pr__nfet_01v8[id] - @m.xdac0.xfeedp.msky130_fd_pr__nfet_01v8[id]
let idiff1 = @m.xdac1.xfeedn.msky130_fd_pr__nfet_01v8[id] - @m.xdac1.xfeedp.msky130_fd_pr__nfet_01v8[id]
let idiff2 = @m.xdac2.xfeedn.msky130_fd_pr__nfet_01v8[id] - @m.xdac2.xfeedp.msky130_fd_pr__nfet_01v8[id]
let idiff3 = @m.xdac3.xfeedn.msky130_fd_pr__nfet_01v8[id] - @m.xdac3.xfeedp.msky130_fd_pr__nfet_01v8[id]

* decisions: four steady ones before the park, then the 1st, 8th and 64th after
let dec     = vector(7)
let dec[0] = 36
let dec[1] = 37
let dec[2] = 38
let dec[3] = 39
let dec[4] = 120
let dec[5] = 127
let dec[6] = 183
let charge  = vector(28)*0
foreach s 0 1 2 3
  let j = 0
  while j < 7
    let t1 = tfirst + dec[j]*period + delay_e
    if $s > 1
      let t1 = tfirst + ui + dec[j]*period + delay_o
    end
    let t0 = t1 - window
    meas tran qq integ idiff$s from=$&t0 to=$&t1
    let id = 7*$s + j
    let charge[id] = qq
    let j = j + 1
  end
end
let steady  = vector(4)*0
let moved   = vector(12)*0
let d = 0
while d < 4
  let id = 7*d
  let steady[d] = (charge[id] + charge[id + 1] + charge[id + 2] + charge[id + 3])/4
  let j = 0
  while j < 3
    let id = 3*d + j
    let moved[id] = charge[7*d + 4 + j] - steady[d]
    let j = j + 1
  end
  let d = d + 1
end
let qcode = (steady[0] - steady[1])/38
if qcode le 0
  echo "error: DAC charge does not rise with the code"
  let failed = 1
end

* steps: decisions 1 to 8 after each step against the last four of the phase
let stepq   = vector(16)*0
let final   = vector(2)*0
let first   = vector(2)
let first[0] = nb + 24
let first[1] = nb + 52
let last    = vector(2)
let last[0] = nb + 48
let last[1] = nb + 72
let j = 0
while j < 2
  let k = 0
  while k < 4
    let t1 = tfirst + (last[j] + k)*period + delay_e
    let t0 = t1 - window
    meas tran qq integ idiff0 from=$&t0 to=$&t1
    let final[j] = final[j] + qq/4
    let k = k + 1
  end
  let k = 0
  while k < 8
    let t1 = tfirst + (first[j] + k)*period + delay_e
    let t0 = t1 - window
    meas tran qq integ idiff0 from=$&t0 to=$&t1
    let id = 8*j + k
    let stepq[id] = qq - final[j]
    let k = k + 1
  end
  let j = j + 1
end

* mirror gate during the eight decisions after each step
let gatemax = 0
let j = 0
while j < 2
  let t = tfirst + (last[j] + 3)*period
  meas tran vgfinal find v(xdac0.vg) at=$&t
  let t0 = tfirst + (first[j] - 1)*period + 0.4e-9
  let t1 = tfirst + (first[j] + 8)*period
  meas tran vgmax max v(xdac0.vg) from=$&t0 to=$&t1
  meas tran vgmin min v(xdac0.vg) from=$&t0 to=$&t1
  if vgmax - vgfinal > gatemax
    let gatemax = vgmax - vgfinal
  end
  if vgfinal - vgmin > gatemax
    let gatemax = vgfinal - vgmin
  end
  let j = j + 1
end

* ------------------------------------------------------------------------------
* reset level, kickback and resolve time at codes 0, 63 and 32
* ------------------------------------------------------------------------------
* The reset level is the lower integrating node of slicer 0 50 ps before its
* edge and the kickback the largest drop of din across its 25 ohm over an
* evaluation, both at the last decision of the phase with din at vcm. The resolve time runs
* from the clock edge to the latch output for 20 mV beyond the threshold,
* after a decision 100 mV the other way.
let quiet   = vector(3)
let quiet[0] = nb + 23
let quiet[1] = nb + 51
let quiet[2] = nb + 97
let reset   = vector(3)*0
let kick    = vector(3)*0
let resolve = vector(3)*0
let j = 0
while j < 3
  let t = tfirst + quiet[j]*period + delay_e - 50e-12
  meas tran vp find v(inj_p0) at=$&t
  meas tran vn find v(inj_n0) at=$&t
  let reset[j] = vddv - vp
  if vn < vp
    let reset[j] = vddv - vn
  end
  let t0 = t - 0.1e-9
  let t1 = t + 1.15e-9
  let kickv = v(din_src) - v(din)
  meas tran kmax max kickv from=$&t0 to=$&t1
  meas tran kmin min kickv from=$&t0 to=$&t1
  let kick[j] = kmax
  if -kmin > kmax
    let kick[j] = -kmin
  end
  foreach r 11 13
    let slot = 14*j + $r
    let t0 = tfirst + slotn[slot]*period + delay_e
    let t1 = t0 + 0.9e-9
    let rt = -1
    meas tran rt when v(s0)=$&half cross=1 td=$&t0
    if rt < t0 or rt > t1
      echo "error: slicer 0 did not resolve slot $&slot"
      let failed = 1
    end
    if rt - t0 > resolve[j]
      let resolve[j] = rt - t0
    end
  end
  if found[j] - lo[j] > 0.001 or hi[j] - found[j] > 0.001
    echo "error: threshold search $&j did not converge"
    let failed = 1
  end
  let j = j + 1
end
if found[0] < vcm - 0.549 or found[0] > vcm - 0.031
  echo "error: threshold at code 0 at the edge of its bracket"
  let failed = 1
end
if found[1] < vcm + 0.031 or found[1] > vcm + 0.549
  echo "error: threshold at code 63 at the edge of its bracket"
  let failed = 1
end
if abs(found[2] - vcm) > 0.049
  echo "error: threshold at code 32 at the edge of its bracket"
  let failed = 1
end

* ------------------------------------------------------------------------------
* report
* ------------------------------------------------------------------------------
if failed > 0
  echo "error: DAC deck failed, figures withheld"
  quit 1
end
let part = 1e15*qcode
echo "dac_charge_per_code_fc = $&part"
let part = 1e15*moved[0]
echo "park_even_52_1_fc = $&part"
let part = 1e15*moved[3]
echo "park_even_14_1_fc = $&part"
let part = 1e15*moved[6]
echo "park_odd_52_1_fc = $&part"
let part = 1e15*moved[9]
echo "park_odd_32_1_fc = $&part"
let part = 1e15*moved[1]
echo "park_even_52_8_fc = $&part"
let part = 1e15*moved[4]
echo "park_even_14_8_fc = $&part"
let part = 1e15*moved[7]
echo "park_odd_52_8_fc = $&part"
let part = 1e15*moved[10]
echo "park_odd_32_8_fc = $&part"
let part = 1e15*moved[2]
echo "park_even_52_64_fc = $&part"
let part = 1e15*moved[5]
echo "park_even_14_64_fc = $&part"
let part = 1e15*moved[8]
echo "park_odd_52_64_fc = $&part"
let part = 1e15*moved[11]
echo "park_odd_32_64_fc = $&part"
let part = 1e15*stepq[0]
echo "step_up_1_fc = $&part"
let part = 1e15*stepq[8]
echo "step_down_1_fc = $&part"
let part = 1e15*stepq[1]
echo "step_up_2_fc = $&part"
let part = 1e15*stepq[9]
echo "step_down_2_fc = $&part"
let part = 1e15*stepq[2]
echo "step_up_3_fc = $&part"
let part = 1e15*stepq[10]
echo "step_down_3_fc = $&part"
let part = 1e15*stepq[3]
echo "step_up_4_fc = $&part"
let part = 1e15*stepq[11]
echo "step_down_4_fc = $&part"
let part = 1e15*stepq[4]
echo "step_up_5_fc = $&part"
let part = 1e15*stepq[12]
echo "step_down_5_fc = $&part"
let part = 1e15*stepq[5]
echo "step_up_6_fc = $&part"
let part = 1e15*stepq[13]
echo "step_down_6_fc = $&part"
let part = 1e15*stepq[6]
echo "step_up_7_fc = $&part"
let part = 1e15*stepq[14]
echo "step_down_7_fc = $&part"
let part = 1e15*stepq[7]
echo "step_up_8_fc = $&part"
let part = 1e15*stepq[15]
echo "step_down_8_fc = $&part"
let part = 1000*gatemax
echo "step_gate_mv = $&part"
let part = 1000*reset[0]
echo "reset_0_mv = $&part"
let part = 1000*kick[0]
echo "kick_0_mv = $&part"
let part = 1e12*resolve[0]
echo "resolve_0_ps = $&part"
let part = 1000*(found[0] - vcm)
echo "dac_threshold_0_mv = $&part"
let part = 1000*reset[1]
echo "reset_63_mv = $&part"
let part = 1000*kick[1]
echo "kick_63_mv = $&part"
let part = 1e12*resolve[1]
echo "resolve_63_ps = $&part"
let part = 1000*(found[1] - vcm)
echo "dac_threshold_63_mv = $&part"
let part = 1000*reset[2]
echo "reset_32_mv = $&part"
let part = 1000*kick[2]
echo "kick_32_mv = $&part"
let part = 1e12*resolve[2]
echo "resolve_32_ps = $&part"
let part = 1000*(found[2] - vcm)
echo "dac_threshold_32_mv = $&part"
let part = bend[0]
echo "bend_0_codes = $&part"
let part = bend[8]
echo "bend_8_codes = $&part"
let part = bend[56]
echo "bend_56_codes = $&part"
let part = bend[63]
echo "bend_63_codes = $&part"
let part = 1000*satmin
echo "sat_margin_mv = $&part"
let part = 1e6*common[32]
echo "dac_common_ua = $&part"
let part = 1e6*dcstep
echo "dac_step_ua = $&part"
echo "dac_points = $&npoints"
quit 0
.endc
.end
