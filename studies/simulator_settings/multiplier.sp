* four PMOS fingers written as m=4, as ngspice reads them once one instance carries m=
.include kit.spice
.include fingers_as_m.spice
.options noinit

VDD VPWR 0 {vdd}
XSINGLE VPWR 0 0 VPWR VPWR Y1 inv_fingers_as_m
XDOUBLE VPWR 0 0 VPWR VPWR Y2 inv_fingers_as_m m=2

.control
set num_threads=1
op
let single_pmos_m = @m.xsingle.xmp.msky130_fd_pr__pfet_01v8_hvt[m]
let double_pmos_m = @m.xdouble.xmp.msky130_fd_pr__pfet_01v8_hvt[m]
let double_nmos_m = @m.xdouble.xmn.msky130_fd_pr__nfet_01v8[m]
echo single_pmos_m = $&single_pmos_m
echo double_pmos_m = $&double_pmos_m
echo double_nmos_m = $&double_nmos_m
.endc
.end
