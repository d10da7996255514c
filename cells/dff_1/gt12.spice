.subckt sky130_gt_sc_gt12__dff_1 CLK D VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I VGND:I VNB:I VPB:I VPWR:I Q:O
* clock buffers
XCKNP CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XCKNN CLKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCKPP CLKP CLKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XCKPN CLKP CLKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* master, transparent while CLK is low
XMIP1 MIP D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMIP2 MB CLKP MIP VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMIN2 MB CLKN MIN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMIN1 MIN D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMVP M MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMVN M MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMFP1 MFP M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMFP2 MB CLKN MFP VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMFN2 MB CLKP MFN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMFN1 MFN M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* slave, transparent while CLK is high
XSIP1 SIP MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSIP2 SB CLKN SIP VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSIN2 SB CLKP SIN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSIN1 SIN MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSVP S SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSVN S SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSFP1 SFP S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSFP2 SB CLKP SFP VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSFN2 SB CLKN SFN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSFN1 SFN S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output
XQP Q S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XQN Q S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
