* inv_1 driving four inv_1 inputs, for one library, corner and netlist
.include kit.spice
.include inv_1.spice
.options noinit

* edges at A start at 1 ns (falling) and 3 ns (rising)
.csparam vddv={vdd}
.csparam rise_start=0.9n
.csparam fall_start=2.9n
.csparam cycle_end=4.9n
.csparam tstop=5n

VDD VPWR 0 {vdd}
VDUT VDUT 0 {vdd}
VRAMP RAMP 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)

* input edge from an inv_1 that drives the device under test and three more inputs
XSHAPE RAMP 0 0 VPWR VPWR A inv_1
XSIDE1 A 0 0 VPWR VPWR SIDE1 inv_1
XSIDE2 A 0 0 VPWR VPWR SIDE2 inv_1
XSIDE3 A 0 0 VPWR VPWR SIDE3 inv_1

* device under test on a supply of its own, so its charge can be read
XDUT A 0 0 VDUT VDUT Y inv_1

* fanout of four behind a sense source
VSENSE Y LOADS 0
XLOAD1 LOADS 0 0 VPWR VPWR OUT1 inv_1
XLOAD2 LOADS 0 0 VPWR VPWR OUT2 inv_1
XLOAD3 LOADS 0 0 VPWR VPWR OUT3 inv_1
XLOAD4 LOADS 0 0 VPWR VPWR OUT4 inv_1

* on-currents with the output held at the far rail
XNMOS_ON VPWR 0 0 VPWR VPWR NDRAIN inv_1
VNDRAIN NDRAIN 0 {vdd}
XPMOS_ON 0 0 0 VPWR VPWR PDRAIN inv_1
VPDRAIN PDRAIN 0 0

.control
set num_threads=1
op
let nmos_on_ua = -i(vndrain)*1e6
let pmos_on_ua = i(vpdrain)*1e6
echo nmos_on_ua = $&nmos_on_ua
echo pmos_on_ua = $&pmos_on_ua

* bound the transient by its accepted steps
stop after 50000
tran 1p $&tstop 0 1p
let half = 0.5*vddv
let low = 0.2*vddv
let high = 0.8*vddv
meas tran tplh trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
meas tran tphl trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
meas tran rise_slew trig v(y) val=$&low rise=1 targ v(y) val=$&high rise=1
meas tran fall_slew trig v(y) val=$&high fall=1 targ v(y) val=$&low fall=1
meas tran input_fall_slew trig v(a) val=$&high fall=1 targ v(a) val=$&low fall=1
meas tran input_rise_slew trig v(a) val=$&low rise=1 targ v(a) val=$&high rise=1
meas tran fanout_charge integ i(vsense) from=$&rise_start to=$&fall_start
meas tran supply_charge integ i(vdut) from=$&rise_start to=$&fall_start
meas tran cycle_charge integ i(vdut) from=$&rise_start to=$&cycle_end

let rise_ps = tplh*1e12
let fall_ps = tphl*1e12
let fo4_skew = abs(tplh - tphl)/(0.5*(tplh + tphl))
let rise_slew_ps = rise_slew*1e12
let fall_slew_ps = fall_slew*1e12
let input_rise_slew_ps = input_rise_slew*1e12
let input_fall_slew_ps = input_fall_slew*1e12
* charges per volt of swing, the supply's with its crowbar current in it
let fanout_ff = fanout_charge/vddv*1e15
let input_ff = fanout_ff/4
let supply_ff = -supply_charge/vddv*1e15
* energy from the supply of the device under test over one rise and one fall of its output
let switching_fj = -cycle_charge*vddv*1e15
echo rise_ps = $&rise_ps
echo fall_ps = $&fall_ps
echo fo4_skew = $&fo4_skew
echo rise_slew_ps = $&rise_slew_ps
echo fall_slew_ps = $&fall_slew_ps
echo input_rise_slew_ps = $&input_rise_slew_ps
echo input_fall_slew_ps = $&input_fall_slew_ps
echo fanout_ff = $&fanout_ff
echo input_ff = $&input_ff
echo supply_ff = $&supply_ff
echo switching_fj = $&switching_fj
.endc
.end
