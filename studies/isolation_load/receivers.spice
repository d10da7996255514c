* always-on receiver on VDD: 4 um of hvt PMOS in four fingers over 0.42 um of NMOS
.subckt standin_receiver A VDD VGND Y
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4
XN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
