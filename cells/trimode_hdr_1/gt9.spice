.subckt sky130_gt_sc_gt9__trimode_hdr_1 DROWSY SLEEP VDD VGND VPWR
*.PININFO DROWSY:I SLEEP:I VDD:I VGND:I VPWR:O
XMS VPWR GS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.47 l=0.15 m=4 $ role=sleep
XMS1 GS SLEEP_B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS2 GS SLEEP_B N VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMD1 N DROWSY_B VPWR VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMD2 N DROWSY VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSP SLEEP_B SLEEP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSN SLEEP_B SLEEP VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDP DROWSY_B DROWSY VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XDN DROWSY_B DROWSY VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
