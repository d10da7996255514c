* the capacitance of one unit block's own devices on VPWR, without its rated capacitance, over the step of each wake
.include kit.spice
.include cells.spice
.options noinit
* gmin 1e-15, since the default 1e-12 S adds 1.8 pA a junction at 1.8 V
.options gmin=1e-15

* circuit figures of the header, from circuit.sp
.param drowsy_level=1.5
.param sleep_level=0.3
.csparam drowsy_level={drowsy_level}
.csparam sleep_level={sleep_level}
.param target={0.95 * vdd}

VGND VGND 0 0
VDD VDD 0 {vdd}
* each block on a source of its own: held at VPWR of the mode, ramped to 95% of VDD over 1 us, held again
VSLEEPRAIL SLEEPRAIL 0 pwl(0 {sleep_level} 10n {sleep_level} 1010n {target} 1110n {target})
XSLEEP VGND SLEEPRAIL standin_unit_devices
VDROWSYRAIL DROWSYRAIL 0 pwl(0 {drowsy_level} 10n {drowsy_level} 1010n {target} 1110n {target})
XDROWSY VGND DROWSYRAIL standin_unit_devices

.control
op
let target = 0.95 * v(VDD)
set target = $&target
if (drowsy_level le 0) + (sleep_level lt 0) + (drowsy_level ge $target) + (sleep_level ge $target)
  echo Error: the levels of VPWR, $&sleep_level V in sleep and $&drowsy_level V in drowsy, are not inside 0 to $target V
end
* ramp slow enough that the current is charge alone, then read the leakage at the top
tran 1n 1110n 0 1n
meas tran charge_sleep integ i(VSLEEPRAIL) from=10n to=1010n
meas tran charge_drowsy integ i(VDROWSYRAIL) from=10n to=1010n
meas tran leakage_sleep avg i(VSLEEPRAIL) from=1060n to=1110n
meas tran leakage_drowsy avg i(VDROWSYRAIL) from=1060n to=1110n
let block_charge_sleep_fc = -1e15 * charge_sleep
let block_charge_drowsy_fc = -1e15 * charge_drowsy
echo block_charge_sleep_fc = $&block_charge_sleep_fc
echo block_charge_drowsy_fc = $&block_charge_drowsy_fc
if (block_charge_sleep_fc le 0) + (block_charge_drowsy_fc le 0)
  echo Error: the block drew no charge as VPWR rose
end
* leakage over the ramp at most that at the top, which must stay under 1% of the charge
if (1e-6 * abs(leakage_sleep) ge -0.01 * charge_sleep) + (1e-6 * abs(leakage_drowsy) ge -0.01 * charge_drowsy)
  echo Error: the block leaks more than 1% of its charge over the ramp
end
let block_capacitance_sleep_ff = block_charge_sleep_fc / ($target - sleep_level)
let block_capacitance_drowsy_ff = block_charge_drowsy_fc / ($target - drowsy_level)
echo block_capacitance_sleep_ff = $&block_capacitance_sleep_ff
echo block_capacitance_drowsy_ff = $&block_capacitance_drowsy_ff
.endc
.end
