drowsy bench of the gt12 tri-modal headers with their rated blocks, written by build/venv/bin/python benches/write_benches.py
* gmin 1e-15, since the default 1e-12 S adds 1.8 pA a junction at 1.8 V
* gear, since the trapezoidal rule rings from step to step at the long steps of a hold
.options gmin=1e-15 method=gear
VGND VGND 0 0
VSLEEP SLEEP 0 dc 0
VDROWSY DROWSY 0 dc 0
* the corner is told by VDD and the temperature
BTEMPERATURE TEMPERATURE 0 V=temper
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
VDD_HDR4 VDD_HDR4 0 {vdd}
XHDR4 DROWSY SLEEP VDD_HDR4 VGND VPWR_HDR4 sky130_gt_sc_gt12__trimode_hdr_4
* unit block 0: half of the inputs at VPWR, half at VGND
XBLOCK4_0_0 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_0 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_1 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_1 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_2 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_2 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_3 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_3 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_4 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_4 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_5 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_5 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_6 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_6 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_7 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_7 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_8 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_8 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_9 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_9 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_10 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_10 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_11 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_11 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_12 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_12 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_13 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_13 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_14 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_14 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_15 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_15 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_16 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_16 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_17 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_17 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_18 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_18 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_19 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_19 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_20 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_20 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_21 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_21 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_22 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_22 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_23 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_23 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_24 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_24 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_25 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_25 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_26 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_26 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_27 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_27 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_28 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_28 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_29 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_29 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_30 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_30 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_31 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_31 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_32 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_32 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_33 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_33 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_34 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_34 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_35 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_35 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_36 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_36 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_37 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_37 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_38 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_38 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_39 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_39 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_40 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_40 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_41 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_41 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_42 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_42 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_43 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_43 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_44 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_44 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_45 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_45 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_46 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_46 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_47 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_47 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_48 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_48 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_49 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_49 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_50 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_50 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_51 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_51 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_52 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_52 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_53 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_53 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_54 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_54 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_55 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_55 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_56 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_56 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_57 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_57 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_58 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_58 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_59 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_59 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_60 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_60 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_61 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_61 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_62 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_62 sky130_gt_sc_gt12__inv_1
XBLOCK4_0_63 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_0_63 sky130_gt_sc_gt12__inv_1
CRAIL4_0 VPWR_HDR4 VGND 0.25p
* unit block 1: half of the inputs at VPWR, half at VGND
XBLOCK4_1_0 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_0 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_1 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_1 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_2 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_2 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_3 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_3 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_4 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_4 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_5 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_5 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_6 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_6 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_7 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_7 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_8 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_8 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_9 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_9 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_10 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_10 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_11 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_11 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_12 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_12 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_13 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_13 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_14 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_14 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_15 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_15 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_16 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_16 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_17 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_17 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_18 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_18 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_19 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_19 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_20 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_20 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_21 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_21 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_22 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_22 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_23 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_23 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_24 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_24 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_25 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_25 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_26 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_26 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_27 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_27 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_28 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_28 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_29 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_29 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_30 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_30 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_31 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_31 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_32 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_32 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_33 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_33 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_34 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_34 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_35 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_35 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_36 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_36 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_37 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_37 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_38 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_38 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_39 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_39 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_40 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_40 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_41 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_41 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_42 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_42 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_43 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_43 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_44 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_44 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_45 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_45 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_46 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_46 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_47 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_47 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_48 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_48 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_49 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_49 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_50 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_50 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_51 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_51 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_52 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_52 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_53 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_53 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_54 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_54 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_55 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_55 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_56 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_56 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_57 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_57 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_58 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_58 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_59 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_59 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_60 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_60 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_61 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_61 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_62 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_62 sky130_gt_sc_gt12__inv_1
XBLOCK4_1_63 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_1_63 sky130_gt_sc_gt12__inv_1
CRAIL4_1 VPWR_HDR4 VGND 0.25p
* unit block 2: half of the inputs at VPWR, half at VGND
XBLOCK4_2_0 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_0 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_1 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_1 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_2 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_2 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_3 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_3 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_4 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_4 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_5 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_5 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_6 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_6 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_7 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_7 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_8 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_8 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_9 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_9 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_10 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_10 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_11 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_11 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_12 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_12 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_13 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_13 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_14 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_14 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_15 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_15 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_16 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_16 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_17 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_17 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_18 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_18 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_19 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_19 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_20 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_20 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_21 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_21 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_22 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_22 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_23 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_23 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_24 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_24 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_25 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_25 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_26 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_26 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_27 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_27 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_28 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_28 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_29 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_29 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_30 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_30 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_31 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_31 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_32 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_32 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_33 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_33 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_34 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_34 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_35 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_35 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_36 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_36 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_37 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_37 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_38 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_38 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_39 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_39 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_40 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_40 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_41 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_41 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_42 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_42 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_43 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_43 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_44 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_44 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_45 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_45 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_46 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_46 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_47 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_47 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_48 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_48 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_49 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_49 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_50 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_50 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_51 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_51 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_52 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_52 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_53 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_53 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_54 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_54 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_55 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_55 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_56 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_56 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_57 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_57 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_58 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_58 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_59 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_59 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_60 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_60 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_61 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_61 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_62 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_62 sky130_gt_sc_gt12__inv_1
XBLOCK4_2_63 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_2_63 sky130_gt_sc_gt12__inv_1
CRAIL4_2 VPWR_HDR4 VGND 0.25p
* unit block 3: half of the inputs at VPWR, half at VGND
XBLOCK4_3_0 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_0 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_1 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_1 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_2 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_2 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_3 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_3 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_4 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_4 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_5 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_5 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_6 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_6 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_7 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_7 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_8 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_8 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_9 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_9 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_10 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_10 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_11 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_11 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_12 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_12 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_13 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_13 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_14 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_14 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_15 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_15 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_16 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_16 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_17 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_17 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_18 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_18 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_19 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_19 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_20 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_20 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_21 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_21 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_22 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_22 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_23 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_23 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_24 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_24 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_25 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_25 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_26 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_26 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_27 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_27 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_28 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_28 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_29 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_29 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_30 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_30 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_31 VPWR_HDR4 VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_31 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_32 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_32 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_33 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_33 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_34 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_34 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_35 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_35 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_36 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_36 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_37 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_37 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_38 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_38 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_39 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_39 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_40 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_40 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_41 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_41 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_42 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_42 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_43 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_43 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_44 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_44 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_45 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_45 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_46 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_46 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_47 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_47 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_48 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_48 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_49 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_49 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_50 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_50 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_51 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_51 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_52 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_52 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_53 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_53 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_54 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_54 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_55 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_55 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_56 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_56 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_57 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_57 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_58 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_58 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_59 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_59 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_60 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_60 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_61 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_61 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_62 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_62 sky130_gt_sc_gt12__inv_1
XBLOCK4_3_63 VGND VGND VGND VPWR_HDR4 VPWR_HDR4 BLOCK4_3_63 sky130_gt_sc_gt12__inv_1
CRAIL4_3 VPWR_HDR4 VGND 0.25p
* one unclamped always-on receiver on a high output of each block, on a VDD source of its own
.subckt receiver A VDD VGND Y
XP0 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP3 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
VDD_RECEIVER1 VDD_RECEIVER1 0 {vdd}
XRECEIVER1 BLOCK1_0_63 VDD_RECEIVER1 VGND RECEIVED1 receiver
VDD_RECEIVER4 VDD_RECEIVER4 0 {vdd}
XRECEIVER4 BLOCK4_0_63 VDD_RECEIVER4 VGND RECEIVED4 receiver
.control
* bound each transient by its accepted steps
stop after 5000
* active standby: DC point and hold
tran 2e-06 0.001 0 2e-05
let last = length(time) - 1
let hold_end = time[last]
let vdd_at = v(VDD_HDR1)[0]
let temperature_at = v(TEMPERATURE)[0]
let vpwr1 = v(VPWR_HDR1)[0]
let hold1 = abs(v(VPWR_HDR1)[last] - vpwr1)
let gs1 = v(XHDR1.GS)[0]
let supply1 = -i(VDD_HDR1)[0]
let receiver1 = -i(VDD_RECEIVER1)[0]
let vpwr4 = v(VPWR_HDR4)[0]
let hold4 = abs(v(VPWR_HDR4)[last] - vpwr4)
let gs4 = v(XHDR4.GS)[0]
let supply4 = -i(VDD_HDR4)[0]
let receiver4 = -i(VDD_RECEIVER4)[0]
set state_plot = $curplot
setplot const
let s00_end = {$state_plot}.hold_end
let vdd_level = {$state_plot}.vdd_at
let temperature = {$state_plot}.temperature_at
let s00_vpwr1 = {$state_plot}.vpwr1
let s00_hold1 = {$state_plot}.hold1
let s00_gs1 = {$state_plot}.gs1
let s00_supply1 = {$state_plot}.supply1
let s00_receiver1 = {$state_plot}.receiver1
let s00_vpwr4 = {$state_plot}.vpwr4
let s00_hold4 = {$state_plot}.hold4
let s00_gs4 = {$state_plot}.gs4
let s00_supply4 = {$state_plot}.supply4
let s00_receiver4 = {$state_plot}.receiver4
alter VSLEEP dc = $&vdd_level
alter VDROWSY dc = $&vdd_level
* drowsy: DC point and hold
tran 2e-06 0.001 0 2e-05
let last = length(time) - 1
let hold_end = time[last]
let vdd_at = v(VDD_HDR1)[0]
let temperature_at = v(TEMPERATURE)[0]
let vpwr1 = v(VPWR_HDR1)[0]
let hold1 = abs(v(VPWR_HDR1)[last] - vpwr1)
let gs1 = v(XHDR1.GS)[0]
let supply1 = -i(VDD_HDR1)[0]
let receiver1 = -i(VDD_RECEIVER1)[0]
let vpwr4 = v(VPWR_HDR4)[0]
let hold4 = abs(v(VPWR_HDR4)[last] - vpwr4)
let gs4 = v(XHDR4.GS)[0]
let supply4 = -i(VDD_HDR4)[0]
let receiver4 = -i(VDD_RECEIVER4)[0]
set state_plot = $curplot
setplot const
let s11_end = {$state_plot}.hold_end
let s11_vpwr1 = {$state_plot}.vpwr1
let s11_hold1 = {$state_plot}.hold1
let s11_gs1 = {$state_plot}.gs1
let s11_supply1 = {$state_plot}.supply1
let s11_receiver1 = {$state_plot}.receiver1
let s11_vpwr4 = {$state_plot}.vpwr4
let s11_hold4 = {$state_plot}.hold4
let s11_gs4 = {$state_plot}.gs4
let s11_supply4 = {$state_plot}.supply4
let s11_receiver4 = {$state_plot}.receiver4
* levels stated for the corner
let corner_found = 0
if (abs(vdd_level - 1.8) lt 1e-6) * (abs(temperature - 25) lt 1e-6)
  let sleep_max = 0.9
  let drowsy_band = 0.04
  let target1 = 1.5516
  let target4 = 1.5512
  let corner_found = 1
end
if (abs(vdd_level - 1.6) lt 1e-6) * (abs(temperature - 100) lt 1e-6)
  let sleep_max = 0.8
  let drowsy_band = 0.04
  let target1 = 1.3929
  let target4 = 1.3929
  let corner_found = 1
end
if corner_found eq 0
  echo Error: no levels are stated for VDD $&vdd_level V at $&temperature C
end
* holds
if s00_end lt 0.000999999
  echo Error: the standby hold stopped at $&s00_end s, short of 0.001 s
end
let hold_mv = 1000 * s00_hold1
echo standby_hold_mv = $&hold_mv
if hold_mv gt 10
  echo Error: VPWR of trimode_hdr_1 ended the standby hold $&hold_mv mV from its DC point
end
let hold_mv = 1000 * s00_hold4
echo standby_hold_mv = $&hold_mv
if hold_mv gt 10
  echo Error: VPWR of trimode_hdr_4 ended the standby hold $&hold_mv mV from its DC point
end
if s11_end lt 0.000999999
  echo Error: the drowsy hold stopped at $&s11_end s, short of 0.001 s
end
let hold_mv = 1000 * s11_hold1
echo drowsy_hold_mv = $&hold_mv
if hold_mv gt 10
  echo Error: VPWR of trimode_hdr_1 ended the drowsy hold $&hold_mv mV from its DC point
end
let hold_mv = 1000 * s11_hold4
echo drowsy_hold_mv = $&hold_mv
if hold_mv gt 10
  echo Error: VPWR of trimode_hdr_4 ended the drowsy hold $&hold_mv mV from its DC point
end
* supply currents must flow out of VDD
if s00_supply1 le 0
  echo Error: trimode_hdr_1 draws $&s00_supply1 A from VDD in active standby, which is no leakage
end
if s00_supply4 le 0
  echo Error: trimode_hdr_4 draws $&s00_supply4 A from VDD in active standby, which is no leakage
end
if s11_supply1 le 0
  echo Error: trimode_hdr_1 draws $&s11_supply1 A from VDD in drowsy, which is no leakage
end
if s11_supply4 le 0
  echo Error: trimode_hdr_4 draws $&s11_supply4 A from VDD in drowsy, which is no leakage
end
* drowsy level and GS
let drowsy_vpwr = s11_vpwr1
echo drowsy_vpwr = $&drowsy_vpwr
let drowsy_error = 1000 * abs(s11_vpwr1 - target1)
echo drowsy_error = $&drowsy_error
let drowsy_vpwr = s11_vpwr4
echo drowsy_vpwr = $&drowsy_vpwr
let drowsy_error = 1000 * abs(s11_vpwr4 - target4)
echo drowsy_error = $&drowsy_error
let drowsy_gs_offset = 1000 * abs(s11_gs1 - s11_vpwr1)
echo drowsy_gs_offset = $&drowsy_gs_offset
let drowsy_gs_offset = 1000 * abs(s11_gs4 - s11_vpwr4)
echo drowsy_gs_offset = $&drowsy_gs_offset
* savings without aoniso_2, which drowsy_saving needs: the bare block, and one unclamped receiver
let bare_block_saving = 1 - s11_supply1 / s00_supply1
echo bare_block_saving = $&bare_block_saving
let one_receiver_saving = 1 - (s11_supply1 + s11_receiver1) / (s00_supply1 + s00_receiver1)
echo one_receiver_saving = $&one_receiver_saving
let bare_block_saving = 1 - s11_supply4 / s00_supply4
echo bare_block_saving = $&bare_block_saving
let one_receiver_saving = 1 - (s11_supply4 + s11_receiver4) / (s00_supply4 + s00_receiver4)
echo one_receiver_saving = $&one_receiver_saving
.endc
.end
