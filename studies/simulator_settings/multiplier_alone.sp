* four PMOS fingers written as m=4, as ngspice reads them while no instance carries m=
.include kit.spice
.include fingers_as_m.spice
.options noinit

VDD VPWR 0 {vdd}
XSINGLE VPWR 0 0 VPWR VPWR Y1 inv_fingers_as_m

.control
set num_threads=1
op
let alone_pmos_m = @m.xsingle.xmp.msky130_fd_pr__pfet_01v8_hvt[m]
echo alone_pmos_m = $&alone_pmos_m
.endc
.end
