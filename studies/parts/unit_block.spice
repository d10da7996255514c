* rated unit block of trimode_hdr_1, 64 inv_1 on VPWR, half with the input at VPWR and half at VGND
* written as 64 instances, because an m= on any inv_1 instance makes ngspice drop the m=4 of its PMOS
* the rated 100 uA of active current is left out, since it bears only on active_vpwr
.subckt standin_unit_block VGND VPWR
XDEVICES VGND VPWR standin_unit_devices
CRAIL VPWR VGND 0.25p
.ends
* the 64 inv_1 alone, whose own capacitance on VPWR the drowsy target study measures
.subckt standin_unit_devices VGND VPWR
XHIGH0 VPWR VGND VGND VPWR VPWR LOW0 sky130_gt_sc_gt9__inv_1
XHIGH1 VPWR VGND VGND VPWR VPWR LOW1 sky130_gt_sc_gt9__inv_1
XHIGH2 VPWR VGND VGND VPWR VPWR LOW2 sky130_gt_sc_gt9__inv_1
XHIGH3 VPWR VGND VGND VPWR VPWR LOW3 sky130_gt_sc_gt9__inv_1
XHIGH4 VPWR VGND VGND VPWR VPWR LOW4 sky130_gt_sc_gt9__inv_1
XHIGH5 VPWR VGND VGND VPWR VPWR LOW5 sky130_gt_sc_gt9__inv_1
XHIGH6 VPWR VGND VGND VPWR VPWR LOW6 sky130_gt_sc_gt9__inv_1
XHIGH7 VPWR VGND VGND VPWR VPWR LOW7 sky130_gt_sc_gt9__inv_1
XHIGH8 VPWR VGND VGND VPWR VPWR LOW8 sky130_gt_sc_gt9__inv_1
XHIGH9 VPWR VGND VGND VPWR VPWR LOW9 sky130_gt_sc_gt9__inv_1
XHIGH10 VPWR VGND VGND VPWR VPWR LOW10 sky130_gt_sc_gt9__inv_1
XHIGH11 VPWR VGND VGND VPWR VPWR LOW11 sky130_gt_sc_gt9__inv_1
XHIGH12 VPWR VGND VGND VPWR VPWR LOW12 sky130_gt_sc_gt9__inv_1
XHIGH13 VPWR VGND VGND VPWR VPWR LOW13 sky130_gt_sc_gt9__inv_1
XHIGH14 VPWR VGND VGND VPWR VPWR LOW14 sky130_gt_sc_gt9__inv_1
XHIGH15 VPWR VGND VGND VPWR VPWR LOW15 sky130_gt_sc_gt9__inv_1
XHIGH16 VPWR VGND VGND VPWR VPWR LOW16 sky130_gt_sc_gt9__inv_1
XHIGH17 VPWR VGND VGND VPWR VPWR LOW17 sky130_gt_sc_gt9__inv_1
XHIGH18 VPWR VGND VGND VPWR VPWR LOW18 sky130_gt_sc_gt9__inv_1
XHIGH19 VPWR VGND VGND VPWR VPWR LOW19 sky130_gt_sc_gt9__inv_1
XHIGH20 VPWR VGND VGND VPWR VPWR LOW20 sky130_gt_sc_gt9__inv_1
XHIGH21 VPWR VGND VGND VPWR VPWR LOW21 sky130_gt_sc_gt9__inv_1
XHIGH22 VPWR VGND VGND VPWR VPWR LOW22 sky130_gt_sc_gt9__inv_1
XHIGH23 VPWR VGND VGND VPWR VPWR LOW23 sky130_gt_sc_gt9__inv_1
XHIGH24 VPWR VGND VGND VPWR VPWR LOW24 sky130_gt_sc_gt9__inv_1
XHIGH25 VPWR VGND VGND VPWR VPWR LOW25 sky130_gt_sc_gt9__inv_1
XHIGH26 VPWR VGND VGND VPWR VPWR LOW26 sky130_gt_sc_gt9__inv_1
XHIGH27 VPWR VGND VGND VPWR VPWR LOW27 sky130_gt_sc_gt9__inv_1
XHIGH28 VPWR VGND VGND VPWR VPWR LOW28 sky130_gt_sc_gt9__inv_1
XHIGH29 VPWR VGND VGND VPWR VPWR LOW29 sky130_gt_sc_gt9__inv_1
XHIGH30 VPWR VGND VGND VPWR VPWR LOW30 sky130_gt_sc_gt9__inv_1
XHIGH31 VPWR VGND VGND VPWR VPWR LOW31 sky130_gt_sc_gt9__inv_1
XLOW0 VGND VGND VGND VPWR VPWR HIGH0 sky130_gt_sc_gt9__inv_1
XLOW1 VGND VGND VGND VPWR VPWR HIGH1 sky130_gt_sc_gt9__inv_1
XLOW2 VGND VGND VGND VPWR VPWR HIGH2 sky130_gt_sc_gt9__inv_1
XLOW3 VGND VGND VGND VPWR VPWR HIGH3 sky130_gt_sc_gt9__inv_1
XLOW4 VGND VGND VGND VPWR VPWR HIGH4 sky130_gt_sc_gt9__inv_1
XLOW5 VGND VGND VGND VPWR VPWR HIGH5 sky130_gt_sc_gt9__inv_1
XLOW6 VGND VGND VGND VPWR VPWR HIGH6 sky130_gt_sc_gt9__inv_1
XLOW7 VGND VGND VGND VPWR VPWR HIGH7 sky130_gt_sc_gt9__inv_1
XLOW8 VGND VGND VGND VPWR VPWR HIGH8 sky130_gt_sc_gt9__inv_1
XLOW9 VGND VGND VGND VPWR VPWR HIGH9 sky130_gt_sc_gt9__inv_1
XLOW10 VGND VGND VGND VPWR VPWR HIGH10 sky130_gt_sc_gt9__inv_1
XLOW11 VGND VGND VGND VPWR VPWR HIGH11 sky130_gt_sc_gt9__inv_1
XLOW12 VGND VGND VGND VPWR VPWR HIGH12 sky130_gt_sc_gt9__inv_1
XLOW13 VGND VGND VGND VPWR VPWR HIGH13 sky130_gt_sc_gt9__inv_1
XLOW14 VGND VGND VGND VPWR VPWR HIGH14 sky130_gt_sc_gt9__inv_1
XLOW15 VGND VGND VGND VPWR VPWR HIGH15 sky130_gt_sc_gt9__inv_1
XLOW16 VGND VGND VGND VPWR VPWR HIGH16 sky130_gt_sc_gt9__inv_1
XLOW17 VGND VGND VGND VPWR VPWR HIGH17 sky130_gt_sc_gt9__inv_1
XLOW18 VGND VGND VGND VPWR VPWR HIGH18 sky130_gt_sc_gt9__inv_1
XLOW19 VGND VGND VGND VPWR VPWR HIGH19 sky130_gt_sc_gt9__inv_1
XLOW20 VGND VGND VGND VPWR VPWR HIGH20 sky130_gt_sc_gt9__inv_1
XLOW21 VGND VGND VGND VPWR VPWR HIGH21 sky130_gt_sc_gt9__inv_1
XLOW22 VGND VGND VGND VPWR VPWR HIGH22 sky130_gt_sc_gt9__inv_1
XLOW23 VGND VGND VGND VPWR VPWR HIGH23 sky130_gt_sc_gt9__inv_1
XLOW24 VGND VGND VGND VPWR VPWR HIGH24 sky130_gt_sc_gt9__inv_1
XLOW25 VGND VGND VGND VPWR VPWR HIGH25 sky130_gt_sc_gt9__inv_1
XLOW26 VGND VGND VGND VPWR VPWR HIGH26 sky130_gt_sc_gt9__inv_1
XLOW27 VGND VGND VGND VPWR VPWR HIGH27 sky130_gt_sc_gt9__inv_1
XLOW28 VGND VGND VGND VPWR VPWR HIGH28 sky130_gt_sc_gt9__inv_1
XLOW29 VGND VGND VGND VPWR VPWR HIGH29 sky130_gt_sc_gt9__inv_1
XLOW30 VGND VGND VGND VPWR VPWR HIGH30 sky130_gt_sc_gt9__inv_1
XLOW31 VGND VGND VGND VPWR VPWR HIGH31 sky130_gt_sc_gt9__inv_1
.ends
