* retention entry as one transient: write, drowsy entry, hold, wake, read
.include kit.spice
.include bench.spice
.options noinit
* gmin 1e-15, since the default 1e-12 S adds 1.8 pA a junction at 1.8 V
.options gmin=1e-15
* gear, since the trapezoidal rule rings from step to step at the long steps of a hold
.options method=gear

.param hold=6m
.param upset=0
.param tsleep=20n
.param twake={tsleep+hold}
.csparam entry={tsleep}
.csparam tstop={twake+40n}
.csparam hold_end={twake-60n}
.csparam one_ms={tsleep+1m}
.csparam read_at={twake+30n}

* write 0 into XFF0 and 1 into XFF1 on the one clock edge at 2 ns, then park CLK low
VCLK CLK 0 pwl(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0)
VD0 D0 0 pwl(0 0 {twake-50n} 0 {twake-49.9n} {vdd})
VD1 D1 0 pwl(0 {vdd} {twake-50n} {vdd} {twake-49.9n} 0)
VDROWSY DROWSY 0 pwl(0 0 10n 0 10.1n {vdd} {twake+20n} {vdd} {twake+20.1n} 0)
VSLEEP SLEEP 0 pwl(0 0 {tsleep} 0 {tsleep+0.1n} {vdd} {twake} {vdd} {twake+0.1n} 0)

* planted upset: 100 fC pulled out of the stored 1 of XFF1 while VPWR falls
IUPSET XFF1.a_891_413# VGND pulse(0 {upset*100u} {tsleep+50n} 0.1n 0.1n 1n 1)

.control
set num_threads=1
* bound each transient by its accepted steps
stop after 200000
tran 0.1n $&tstop 0 10u
let tend = time[length(time)-1]
if tend lt 0.9999*tstop
  echo run_incomplete = 1
  quit 3
end
let steps = length(time)
echo steps = $&steps

meas tran hold_end_vpwr find v(VPWR) at=$&hold_end
meas tran one_ms_vpwr find v(VPWR) at=$&one_ms
meas tran read_vpwr find v(VPWR) at=$&read_at
meas tran q0_read find v(Q0) at=$&read_at
meas tran q1_read find v(Q1) at=$&read_at
meas tran q1_entry find v(Q1) at=1u

* storage nodes at the end of the write, for the restart deck
meas tran w0_m1 find v(XFF0.a_466_413#) at=8n
meas tran w0_m2 find v(XFF0.a_634_159#) at=8n
meas tran w0_s1 find v(XFF0.a_891_413#) at=8n
meas tran w0_s2 find v(XFF0.a_1059_315#) at=8n
meas tran w1_m1 find v(XFF1.a_466_413#) at=8n
meas tran w1_m2 find v(XFF1.a_634_159#) at=8n
meas tran w1_s1 find v(XFF1.a_891_413#) at=8n
meas tran w1_s2 find v(XFF1.a_1059_315#) at=8n
let vddv = v(VDD)[0]
let retained = (q0_read lt 0.5*vddv) * (q1_read gt 0.5*vddv)
echo retained = $&retained

* drowsy level from the DC point, used only as the reference for settling
alter @VSLEEP[pwl] = [ 0 $&vddv 1 $&vddv ]
alter @VDROWSY[pwl] = [ 0 $&vddv 1 $&vddv ]
op
let vpwr_dc = v(VPWR)
echo vpwr_dc = $&vpwr_dc
let retention_vpwr_error = abs(tran1.hold_end_vpwr - vpwr_dc)
echo retention_vpwr_error = $&retention_vpwr_error
let one_ms_error = abs(tran1.one_ms_vpwr - vpwr_dc)
echo one_ms_error = $&one_ms_error
let settle_level = vpwr_dc + 0.01

* time after SLEEP rises at which VPWR comes within 10 mV of the DC point
setplot tran1
meas tran settle_at when v(VPWR)=$&op1.settle_level fall=1
let settle_time = settle_at - entry
echo settle_time = $&settle_time
.endc
.end
