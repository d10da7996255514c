* receiver current against MS in drowsy, from DC points in active standby and drowsy
.include kit.spice
.include bench.spice
.options noinit
* gmin 1e-15, since the default 1e-12 S adds 1.8 pA a junction at 1.8 V
.options gmin=1e-15

VSLEEP SLEEP 0 dc 0
VDROWSY DROWSY 0 dc 0

.control
set num_threads=1
op
let vddv = v(VDD)
let active_vpwr = v(VPWR)
let active_header = -i(VDD)
let active_receiver = -i(VDD_RECEIVER1)
let active_isolation = -i(VDD_ISOLATION)
set active_vpwr = $&active_vpwr
set active_header = $&active_header
set active_receiver = $&active_receiver
set active_isolation = $&active_isolation
set vddv = $&vddv
alter VSLEEP dc = $vddv
alter VDROWSY dc = $vddv
op
let drowsy_vpwr = v(VPWR)
let drowsy_ms = i(VMS)
let drowsy_header = -i(VDD)
let drowsy_receiver = -i(VDD_RECEIVER1)
let drowsy_isolation = -i(VDD_ISOLATION)
let drowsy_source_gate = $vddv - v(VPWR)
let receiver_share = drowsy_receiver / drowsy_ms
let isolation_share = drowsy_isolation / drowsy_ms
let active_total0 = $active_header
let active_total1 = $active_header + $active_receiver
let active_total2 = $active_header + 2*$active_receiver
let drowsy_saving0 = 1 - drowsy_header / active_total0
let drowsy_saving1 = 1 - (drowsy_header + drowsy_receiver) / active_total1
let drowsy_saving2 = 1 - (drowsy_header + 2*drowsy_receiver) / active_total2
let drowsy_current_ratio2 = (drowsy_header + 2*drowsy_receiver) / drowsy_header
let drowsy_saving_isolated = 1 - (drowsy_header + drowsy_isolation) / ($active_header + $active_isolation)
echo active_vpwr = $active_vpwr
echo active_header_current = $active_header
echo active_receiver_current = $active_receiver
echo active_isolation_current = $active_isolation
echo drowsy_vpwr = $&drowsy_vpwr
echo drowsy_source_gate = $&drowsy_source_gate
echo drowsy_ms_current = $&drowsy_ms
echo drowsy_header_current = $&drowsy_header
echo drowsy_receiver_current = $&drowsy_receiver
echo drowsy_isolation_current = $&drowsy_isolation
echo receiver_share = $&receiver_share
echo isolation_share = $&isolation_share
echo drowsy_current_ratio_two_receivers = $&drowsy_current_ratio2
echo drowsy_saving_no_receiver = $&drowsy_saving0
echo drowsy_saving_one_receiver = $&drowsy_saving1
echo drowsy_saving_two_receivers = $&drowsy_saving2
echo drowsy_saving_isolated = $&drowsy_saving_isolated
alter VDROWSY dc = 0
op
let sleep_vpwr = v(VPWR)
echo sleep_vpwr = $&sleep_vpwr
let sleep_receiver = -i(VDD_RECEIVER1)
echo sleep_receiver_current = $&sleep_receiver
.endc
.end
