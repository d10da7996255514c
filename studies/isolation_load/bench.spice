* trimode_hdr_1 stand-in and its rated unit block, with one more gated inv_1 driving OUT high to the receivers
.include inv_1.spice
.include trimode_hdr_1.spice
.include unit_block.spice
.include receivers.spice

VDD VDD 0 {vdd}
VGND VGND 0 0
XHEADER DROWSY SLEEP VDD VGND VPWR_HEADER standin_trimode_hdr_1
* MS current into the rail
VMS VPWR_HEADER VPWR 0
XBLOCK VGND VPWR standin_unit_block
XDRIVER VGND VGND VGND VPWR VPWR OUT sky130_gt_sc_gt9__inv_1

* each always-on load on a VDD source of its own, so its current reads apart
VDD_RECEIVER1 VDD_RECEIVER1 0 {vdd}
VDD_RECEIVER2 VDD_RECEIVER2 0 {vdd}
VDD_ISOLATION VDD_ISOLATION 0 {vdd}
XRECEIVER1 OUT VDD_RECEIVER1 VGND RECEIVED1 standin_receiver
XRECEIVER2 OUT VDD_RECEIVER2 VGND RECEIVED2 standin_receiver
* the kit's clamp-low isolation cell, X = A and not SLEEP, stands in for the proposed aoniso_2
XISOLATION OUT SLEEP VGND VGND VDD_ISOLATION VDD_ISOLATION ISOLATED sky130_fd_sc_hd__lpflow_inputiso0p_1
