strobe path delay from the DQS crossing to clk_e and clk_o
* ------------------------------------------------------------------------------
* strobe_path.sp           DQS crossing to clk_e and clk_o delay
* ------------------------------------------------------------------------------

.param d6=0 d5=0 d4=0 d3=0 d2=0 d1=0 d0=0
.param dqs_cm=1.27 dqs_swing=0.35 dqs_edge=200p

* ------------------------------------------------------------------------------
* bench cells
* ------------------------------------------------------------------------------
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
* supplies and code
* ------------------------------------------------------------------------------
* One supply a block, so each block's power can be read.
vrx     vdd_rx    0  {vdd}
vdelay  vdd_delay 0  {vdd}
vclocks vdd_clk   0  {vdd}

vcode6  code6     0  {vdd*d6}
vcode5  code5     0  {vdd*d5}
vcode4  code4     0  {vdd*d4}
vcode3  code3     0  {vdd*d3}
vcode2  code2     0  {vdd*d2}
vcode1  code1     0  {vdd*d1}
vcode0  code0     0  {vdd*d0}
vck     ck        0  0
vcksel  ck_sel    0  0

* ------------------------------------------------------------------------------
* DQS after the channel
* ------------------------------------------------------------------------------
* Trapezoids with slow edges stand in for the channel output, fed through
* 50 ohm and the 200 fF pad.
vdqst   src_t     0  pulse({dqs_cm-dqs_swing/2} {dqs_cm+dqs_swing/2} 0.2n {dqs_edge} {dqs_edge} {625p-dqs_edge} 1.25n)
vdqsc   src_c     0  pulse({dqs_cm+dqs_swing/2} {dqs_cm-dqs_swing/2} 0.2n {dqs_edge} {dqs_edge} {625p-dqs_edge} 1.25n)
rsrct   src_t     dqs_t  50
rsrcc   src_c     dqs_c  50
cpadt   dqs_t     0  200f
cpadc   dqs_c     0  200f

* ------------------------------------------------------------------------------
* strobe path and loads
* ------------------------------------------------------------------------------
xrx     dqs_t dqs_c ck ck_sel strobe vdd_rx 0 dqs_rx
cwire0  strobe 0 10f                               $ wire, about 80 um
xdelay  strobe out code6 code5 code4 code3 code2 code1 code0 vdd_delay 0 dqs_delay
cwire1  out   0 5f                                 $ wire, about 40 um
xclocks out clk_e clk_o vdd_clk 0 clk_gen

xslice0 clk_e vdd_clk 0 tb_slicer_clock
xslice1 clk_e vdd_clk 0 tb_slicer_clock
xdeser0 clk_e vdd_clk 0 tb_deser_clock
cwire2  clk_e 0 10f                                $ wire, about 80 um
xslice2 clk_o vdd_clk 0 tb_slicer_clock
xslice3 clk_o vdd_clk 0 tb_slicer_clock
xdeser1 clk_o vdd_clk 0 tb_deser_clock
cwire3  clk_o 0 10f                                $ wire, about 80 um

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------
* The second crossings are measured. clk_o starts high, so its second rise
* follows the second falling DQS crossing.
.control
set num_threads=1
option numdgt=7
tran 10p 8n

let mid = 0.5*v(vdd_rx)[0]
let dqs_diff = v(dqs_t) - v(dqs_c)
let dqs_rise = -1
let dqs_fall = -1
let even_rise = -1
let odd_rise = -1
let supply_rx = -1
let supply_delay = -1
let supply_clocks = -1
meas tran dqs_rise  when dqs_diff=0         rise=2
meas tran dqs_fall  when dqs_diff=0         fall=2
meas tran even_rise when v(clk_e)=$&mid     rise=2
meas tran odd_rise  when v(clk_o)=$&mid     rise=2
meas tran supply_rx     avg i(vrx)     from=5n to=7.5n
meas tran supply_delay  avg i(vdelay)  from=5n to=7.5n
meas tran supply_clocks avg i(vclocks) from=5n to=7.5n
if dqs_rise < 0 | dqs_fall < 0 | even_rise < 0 | odd_rise < 0
  echo "strobe_path: measure failed, no figures"
  quit 1
end

let t_rise_ps = 1e12*(even_rise - dqs_rise)
let t_fall_ps = 1e12*(odd_rise - dqs_fall)
let dcd_ps    = t_fall_ps - t_rise_ps
let rx_mw     = -1e3*supply_rx*v(vdd_rx)[0]
let delay_mw  = -1e3*supply_delay*v(vdd_rx)[0]
let clocks_mw = -1e3*supply_clocks*v(vdd_rx)[0]
echo "t_rise_ps = $&t_rise_ps"
echo "t_fall_ps = $&t_fall_ps"
echo "dcd_ps = $&dcd_ps"
echo "rx_mw = $&rx_mw"
echo "delay_mw = $&delay_mw"
echo "clocks_mw = $&clocks_mw"
.endc
.end
