* schematic-level stand-in for trimode_hdr_1, from the device table of the plan
* MS is 7.5 um as three 2.5 um fingers, about the band across the gt9 island
.subckt standin_trimode_hdr_1 DROWSY SLEEP VDD VGND VPWR
XMS VPWR GS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 m=3
XMS1 GS SLEEP_B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS2 GS SLEEP_B N VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMD1 N DROWSY_B VPWR VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMD2 N DROWSY VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSP SLEEP_B SLEEP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSN SLEEP_B SLEEP VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDP DROWSY_B DROWSY VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XDN DROWSY_B DROWSY VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
