* DC points of both headers of one library with their rated blocks: the drowsy level and the drop at the rated current
.include kit.spice
.include cells.spice
.options noinit
* gmin 1e-15, since the default 1e-12 S adds 1.8 pA a junction at 1.8 V
.options gmin=1e-15

VGND VGND 0 0
VSLEEP SLEEP 0 dc {vdd}
VDROWSY DROWSY 0 dc {vdd}

* each header on a VDD source of its own, and an ammeter from MS's drain into the block
VDD1 VDD1 0 {vdd}
XHDR1 DROWSY SLEEP VDD1 VGND HEADER1 header_1
VRAIL1 HEADER1 VPWR1 0
XUNIT1 VGND VPWR1 standin_unit_block
IACTIVE1 VPWR1 VGND dc 0

VDD4 VDD4 0 {vdd}
XHDR4 DROWSY SLEEP VDD4 VGND HEADER4 header_4
VRAIL4 HEADER4 VPWR4 0
XUNIT4A VGND VPWR4 standin_unit_block
XUNIT4B VGND VPWR4 standin_unit_block
XUNIT4C VGND VPWR4 standin_unit_block
XUNIT4D VGND VPWR4 standin_unit_block
IACTIVE4 VPWR4 VGND dc 0

.control
op
let vddv = v(VDD1)
let level1 = v(VPWR1)
let level4 = v(VPWR4)
let block1 = i(VRAIL1)
let block4 = i(VRAIL4)
let gs_offset1 = v(XHDR1.GS) - v(VPWR1)
let gs_offset4 = v(XHDR4.GS) - v(VPWR4)
echo drowsy_level1 = $&level1
echo drowsy_level4 = $&level4
echo block_current1 = $&block1
echo block_current4 = $&block4
echo gs_offset1 = $&gs_offset1
echo gs_offset4 = $&gs_offset4
set vddv = $&vddv
alter VSLEEP dc = 0
alter VDROWSY dc = 0
alter IACTIVE1 dc = 100u
alter IACTIVE4 dc = 400u
op
let drop1 = $vddv - v(VPWR1)
let drop4 = $vddv - v(VPWR4)
echo active_drop1 = $&drop1
echo active_drop4 = $&drop4
alter IACTIVE1 dc = 0
alter IACTIVE4 dc = 0
alter VSLEEP dc = $vddv
op
let sleep1 = v(VPWR1)
let sleep4 = v(VPWR4)
echo sleep_level1 = $&sleep1
echo sleep_level4 = $&sleep4
.endc
.end
