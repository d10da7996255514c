* one finger of MS alone: diode-connected in subthreshold, on at a small drop, on across the wake swing, and its gate charge
* MS1 alone: its current into GS as it pulls the gate of MS down on a wake
* the hand calculations of the drowsy level, the drop at the rated current and the wake times use these figures
.include kit.spice
.options noinit
* gmin 1e-15, since the default 1e-12 S adds 1.8 pA a junction at 1.8 V
.options gmin=1e-15

.param width=2.47
.param fingers=4
* circuit figures of the header, from circuit.sp
.param block_current=1e-11
.param drowsy_level=1.5
.param sleep_level=0.3
.param rated_current=100u
.param capacitance=0.25p
* the rated blocks, and the capacitance of one block's own devices over each step, from block.sp
.param blocks=1
.param block_capacitance_sleep=0.1p
.param block_capacitance_drowsy=0.1p
* MS1 of the header, from its schematic
.param pull_width=0.42
.param pull_length=0.15
.csparam width={width}
.csparam fingers={fingers}
.csparam block_current={block_current}
.csparam drowsy_level={drowsy_level}
.csparam sleep_level={sleep_level}
.csparam rated_current={rated_current}
.csparam capacitance={capacitance}
.csparam blocks={blocks}
.csparam block_capacitance_sleep={block_capacitance_sleep}
.csparam block_capacitance_drowsy={block_capacitance_drowsy}
.csparam pull_width={pull_width}
.csparam pull_length={pull_length}

VDD VDD 0 {vdd}
* diode-connected: the gate on the drain, both at VDD less the source-gate voltage
VDIODE DIODE 0 dc 0
XDIODE DIODE DIODE VDD VDD sky130_fd_pr__pfet_01v8_hvt w={width} l=0.15
* on: the gate at VGND, the drain swept
VDRAIN DRAIN 0 dc 0
XON DRAIN 0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w={width} l=0.15
* gate charge: the drain held at VPWR of the mode, the gate ramped from GS of the mode to VGND over 1 us
* in sleep GS sits at VDD, in drowsy at VPWR
VSLEEPDRAIN SLEEPDRAIN 0 dc {sleep_level}
VSLEEPGATE SLEEPGATE 0 pwl(0 {vdd} 10n {vdd} 1010n 0)
XSLEEPGATE SLEEPDRAIN SLEEPGATE VDD VDD sky130_fd_pr__pfet_01v8_hvt w={width} l=0.15
VDROWSYDRAIN DROWSYDRAIN 0 dc {drowsy_level}
VDROWSYGATE DROWSYGATE 0 pwl(0 {drowsy_level} 10n {drowsy_level} 1010n 0)
XDROWSYGATE DROWSYDRAIN DROWSYGATE VDD VDD sky130_fd_pr__pfet_01v8_hvt w={width} l=0.15
* MS1: the gate at VDD, GS swept
VPULL PULL 0 dc 0
XPULL PULL VDD 0 0 sky130_fd_pr__nfet_01v8 w={pull_width} l={pull_length}

.control
op
let vddv = v(VDD)
set vddv = $&vddv
* MS diode-connected at the block's leakage: the source-gate voltage where the fingers carry it
let low = $vddv - 0.6
* stop 50 mV short of VDD, where the current of a diode-connected device vanishes
let high = $vddv - 0.05
dc VDIODE $&low $&high 1m
let source_gate = $vddv - v(DIODE)
let total = fingers * i(VDIODE)
let decade = log10(total)
let wanted = log10(block_current)
meas dc hand_diode_level find v(DIODE) when decade=$&wanted
let hand_drowsy_level = hand_diode_level
echo hand_drowsy_level = $&hand_drowsy_level
let hand_drowsy_error = 1000 * (hand_drowsy_level - drowsy_level)
echo hand_drowsy_error_mv = $&hand_drowsy_error
* subthreshold slope over the 100 mV above the level, for the table
let at_level = $vddv - hand_drowsy_level
meas dc current_at_level find total when source_gate=$&at_level
let above = at_level + 0.1
meas dc current_above find total when source_gate=$&above
let slope = 100 / log10(current_above / current_at_level)
echo subthreshold_mv_per_decade = $&slope

* on-conductance at a 80 mV drop, and the drop at the rated current from it
dc VDRAIN 0 $vddv 1m
let drop_80 = $vddv - 0.08
let total_on = fingers * i(VDRAIN)
meas dc current_80 find total_on at=$&drop_80
let current_80_per_um = current_80 / (fingers * width)
echo current_80mv_per_um = $&current_80_per_um
let hand_drop = 0.08 * rated_current / current_80
echo hand_active_drop = $&hand_drop
let hand_active_vpwr = 1 - hand_drop / $vddv
echo hand_active_vpwr = $&hand_active_vpwr

* wake: the rated capacitance charged over the step to 95% of VDD by MS's current at mid-step
let target = 0.95 * $vddv
let sleep_middle = (sleep_level + target) / 2
let drowsy_middle = (drowsy_level + target) / 2
meas dc sleep_current find total_on at=$&sleep_middle
meas dc drowsy_current find total_on at=$&drowsy_middle
let hand_wake_sleep = 1e9 * capacitance * (target - sleep_level) / sleep_current
let hand_wake_drowsy = 1e9 * capacitance * (target - drowsy_level) / drowsy_current
echo hand_wake_sleep_ns = $&hand_wake_sleep
echo hand_wake_drowsy_ns = $&hand_wake_drowsy
set rail_sleep = $&hand_wake_sleep
set rail_drowsy = $&hand_wake_drowsy
* the same charge with the blocks' own devices beside the rated capacitance
if (blocks lt 1) + (block_capacitance_sleep le 0) + (block_capacitance_drowsy le 0)
  echo Error: $&blocks blocks of $&block_capacitance_sleep F from sleep and $&block_capacitance_drowsy F from drowsy give no block capacitance
end
let loaded_sleep = hand_wake_sleep * (capacitance + blocks * block_capacitance_sleep) / capacitance
let loaded_drowsy = hand_wake_drowsy * (capacitance + blocks * block_capacitance_drowsy) / capacitance
echo hand_loaded_rail_sleep_ns = $&loaded_sleep
echo hand_loaded_rail_drowsy_ns = $&loaded_drowsy
set loaded_sleep = $&loaded_sleep
set loaded_drowsy = $&loaded_drowsy

* the gate of MS over the swing from GS of the mode to VGND
if (drowsy_level le 0) + (drowsy_level ge $vddv) + (sleep_level lt 0) + (sleep_level ge $vddv)
  echo Error: the levels of VPWR, $&sleep_level V in sleep and $&drowsy_level V in drowsy, are not inside 0 to $vddv V
end
* ramp slow enough that the gate current is charge alone: 18 nA at 10 fF, against pA of leakage
tran 1n 1010n 0 1n
meas tran gate_charge_sleep integ i(VSLEEPGATE) from=10n to=1010n
meas tran gate_charge_drowsy integ i(VDROWSYGATE) from=10n to=1010n
if (gate_charge_sleep le 0) + (gate_charge_drowsy le 0)
  echo Error: the gate of MS gave up no charge as it fell
end
let gate_capacitance_sleep = 1e15 * fingers * gate_charge_sleep / $vddv
let gate_capacitance_drowsy = 1e15 * fingers * gate_charge_drowsy / drowsy_level
echo gate_capacitance_sleep_ff = $&gate_capacitance_sleep
echo gate_capacitance_drowsy_ff = $&gate_capacitance_drowsy
set charge_sleep = $&gate_charge_sleep
set charge_drowsy = $&gate_charge_drowsy

* wake with the gate: the gate charge of all fingers drawn by MS1 at the middle of the swing, then the rail charge
dc VPULL 0 $vddv 1m
let pull = -i(VPULL)
let sleep_gate_middle = $vddv / 2
let drowsy_gate_middle = drowsy_level / 2
meas dc pull_sleep_current find pull at=$&sleep_gate_middle
meas dc pull_drowsy_current find pull at=$&drowsy_gate_middle
let gate_sleep = 1e9 * fingers * $charge_sleep / pull_sleep_current
let gate_drowsy = 1e9 * fingers * $charge_drowsy / pull_drowsy_current
echo hand_gate_sleep_ns = $&gate_sleep
echo hand_gate_drowsy_ns = $&gate_drowsy
let gated_wake_sleep = gate_sleep + $rail_sleep
let gated_wake_drowsy = gate_drowsy + $rail_drowsy
echo hand_gated_wake_sleep_ns = $&gated_wake_sleep
echo hand_gated_wake_drowsy_ns = $&gated_wake_drowsy
let loaded_wake_sleep = gate_sleep + $loaded_sleep
let loaded_wake_drowsy = gate_drowsy + $loaded_drowsy
echo hand_loaded_wake_sleep_ns = $&loaded_wake_sleep
echo hand_loaded_wake_drowsy_ns = $&loaded_wake_drowsy
.endc
.end
