retention bench of two gt12 dff_1 on trimode_hdr_1 with its rated block, written by build/venv/bin/python benches/write_benches.py
* gmin 1e-15, since the default 1e-12 S adds 1.8 pA a junction at 1.8 V
* gear, since the trapezoidal rule rings from step to step at the long steps of a hold
.options gmin=1e-15 method=gear
* seed the slave latches at the written data for the DC points, since one solved from nothing leaves a
* latch at its metastable point with crowbar current on VPWR. The first write overwrites the seed.
.nodeset v(XFF0.SB)=0 v(XFF0.S)={vdd} v(XFF1.SB)={vdd} v(XFF1.S)=0
VGND VGND 0 0
* the first edge writes 1 into XFF0 and 0 into XFF1, the second 0 and 1, and CLK then stays low
VCLK CLK 0 pwl(0 0 2e-09 0 2.1e-09 {vdd} 4e-09 {vdd} 4.1e-09 0 8e-09 0 8.1e-09 {vdd} 1e-08 {vdd} 1.01e-08 0)
* D goes to the complement of the stored bit before the wake
VD0 D0 0 pwl(0 {vdd} 5e-09 {vdd} 5.1e-09 0 0.01075198 0 0.0107519801 {vdd})
VD1 D1 0 pwl(0 0 5e-09 0 5.1e-09 {vdd} 0.01075198 {vdd} 0.0107519801 0)
VDROWSY DROWSY 0 pwl(0 0 2e-08 0 2.01e-08 {vdd} 0.01075205 {vdd} 0.0107520501 0)
VSLEEP SLEEP 0 pwl(0 0 3e-08 0 3.01e-08 {vdd} 0.01075203 {vdd} 0.0107520301 0)
VDD_HDR1 VDD_HDR1 0 {vdd}
XHDR1 DROWSY SLEEP VDD_HDR1 VGND VPWR_HDR1 sky130_gt_sc_gt12__trimode_hdr_1
* unit block 0: half of the inputs at VPWR, half at VGND
XBLOCK1_0_0 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_0 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_1 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_1 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_2 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_2 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_3 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_3 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_4 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_4 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_5 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_5 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_6 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_6 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_7 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_7 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_8 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_8 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_9 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_9 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_10 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_10 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_11 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_11 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_12 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_12 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_13 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_13 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_14 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_14 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_15 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_15 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_16 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_16 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_17 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_17 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_18 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_18 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_19 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_19 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_20 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_20 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_21 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_21 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_22 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_22 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_23 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_23 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_24 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_24 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_25 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_25 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_26 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_26 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_27 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_27 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_28 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_28 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_29 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_29 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_30 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_30 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_31 VPWR_HDR1 VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_31 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_32 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_32 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_33 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_33 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_34 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_34 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_35 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_35 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_36 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_36 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_37 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_37 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_38 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_38 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_39 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_39 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_40 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_40 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_41 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_41 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_42 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_42 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_43 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_43 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_44 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_44 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_45 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_45 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_46 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_46 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_47 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_47 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_48 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_48 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_49 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_49 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_50 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_50 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_51 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_51 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_52 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_52 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_53 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_53 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_54 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_54 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_55 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_55 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_56 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_56 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_57 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_57 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_58 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_58 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_59 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_59 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_60 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_60 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_61 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_61 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_62 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_62 sky130_gt_sc_gt12__inv_1
XBLOCK1_0_63 VGND VGND VGND VPWR_HDR1 VPWR_HDR1 BLOCK1_0_63 sky130_gt_sc_gt12__inv_1
CRAIL1_0 VPWR_HDR1 VGND 0.25p
* the flops under test on the header's VPWR
XFF0 CLK D0 VGND VGND VPWR_HDR1 VPWR_HDR1 Q0 sky130_gt_sc_gt12__dff_1
CQ0 Q0 VGND 2f
XFF1 CLK D1 VGND VGND VPWR_HDR1 VPWR_HDR1 Q1 sky130_gt_sc_gt12__dff_1
CQ1 Q1 VGND 2f
.control
set num_threads=1
* bound the transient by its accepted steps
stop after 5000
* write, drowsy entry, hold, wake and read, with no nodeset, ic or restart after the write
tran 1e-10 0.01075207 0 1e-05
let last = length(time) - 1
let run_end = time[last]
let steps = length(time)
let vdd_at = v(VDD_HDR1)[0]
meas tran first_q0 find v(Q0) at=4.5e-09
meas tran first_q1 find v(Q1) at=4.5e-09
meas tran second_q0 find v(Q0) at=1.05e-08
meas tran second_q1 find v(Q1) at=1.05e-08
meas tran hold_vpwr find v(VPWR_HDR1) at=0.01075197
meas tran read_q0 find v(Q0) at=0.01075206
meas tran read_q1 find v(Q1) at=0.01075206
set state_plot = $curplot
setplot const
let retention_end = {$state_plot}.run_end
let retention_stop = 0.01075207
let retention_steps = {$state_plot}.steps
let vdd_level = {$state_plot}.vdd_at
let first_q0 = {$state_plot}.first_q0
let first_q1 = {$state_plot}.first_q1
let second_q0 = {$state_plot}.second_q0
let second_q1 = {$state_plot}.second_q1
let read_q0 = {$state_plot}.read_q0
let read_q1 = {$state_plot}.read_q1
let hold_end_vpwr = {$state_plot}.hold_vpwr
* the drowsy DC point, with D at its level in the hold, is only the reference for VPWR
alter @VSLEEP[pwl] = [ 0 $&vdd_level 1 $&vdd_level ]
alter @VDROWSY[pwl] = [ 0 $&vdd_level 1 $&vdd_level ]
alter @VD0[pwl] = [ 0 0 1 0 ]
alter @VD1[pwl] = [ 0 $&vdd_level 1 $&vdd_level ]
op
let drowsy_vpwr = v(VPWR_HDR1)
let latch_sb0 = v(XFF0.SB)
let latch_s0 = v(XFF0.S)
let latch_sb1 = v(XFF1.SB)
let latch_s1 = v(XFF1.S)
set state_plot = $curplot
setplot const
let drowsy_dc_vpwr = {$state_plot}.drowsy_vpwr
let dc_sb0 = {$state_plot}.latch_sb0
let dc_s0 = {$state_plot}.latch_s0
let dc_sb1 = {$state_plot}.latch_sb1
let dc_s1 = {$state_plot}.latch_s1
* retention
if retention_end lt retention_stop * 0.999999
  echo Error: the retention transient stopped after $&retention_steps steps at $&retention_end s before its end at $&retention_stop s
end
echo retention_steps = $&retention_steps
let low = 0.1 * vdd_level
let high = 0.9 * vdd_level
* a write that did not take would leave the read to chance
if (first_q0 lt high) + (first_q1 gt low)
  echo Error: the first write of 1 and 0 left Q0 at $&first_q0 V and Q1 at $&first_q1 V
end
if (second_q0 gt low) + (second_q1 lt high)
  echo Error: the second write of 0 and 1 left Q0 at $&second_q0 V and Q1 at $&second_q1 V
end
let dc_low = 0.1 * drowsy_dc_vpwr
let dc_high = 0.9 * drowsy_dc_vpwr
if (dc_sb0 gt dc_low) + (dc_s0 lt dc_high) + (dc_sb1 lt dc_high) + (dc_s1 gt dc_low)
  echo Error: the drowsy DC point does not hold the written data with SB and S at $&dc_sb0 and $&dc_s0 V in XFF0 and $&dc_sb1 and $&dc_s1 V in XFF1
end
echo drowsy_dc_vpwr = $&drowsy_dc_vpwr
echo hold_end_vpwr = $&hold_end_vpwr
let retention_vpwr_error = 1000 * abs(hold_end_vpwr - drowsy_dc_vpwr)
echo retention_vpwr_error = $&retention_vpwr_error
echo q0_read = $&read_q0
echo q1_read = $&read_q1
let retained = (read_q0 lt low) * (read_q1 gt high)
echo retained = $&retained
.endc
.end
