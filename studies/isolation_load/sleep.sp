* sleep entry with OUT high: VPWR and OUT decay through the receivers' switching point
* currents are taken from 1 ms on, after the edges of SLEEP and of the clamp
.include kit.spice
.include bench.spice
.options noinit
* gmin 1e-15, since the default 1e-12 S adds 1.8 pA a junction at 1.8 V
.options gmin=1e-15
* gear, since the trapezoidal rule rings from step to step at the long steps of a hold
.options method=gear

.param duration=200m
.csparam tstop={duration}
.csparam tmax={duration/2000}
VSLEEP SLEEP 0 pwl(0 0 10n 0 10.1n {vdd})
VDROWSY DROWSY 0 0

.control
set num_threads=1
* bound each transient by its accepted steps
stop after 200000
tran 1n $&tstop 0 $&tmax
let tend = time[length(time)-1]
if tend lt 0.9999*tstop
  echo run_incomplete = 1
  quit 3
end
let steps = length(time)
echo steps = $&steps
let vddv = v(VDD)[0]
let receiver_current = -i(VDD_RECEIVER1)
let isolation_current = -i(VDD_ISOLATION)
let header_current = -i(VDD)
meas tran out_mid_time when v(OUT)=$&vddv/2 fall=1
meas tran false_zero_time when v(RECEIVED1)=$&vddv/2 rise=1
meas tran out_at_false_zero find v(OUT) when v(RECEIVED1)=$&vddv/2 rise=1
meas tran receiver_peak max receiver_current from=1m to=$&tstop
meas tran receiver_charge integ receiver_current from=1m to=$&tstop
meas tran isolation_peak max isolation_current from=1m to=$&tstop
meas tran isolation_charge integ isolation_current from=1m to=$&tstop
meas tran header_end find header_current at=$&tstop
meas tran sleep_end_vpwr find v(VPWR) at=$&tstop
meas tran isolated_end find v(ISOLATED) at=$&tstop
* time the receiver draws more than a tenth of its peak
let crowbar_level = receiver_peak/10
meas tran crowbar_start when receiver_current=$&crowbar_level rise=1 td=1m
meas tran crowbar_end when receiver_current=$&crowbar_level fall=1
let crowbar_time = crowbar_end - crowbar_start
echo crowbar_time = $&crowbar_time
let rail_charge = 0.25p * (vddv - sleep_end_vpwr)
echo rail_charge = $&rail_charge
.endc
.end
