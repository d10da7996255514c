* an extracted inv_1 in the form that signoff extract writes, written for the tests of input_capacitance.awk
.subckt case_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.52 pd=3.04 as=0.39 ps=2.78 w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.21 pd=1.84 as=0.1554 ps=1.58 w=0.42 l=0.19
Cw0 A VGND 3e-17
Cw1 VNB A 1.5e-16
Cw2 VNB Y 1e-16
.ends case_inv_1
