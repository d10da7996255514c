* the stage of fo4.sp with each inv_1 load replaced by a capacitor of its gate oxide and wiring
.include kit.spice
.include inv_1.spice
.include load.spice
.options noinit
.csparam vddv={vdd}
.csparam input_capv={input_cap}

VDD VPWR 0 {vdd}
VRAMP RAMP 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)

* the input edge from an inv_1 with the three side inputs as capacitors
XSHAPE RAMP 0 0 VPWR VPWR A inv_1
CSIDE A 0 {3*input_cap}

XDUT A 0 0 VPWR VPWR Y inv_1
CLOAD Y 0 {4*input_cap}

.control
set num_threads=1
stop after 50000
tran 1p 5n 0 1p
let half = 0.5*vddv
meas tran lumped_tplh trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
meas tran lumped_tphl trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
let lumped_rise_ps = lumped_tplh*1e12
let lumped_fall_ps = lumped_tphl*1e12
let load_ff = 4*input_capv*1e15
echo lumped_rise_ps = $&lumped_rise_ps
echo lumped_fall_ps = $&lumped_fall_ps
echo load_ff = $&load_ff
.endc
.end
