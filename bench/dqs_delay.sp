dqs_delay code sweep
* ------------------------------------------------------------------------------
* dqs_delay.sp             Code sweep of the DQS delay line
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* bench cells
* ------------------------------------------------------------------------------
.subckt tb_inverter a y vdd vss wn=0.84 wp=1.68
xn      y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
xp      y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
.ends tb_inverter

* StrongARM clock pins: tail NMOS and four reset PMOS
.subckt tb_slicer_clock clk vdd vss
xtail   vss       clk       vss       vss   sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58   nf=1
xreset  vdd       clk       vdd       vdd   sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   nf=1  m=4
.ends tb_slicer_clock

* deser clock pins, about 15 fF
.subckt tb_deser_clock clk vdd vss
xn      vss       clk       vss       vss   sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  ad=0.725   as=0.725   pd=5.58   ps=5.58   nf=1
xp      vdd       clk       vdd       vdd   sky130_fd_pr__pfet_01v8  w=5     l=0.15  ad=1.45    as=1.45    pd=10.58  ps=10.58  nf=1
.ends tb_deser_clock

* ------------------------------------------------------------------------------
* supply, code and clock source
* ------------------------------------------------------------------------------
vsupply vdd       0  {vdd}
vcode6  code6     0  0
vcode5  code5     0  0
vcode4  code4     0  0
vcode3  code3     0  0
vcode2  code2     0  0
vcode1  code1     0  0
vcode0  code0     0  0

* 800 MHz, 40 ps edges, exactly 50 % at mid-rail
vclock  source    0  pulse(0 {vdd} 0.2n 40p 40p 585p 1.25n)
xdrive1 source    drive     vdd 0 tb_inverter  wn=0.84  wp=1.68
xdrive2 drive     in        vdd 0 tb_inverter  wn=0.84  wp=1.68

* ------------------------------------------------------------------------------
* line, clock split and loads
* ------------------------------------------------------------------------------
xdelay  in out code6 code5 code4 code3 code2 code1 code0 vdd 0 dqs_delay
xclocks out clk_e clk_o vdd 0 clk_gen

xslice0 clk_e vdd 0 tb_slicer_clock
xslice1 clk_e vdd 0 tb_slicer_clock
xdeser0 clk_e vdd 0 tb_deser_clock
cwire0  clk_e 0 10f                                $ wire, about 80 um
xslice2 clk_o vdd 0 tb_slicer_clock
xslice3 clk_o vdd 0 tb_slicer_clock
xdeser1 clk_o vdd 0 tb_deser_clock
cwire1  clk_o 0 10f                                $ wire, about 80 um
cwire2  out   0 5f                                 $ wire, about 40 um

* ------------------------------------------------------------------------------
* sweep
* ------------------------------------------------------------------------------
* The second edges are measured. clk_o starts high, so its second rise follows
* the second fall of in. The 10 ps step keeps the step error under 1 ps.
* Each transient stops about 450 ps after the slow corner's second rise of
* clk_o, which comes 15.2 ps later for each code (4.82 ns at code 0), and
* never later than 7 ns. The time points up to the stop are those of a
* longer run, so the figures do not change, and an edge beyond the stop
* fails its measure.
.control
set num_threads=1
option numdgt=7
set wr_vecnames

setplot const
let code_list  = vector(128)
let delay_even = vector(128)
let delay_odd  = vector(128)
let failed = 0
let stop_base  = 5.3e-9
let stop_slope = 15e-12
let stop_most  = 7e-9
let stop = 0
let margin = 1
save v(vdd) v(in) v(clk_e) v(clk_o)

* The code bits move by alter on their sources, so the netlist is parsed
* once for the whole sweep.
let supply = @vsupply[dc]
let code = 0
while code < 128
  let rest = code
  let weight = 64
  let bit = 6
  while bit >= 0
    let level = 0
    if rest >= weight
      let level = supply
      let rest = rest - weight
    end
    alter vcode$&bit dc = $&level
    let weight = weight / 2
    let bit = bit - 1
  end
  let stop = min(stop_most, stop_base + stop_slope*code)
  tran 10p $&stop

  let mid = 0.5*v(vdd)[0]
  let in_rise = -1
  let in_fall = -1
  let even_rise = -1
  let odd_rise = -1
  meas tran in_rise   when v(in)=$&mid    rise=2
  meas tran in_fall   when v(in)=$&mid    fall=2
  meas tran even_rise when v(clk_e)=$&mid rise=2
  meas tran odd_rise  when v(clk_o)=$&mid rise=2
  if in_rise < 0 | in_fall < 0 | even_rise < 0 | odd_rise < 0
    echo "dqs_delay: measure failed at code $&code"
    let failed = 1
  end
  let margin = min(margin, min(stop - odd_rise, stop - even_rise))
  let code_list[code]  = code
  let delay_even[code] = even_rise - in_rise
  let delay_odd[code]  = odd_rise - in_fall
  destroy $curplot
  let code = code + 1
end

* A failed measure keeps its old value, so any failure stops the run here.
if failed > 0
  echo "dqs_delay: sweep incomplete, no figures"
  quit 1
end

let step_even = delay_even[1,127] - delay_even[0,126]
let step_odd  = delay_odd[1,127] - delay_odd[0,126]
let range_ps    = 1e12*min(delay_even[127] - delay_even[0], delay_odd[127] - delay_odd[0])
let max_step_ps = 1e12*max(vecmax(step_even), vecmax(step_odd))
let min_step_ps = 1e12*min(vecmin(step_even), vecmin(step_odd))
let step_typ_ps = range_ps/127
let dcd_ps      = 1e12*vecmax(abs(delay_odd - delay_even))
let delay_even_ps = 1e12*delay_even
let delay_odd_ps  = 1e12*delay_odd
setscale code_list
set wr_singlescale
wrdata dqs_delay_table.txt delay_even_ps delay_odd_ps

echo "range_ps = $&range_ps"
echo "max_step_ps = $&max_step_ps"
echo "min_step_ps = $&min_step_ps"
echo "step_typ_ps = $&step_typ_ps"
echo "dcd_ps = $&dcd_ps"
let stop_margin_ps = 1e12*margin
echo "stop_margin_ps = $&stop_margin_ps"
.endc
.end
