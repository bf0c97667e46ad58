finch-readeq slicer quad loop deck
* ------------------------------------------------------------------------------
* slicer_loop.sp   Resolve time and DFE loop of the quad
* ------------------------------------------------------------------------------
.include slicer.spice

* ------------------------------------------------------------------------------
* transient
* ------------------------------------------------------------------------------
* A longer step moves the times. 7.5 ps moved the loop slack at fast by
* 6.5 ps, and 10 ps moved the times at typical by up to 3 ps.
.options minbreak=1e-15 klu
.tran 5p 26.8n

* ------------------------------------------------------------------------------
* loads
* ------------------------------------------------------------------------------
* Both deser take the even and odd phases as in the lane, so the mux outputs
* and latch outputs drive their real flops and the loop is timed to the real
* retime edge. Their clocks come from copies of the quad's clock drivers on
* the same sources. With the deser on the quad's own clocks the edges slowed,
* the DAC moved the thresholds further than in the threshold deck, and the
* lower slicers decided 20 mV inputs wrongly at typical.
Rdese    src_e    dese_in  100
Rdeso    src_o    deso_in  100
Xdep1    dese_mid dese_in  vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xden1    dese_mid dese_in  0       0       sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
Xdep2    dese_clk dese_mid vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
Xden2    dese_clk dese_mid 0       0       sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Xdop1    deso_mid deso_in  vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xdon1    deso_mid deso_in  0       0       sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
Xdop2    deso_clk deso_mid vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
Xdon2    deso_clk deso_mid 0       0       sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Cwdese   dese_clk 0  10f   $ wire
Cwdeso   deso_clk 0  10f   $ wire

Vdes     vdd_des  0  {vdd}
* deser_loop is the deser cell without the parts that load no net timed
* here, written into the deck by the bench.
Xdes_e   q_e s1 s0 dese_clk deso_clk qe3 qe2 qe1 qe0 obs1 obs0 rclk200 rclk100 vdd_des 0 deser_loop
Xdes_o   q_o s3 s2 deso_clk dese_clk qo3 qo2 qo1 qo0 obs3 obs2 rclk200_o rclk100_o vdd_des 0 deser_loop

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
alter @vpattern[pwl] = pwl
run
* transient points and CPU time
rusage trantime tranpoints

* supply power over blocks 0 to 7, clock drivers and deser excluded. The DAC
* sink current reaches ground through the slicer precharge devices, so part of
* the DAC power is drawn from the quad's supply.
meas tran energy_quad integ i(vquad) from=1.55n to=21.55n
meas tran energy_dac  integ i(vdac)  from=1.55n to=21.55n
if energy_quad ge 0 or energy_dac ge 0
  echo "error: no supply energy measured"
  let failed = 1
end
let power_uw = -1e6*vddv*(energy_quad + energy_dac)/20e-9
let quad_supply_uw = -1e6*vddv*energy_quad/20e-9
let dac_supply_uw  = -1e6*vddv*energy_dac/20e-9

* DFE loop budget
* The retime flop's setup is taken from the architecture's loop budget at the
* slow corner (60 ps) and is not measured here.
let setup    = 60e-12
let slack    = vector(8)*0
let settle   = vector(8)*0
let retime   = vector(8)*0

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
  let slack[b] = tret - setup - tq
  if tq - tin > muxdata
    let muxdata = tq - tin
  end

  * a case with slack must be retimed correctly
  let rv = -1
  let tread = tret + ui
  if s < 2
    meas tran rv find v(xdes_e.retimed) at=$&tread
  else
    meas tran rv find v(xdes_o.retimed) at=$&tread
  end
  if slack[b] > 0 and (rv > half) ne (up > 0)
    echo "error: retime flop missed the decision of block $&b"
    let failed = 1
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
let loop_slack_ps = 1e12*vecmin(slack)
echo "loop_slack_ps = $&loop_slack_ps"
let part = 1e12*slack[0]
echo "loop_slack_44_up_ps = $&part"
let part = 1e12*slack[1]
echo "loop_slack_44_down_ps = $&part"
let part = 1e12*slack[2]
echo "loop_slack_20_up_ps = $&part"
let part = 1e12*slack[3]
echo "loop_slack_20_down_ps = $&part"
let part = 1e12*slack[4]
echo "loop_slack_39_up_ps = $&part"
let part = 1e12*slack[5]
echo "loop_slack_39_down_ps = $&part"
let part = 1e12*slack[6]
echo "loop_slack_15_up_ps = $&part"
let part = 1e12*slack[7]
echo "loop_slack_15_down_ps = $&part"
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
