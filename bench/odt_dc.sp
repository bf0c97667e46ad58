odt_dc DC levels and centre of the ODT against the far-end driver
* ------------------------------------------------------------------------------
* odt_dc.sp                ODT against the far-end driver at DC
* ------------------------------------------------------------------------------

.include $ROOT/bench/pod_driver.spice

* ------------------------------------------------------------------------------
* driver calibration
* ------------------------------------------------------------------------------
* The far-end driver is calibrated to 34 ohm, so its leg counts follow the
* corner. The corner is recognised by its supply (1.71 V slow, 1.89 V fast),
* which gives 34 ohm at the three locked corners only. A crossed corner such
* as ff_125C_1v89 gets a driver far from 34 ohm here. The lane and slicer
* benches run this deck with the counts of decks.driver_legs in place of the
* last two lines.
.param legs_slow=91  legs_up_slow=72
.param legs_typ=66   legs_up_typ=60
.param legs_fast=51  legs_up_fast=51
.param legs_drv    = {vdd < 1.75 ? legs_slow    : (vdd > 1.85 ? legs_fast    : legs_typ)}
.param legs_up_drv = {vdd < 1.75 ? legs_up_slow : (vdd > 1.85 ? legs_up_fast : legs_up_typ)}

* ------------------------------------------------------------------------------
* supply and static bits
* ------------------------------------------------------------------------------
vdd      vdd       0         {vdd}
vhigh    one       0         {vdd}
vlow     zero      0         0

* ------------------------------------------------------------------------------
* pad driven low
* ------------------------------------------------------------------------------
xdrv_l   zero      one       pad_low   vdd  0    pod_driver  legs={legs_drv} legs_up={legs_up_drv}
xpad_l   pad_low   din_low   vdd       0         dq_pad
xodt_l   pad_low   zero      vdd       0         odt
xvref_l  vref_e_low  vref_o_low  zero zero zero zero zero  pad_low   vdd  0  vref_gen

* ------------------------------------------------------------------------------
* pad driven high
* ------------------------------------------------------------------------------
xdrv_h   one       one       pad_high  vdd  0    pod_driver  legs={legs_drv} legs_up={legs_up_drv}
xpad_h   pad_high  din_high  vdd       0         dq_pad
xodt_h   pad_high  zero      vdd       0         odt
xvref_h  vref_e_high vref_o_high zero zero zero zero zero  pad_high  vdd  0  vref_gen

* ------------------------------------------------------------------------------
* ODT forced at the centre
* ------------------------------------------------------------------------------
vprobe   pad_probe 0         1.27
xpad_p   pad_probe din_probe vdd       0         dq_pad
xodt_p   pad_probe zero      vdd       0         odt

* ------------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
op
let low_v  = v(pad_low)
let high_v = v(pad_high)
let centre_v = (low_v + high_v)/2
let vref_v = v(vref_e_low)
let centre_error_mv = 1000*(centre_v - vref_v)
set centre = "$&centre_v"
echo "low_v = $&low_v"
echo "high_v = $&high_v"
echo "centre_v = $&centre_v"
echo "vref_v = $&vref_v"
echo "centre_error_mv = $&centre_error_mv"

* ODT resistance is (VDD - pad) over current with the pad forced to the centre
alter vprobe dc = $centre
op
let odt_ohm = (v(vdd) - v(pad_probe))/i(vprobe)
echo "odt_ohm = $&odt_ohm"

* Only operating points are solved, so no transient time point is counted and
* the kit-device time points are zero whatever the transistor count.
echo "time_points = 0"
echo "device_points = 0"
.endc

.end
