* retention as the plan runs it: drowsy from its DC point, nodeset from the write phase
.include kit.spice
.include bench.spice
.options noinit
* gmin 1e-15, since the default 1e-12 S adds 1.8 pA a junction at 1.8 V
.options gmin=1e-15
* gear, since the trapezoidal rule rings from step to step at the long steps of a hold
.options method=gear
.include written.spice

.nodeset v(XFF0.a_466_413#)={w0_m1} v(XFF0.a_634_159#)={w0_m2}
.nodeset v(XFF0.a_891_413#)={w0_s1} v(XFF0.a_1059_315#)={w0_s2}
.nodeset v(XFF1.a_466_413#)={w1_m1} v(XFF1.a_634_159#)={w1_m2}
.nodeset v(XFF1.a_891_413#)={w1_s1} v(XFF1.a_1059_315#)={w1_s2}

* the hold ends at once, its condition being true at time zero
VCLK CLK 0 0
VD0 D0 0 pwl(0 0 50n 0 50.1n {vdd})
VD1 D1 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
VDROWSY DROWSY 0 pwl(0 {vdd} 120n {vdd} 120.1n 0)
VSLEEP SLEEP 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)

.control
set num_threads=1
* bound each transient by its accepted steps
stop after 200000
op
let level = v(VPWR)
set vpwr_dc = $&level
echo vpwr_dc = $vpwr_dc
tran 0.1n 140n
let tend = time[length(time)-1]
if tend lt 0.9999*140n
  echo run_incomplete = 1
  quit 3
end
meas tran hold_start_vpwr find v(VPWR) at=0
meas tran hold_end_vpwr find v(VPWR) at=40n
meas tran q0_read find v(Q0) at=130n
meas tran q1_read find v(Q1) at=130n
let retention_vpwr_error_start = abs(hold_start_vpwr - $vpwr_dc)
echo retention_vpwr_error_start = $&retention_vpwr_error_start
let retention_vpwr_error = abs(hold_end_vpwr - $vpwr_dc)
echo retention_vpwr_error = $&retention_vpwr_error
let vddv = v(VDD)[0]
let retained = (q0_read lt 0.5*vddv) * (q1_read gt 0.5*vddv)
echo retained = $&retained
.endc
.end
