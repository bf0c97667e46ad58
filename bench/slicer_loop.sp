finch-readeq slicer quad loop deck
* ------------------------------------------------------------------------------
* slicer_loop.sp   Resolve time, DFE loop and retime setup of the quad
* ------------------------------------------------------------------------------
.include slicer.spice

* ------------------------------------------------------------------------------
* transient
* ------------------------------------------------------------------------------
* A longer step moves the times. 7.5 ps moved the loop slack at fast by
* 6.5 ps, and 10 ps moved the times at typical by up to 3 ps.
* Each operating point goes straight to source stepping. Newton and both
* gmin stepping methods failed first on every run of the new DAC, and took
* three quarters of the threshold deck's CPU time for the same solution.
.options minbreak=1e-15 klu noopiter gminsteps=-1
.tran 5p 26.8n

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
let dhigh   = 0.890*vddv
let dlow    = 0.530*vddv
let ui      = 625e-12
let tfirst  = 300e-12
let failed  = 0
let cc      = 0
let bit     = 0
let vb      = 0
let id      = 0
let r       = 0
let value   = 0
let muxdata = 0
let muxsel  = 0
let resolve = vector(8)*0
let energy_quad = 0
let energy_dac  = 0
let power_uw    = 0
let quad_supply_uw = 0
let dac_supply_uw  = 0
let margin  = vector(8)*0
let settle  = vector(8)*0
let retime  = vector(8)*0
let retimed = vector(8)*0
let low10   = 0.1*vddv
let high90  = 0.9*vddv
let t10     = 0
let t90     = 0

* setup search state, slots 0 even rising, 1 even falling, 2 odd rising,
* 3 odd falling
let transition = vector(4)*0
let ramp     = vector(4)*0
let runs     = 14
let resolved = 0
let tsetup   = tfirst + 7*ui + 400e-12
let lo       = vector(4)*0
let hi       = vector(4)*0 + 320e-12
let passmin  = vector(4)*0 + 1
let failmax  = vector(4)*0 - 1
let passes   = vector(4)*0
let fails    = vector(4)*0
let edge     = vector(4)*0
let window   = vector(4)*0
let start    = vector(4)*0
let drive_o  = vector(10)*0
let drive_e  = vector(10)*0
let tstart   = 0
let tend     = 0
let part     = 0
let te       = 0
let tdm      = 0
let qv       = 0
let offset   = 0
let tread    = 0
let slot     = 0
let want     = 0
let run_id   = 0

* thresholds of codes 44, 20, 39 and 15 at 13 to 16, set by the bench
let thr     = vector(17)*0

* Blocks 0 to 7 have four UIs each (even, odd, even, odd) and end on one
* slicer 20 mV from its threshold, after a full-swing bit of the opposite
* value on the same slicer, so its latch must flip. The other half's bit just
* before the test selects the slicer under test in its mux (a one for the
* upper slicers 0 and 2, a zero for the lower slicers 1 and 3), so every
* block also times the DFE loop through that slicer. Block order: slicer 0
* up, 0 down, 1 up, 1 down, 2 up, 2 down, 3 up, 3 down. The codes are the
* trained pairs 32 +/- 12 on the even half and the same pairs shifted by the
* slow corner's -40 mV centre term on the odd half.
let codes = vector(4)*0
let codes[0] = 44
let codes[1] = 20
let codes[2] = 39
let codes[3] = 15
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
alter vrefe dc = $&vcm
alter vrefo dc = $&vcm
alter vlevel dc = 0

* levels per UI: two settling UIs, then the blocks
let level = vector(42)*0 + dlow
let b = 0
while b < 8
  let s = floor(b/2)
  let up = 1 - (b - 2*s)
  let upper = 1 - (s - 2*floor(s/2))
  if up > 0
    let opp  = dlow
    let test = thr[13 + s] + 0.02
  else
    let opp  = dhigh
    let test = thr[13 + s] - 0.02
  end
  let select_level = dlow
  if upper > 0
    let select_level = dhigh
  end
  let u = 2 + 4*b
  let id = u
  let level[id] = opp
  let id = u + 1
  let level[id] = opp
  let id = u + 2
  let level[id] = opp
  let id = u + 3
  let level[id] = opp
  if s < 2
    let id = u + 1
    let level[id] = select_level
    let id = u + 2
  else
    let id = u + 2
    let level[id] = select_level
    let id = u + 3
  end
  let level[id] = test
  let b = b + 1
end

* blocks 8 and 9 hold the even pair split (s0 low, s1 high) and move q_o, so
* q_e follows through the select path
let level[34] = vcm
let level[35] = dhigh
let level[36] = vcm
let level[37] = dlow
let level[38] = vcm
let level[39] = dlow
let level[40] = vcm
let level[41] = dhigh

* UI u is centred on the clock edge tfirst + u*ui, plus about 50 ps of buffer
let pwl = vector(168)*0
let u = 0
while u < 42
  let tb = tfirst + u*ui - ui/2 + 50e-12
  let id = 4*u
  let pwl[id] = tb + 25e-12
  let id = 4*u + 1
  let pwl[id] = level[u]
  let id = 4*u + 2
  let pwl[id] = tb + ui - 25e-12
  let id = 4*u + 3
  let pwl[id] = level[u]
  let u = u + 1
end
let pwl[0] = 0

* ------------------------------------------------------------------------------
* loop run
* ------------------------------------------------------------------------------
alter @vpattern[pwl] = pwl
run

* supply power over blocks 0 to 7, clock drivers and deser excluded. The DAC
* sink current reaches ground through the slicer precharge devices, so part of
* the DAC power is drawn from the quad's supply.
let tstart = tfirst + 2*ui
let tend = tstart + 20e-9
meas tran energy_quad integ i(vquad) from=$&tstart to=$&tend
meas tran energy_dac  integ i(vdac)  from=$&tstart to=$&tend
if energy_quad ge 0 or energy_dac ge 0
  echo "error: no supply energy measured"
  let failed = 1
end
let power_uw = -1e6*vddv*(energy_quad + energy_dac)/20e-9
let quad_supply_uw = -1e6*vddv*energy_quad/20e-9
let dac_supply_uw  = -1e6*vddv*energy_dac/20e-9

* DFE loop, the mux output's last crossing against the retime edge
let b = 0
while b < 8
  let s = floor(b/2)
  let up = 1 - (b - 2*s)
  let u = 2 + 4*b + 2
  if s > 1
    let u = u + 1
  end
  let tedge = tfirst + u*ui
  let tstart = tedge - 100e-12
  let tcheck = tedge + ui - 20e-12
  let tlate = tedge + ui/2
  set slicer = "$&s"

  * resolve, clock to latch output
  let r = -1
  if s < 2
    meas tran r trig v(clk_e) val=$&half rise=1 td=$&tstart targ v(s$slicer) val=$&half cross=1 td=$&tstart
  else
    meas tran r trig v(clk_o) val=$&half rise=1 td=$&tstart targ v(s$slicer) val=$&half cross=1 td=$&tstart
  end
  let value = -1
  meas tran value find v(s$slicer) at=$&tcheck
  let resolve[b] = r
  if value < 0
    echo "error: no decision read in block $&b"
    let failed = 1
  end
  if r < 0 or r > ui
    echo "error: no resolve in block $&b"
    let failed = 1
  end
  if (value > half) ne (up > 0)
    echo "error: wrong decision in block $&b"
    let failed = 1
  end

  * loop, clock to mux output against the retime edge of the real deser
  let tc = -1
  let tret = -1
  let tin = -1
  let tq = -1
  let qv = -1
  if s < 2
    meas tran tc when v(clk_e)=$&half rise=1 td=$&tstart
    meas tran tret when v(xdes_e.late)=$&half rise=1 td=$&tlate
  else
    meas tran tc when v(clk_o)=$&half rise=1 td=$&tstart
    meas tran tret when v(xdes_o.late)=$&half rise=1 td=$&tlate
  end
  if tc < tstart or tret < tlate
    echo "error: no clock or retime edge in block $&b"
    let failed = 1
    let tret = tcheck
  end

  * the selected latch, from the other half's output at the clock edge
  let selv = -1
  if s < 2
    meas tran selv find v(q_o) at=$&tc
    let chosen = 1
    if selv > half
      let chosen = 0
    end
  else
    meas tran selv find v(q_e) at=$&tc
    let chosen = 3
    if selv > half
      let chosen = 2
    end
  end
  if selv < -0.5 or chosen ne s
    echo "error: the mux did not select the slicer under test in block $&b"
    let failed = 1
  end
  set chosen = "$&chosen"
  meas tran tin when v(xquad.sb$chosen)=$&half cross=last from=$&tstart to=$&tret
  if s < 2
    meas tran tq when v(q_e)=$&half cross=last from=$&tstart to=$&tret
    meas tran qv find v(q_e) at=$&tret
  else
    meas tran tq when v(q_o)=$&half cross=last from=$&tstart to=$&tret
    meas tran qv find v(q_o) at=$&tret
  end
  if tin < tstart or tq < tin or qv < -0.5
    echo "error: no mux output edge before the retime edge in block $&b"
    let failed = 1
  end
  if (qv > half) ne (up > 0)
    echo "error: wrong mux output at the retime edge in block $&b"
    let failed = 1
  end
  let settle[b] = tq - tc
  let retime[b] = tret - tc
  let margin[b] = tret - tq
  if tq - tin > muxdata
    let muxdata = tq - tin
  end

  * the retimed bit, judged once the setup is known
  let rv = -1
  let tread = tret + ui
  if s < 2
    meas tran rv find v(xdes_e.retimed) at=$&tread
  else
    meas tran rv find v(xdes_o.retimed) at=$&tread
  end
  let retimed[b] = rv

  * the mux output's 10 to 90 % transition, the data edge of the setup runs
  let t10 = -1
  let t90 = -1
  if s < 2
    meas tran t10 when v(q_e)=$&low10 cross=last from=$&tstart to=$&tret
    meas tran t90 when v(q_e)=$&high90 cross=last from=$&tstart to=$&tret
  else
    meas tran t10 when v(q_o)=$&low10 cross=last from=$&tstart to=$&tret
    meas tran t90 when v(q_o)=$&high90 cross=last from=$&tstart to=$&tret
  end
  if t10 < tstart or t90 < tstart
    echo "error: no whole mux output edge in block $&b"
    let failed = 1
  end
  let slot = 2*floor(s/2) + 1 - up
  if abs(t90 - t10) > transition[slot]
    let transition[slot] = abs(t90 - t10)
  end
  let b = b + 1
end

* select path: q_o moves while s0 and s1 differ
let b = 8
while b < 10
  let tstart = tfirst + (2 + 4*b + 3)*ui - 100e-12
  let tend = tstart + 2*ui
  let tq = -1
  let tsel = -1
  meas tran tsel when v(q_o)=$&half cross=1 td=$&tstart
  meas tran tq when v(q_e)=$&half cross=1 td=$&tstart
  if tsel > tstart and tq > tsel and tq < tend
    if tq - tsel > muxsel
      let muxsel = tq - tsel
    end
  else
    echo "error: q_e did not follow q_o in block $&b"
    let failed = 1
  end
  let b = b + 1
end

* ------------------------------------------------------------------------------
* retime flop setup
* ------------------------------------------------------------------------------
* The word clock flop of each deser is a retime flop of the same cell on the
* same kind of late clock. xdes_o's flop is clocked from clk_e's fall, as the
* even half's retime flops are, and xdes_e's from clk_o's fall, as the odd
* half's. Its data comes from a bench source with a linear edge of the
* slowest 10 to 90 % time that the loop run's mux outputs of that half and
* direction showed, because the setup grows by about 8 ps for each 50 ps of
* data edge. Short runs from the operating point, with din held still, give
* each flop a rising data edge on its second clock edge and a falling one on
* its third, and each of the four is bisected on the offset from the data's
* mid-rail crossing to the clock's. The first edge after the operating point
* is not used: the states in which the flops start moved a setup on it by
* 15 ps at the slow corner. The flop is read 300 ps before its next
* clock edge, about when the shift register takes a retimed bit, because
* near the boundary it resolves slowly and its output load then sets what an
* earlier read sees. Each run places its data edges on the
* clock edges of the run before, and the runs stop once the latest data edge
* missed and the earliest caught lie within 1 ps of each other in every slot. The loop pattern moves these clock edges by up to 14 ps from
* period to period, too far for a search inside the loop run.

* each slot's clock edge is the first flop clock edge after its window opens
let window[0] = tfirst + 3*ui + 50e-12
let window[1] = tfirst + 5*ui + 50e-12
let window[2] = tfirst + 2*ui + 50e-12
let window[3] = tfirst + 4*ui + 50e-12
let edge      = window + 200e-12

destroy all
let ramp = transition/0.8
let slot = 0
while slot < 4
  let part = 1e12*transition[slot]
  echo "mux output 10 to 90 % time of slot $&slot: $&part ps"
  let slot = slot + 1
end
alter @vpattern[pwl] = [ 0 0 1n 0 ]
alter vlevel dc = $&vcm
let run_id = 0
while run_id < runs and resolved < 4
  let start = edge - (lo + hi)/2 - ramp/2
  let drive_o[2] = start[0]
  let drive_o[4] = start[0] + ramp[0]
  let drive_o[5] = vddv
  let drive_o[6] = start[1]
  let drive_o[7] = vddv
  let drive_o[8] = start[1] + ramp[1]
  let drive_e[2] = start[2]
  let drive_e[4] = start[2] + ramp[2]
  let drive_e[5] = vddv
  let drive_e[6] = start[3]
  let drive_e[7] = vddv
  let drive_e[8] = start[3] + ramp[3]
  alter @vprobe_o[pwl] = drive_o
  alter @vprobe_e[pwl] = drive_e
  delete all
  stop when time > $&tsetup
  run

  let slot = 0
  while slot < 4
    if slot < 2
      set clock = xdes_o.late_n
      set flop = xdes_o.word
      set probe = probe_o
    else
      set clock = xdes_e.late_n
      set flop = xdes_e.word
      set probe = probe_e
    end
    let want = 1 - (slot - 2*floor(slot/2))
    let te = -1
    let tdm = -1
    let qv = -1
    let tstart = window[slot]
    meas tran te when v($clock)=$&half rise=1 td=$&tstart
    let tstart = start[slot] - 50e-12
    meas tran tdm when v($probe)=$&half cross=1 td=$&tstart
    let tread = te + 2*ui - 300e-12
    meas tran qv find v($flop) at=$&tread
    if te < window[slot] or tdm < tstart or qv < -0.5
      echo "error: setup run $&run_id has no clock edge, data edge or flop output in slot $&slot"
      let failed = 1
    end
    let offset = te - tdm
    if (want > 0 and qv > 0.8*vddv) or (want eq 0 and qv < 0.2*vddv)
      let passes[slot] = passes[slot] + 1
      if offset < passmin[slot]
        let passmin[slot] = offset
      end
      if offset < hi[slot]
        let hi[slot] = offset
      end
    else
      let fails[slot] = fails[slot] + 1
      if offset > failmax[slot]
        let failmax[slot] = offset
      end
      if offset > lo[slot]
        let lo[slot] = offset
      end
    end
    let edge[slot] = te
    let slot = slot + 1
  end
  let tsetup = vecmax(edge) + 2*ui - 250e-12
  destroy all
  let resolved = 0
  let slot = 0
  while slot < 4
    if abs(passmin[slot] - failmax[slot]) le 1e-12
      let resolved = resolved + 1
    end
    let slot = slot + 1
  end
  let run_id = run_id + 1
end
echo "setup runs: $&run_id"

* transient points of the loop and setup runs
rusage trantime tranpoints

* a case with slack must be retimed correctly
let b = 0
while b < 8
  let s = floor(b/2)
  let up = 1 - (b - 2*s)
  let slot = 2*floor(s/2) + 1 - up
  if margin[b] > passmin[slot] and (retimed[b] > half) ne (up > 0)
    echo "error: retime flop missed the decision of block $&b"
    let failed = 1
  end
  let b = b + 1
end

* ------------------------------------------------------------------------------
* report
* ------------------------------------------------------------------------------
if failed > 0
  echo "error: loop deck failed, figures withheld"
  quit 1
end
let resolve_ps = 1e12*vecmax(resolve)
echo "resolve_ps = $&resolve_ps"
let part = 1e12*resolve[0]
echo "resolve_44_up_ps = $&part"
let part = 1e12*resolve[1]
echo "resolve_44_down_ps = $&part"
let part = 1e12*resolve[2]
echo "resolve_20_up_ps = $&part"
let part = 1e12*resolve[3]
echo "resolve_20_down_ps = $&part"
let part = 1e12*resolve[4]
echo "resolve_39_up_ps = $&part"
let part = 1e12*resolve[5]
echo "resolve_39_down_ps = $&part"
let part = 1e12*resolve[6]
echo "resolve_15_up_ps = $&part"
let part = 1e12*resolve[7]
echo "resolve_15_down_ps = $&part"
let part = 1e12*margin[0]
echo "margin_44_up_ps = $&part"
let part = 1e12*margin[1]
echo "margin_44_down_ps = $&part"
let part = 1e12*margin[2]
echo "margin_20_up_ps = $&part"
let part = 1e12*margin[3]
echo "margin_20_down_ps = $&part"
let part = 1e12*margin[4]
echo "margin_39_up_ps = $&part"
let part = 1e12*margin[5]
echo "margin_39_down_ps = $&part"
let part = 1e12*margin[6]
echo "margin_15_up_ps = $&part"
let part = 1e12*margin[7]
echo "margin_15_down_ps = $&part"

* each slot's earliest data edge caught and latest missed, where the search saw one
let slot = 0
foreach name even_rise_pass_ps even_fall_pass_ps odd_rise_pass_ps odd_fall_pass_ps
  if passes[slot] > 0
    let part = 1e12*passmin[slot]
    echo "setup_$name = $&part"
  end
  let slot = slot + 1
end
let slot = 0
foreach name even_rise_fail_ps even_fall_fail_ps odd_rise_fail_ps odd_fall_fail_ps
  if fails[slot] > 0
    let part = 1e12*failmax[slot]
    echo "setup_$name = $&part"
  end
  let slot = slot + 1
end
let part = 1e12*vecmax(settle)
echo "clock_to_mux_ps = $&part"
let part = 1e12*vecmin(retime)
echo "clock_to_retime_ps = $&part"
let mux_ps = 1e12*muxdata
if muxsel > muxdata
  let mux_ps = 1e12*muxsel
end
echo "mux_ps = $&mux_ps"
let part = 1e12*muxdata
echo "mux_data_ps = $&part"
let part = 1e12*muxsel
echo "mux_select_ps = $&part"
echo "power_uw = $&power_uw"
echo "quad_supply_uw = $&quad_supply_uw"
echo "dac_supply_uw = $&dac_supply_uw"
quit 0
.endc
.end
