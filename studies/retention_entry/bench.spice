* trimode_hdr_1 stand-in with its rated unit block and two kit dfxtp_1 in place of dff_1
.include inv_1.spice
.include trimode_hdr_1.spice
.include unit_block.spice

VDD VDD 0 {vdd}
VGND VGND 0 0
XHEADER DROWSY SLEEP VDD VGND VPWR standin_trimode_hdr_1
XBLOCK VGND VPWR standin_unit_block
XFF0 CLK D0 VGND VGND VPWR VPWR Q0 sky130_fd_sc_hd__dfxtp_1
XFF1 CLK D1 VGND VGND VPWR VPWR Q1 sky130_fd_sc_hd__dfxtp_1
CQ0 Q0 VGND 2f
CQ1 Q1 VGND 2f
