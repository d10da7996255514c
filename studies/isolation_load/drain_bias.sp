* single pfet_01v8_hvt fingers at the drowsy source-gate voltage: MS's 2.5 um finger as a diode, the receiver's 1 um finger with its drain at 0 V
.include kit.spice
.options noinit
* gmin 1e-15, since the default 1e-12 S adds 1.8 pA a junction at 1.8 V
.options gmin=1e-15

.param source_gate=0.378
VS S 0 {vdd}
VG G 0 {vdd-source_gate}
VDIODE DIODE 0 {vdd-source_gate}
VLOW LOW 0 0
XMS_FINGER DIODE G S S sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15
XRECEIVER_DIODE DIODE G S S sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XRECEIVER_FINGER LOW G S S sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

.control
set num_threads=1
op
let ms_finger = @m.xms_finger.msky130_fd_pr__pfet_01v8_hvt[id]
let receiver_diode = @m.xreceiver_diode.msky130_fd_pr__pfet_01v8_hvt[id]
let receiver_finger = i(VLOW)
echo ms_finger_current = $&ms_finger
echo receiver_finger_diode_current = $&receiver_diode
echo receiver_finger_current = $&receiver_finger
let drain_factor = receiver_finger / receiver_diode
let width_factor = (receiver_diode / 1) / (ms_finger / 2.5)
let share_from_fingers = 4*receiver_finger / (3*ms_finger)
echo drain_factor = $&drain_factor
echo width_factor = $&width_factor
echo share_from_fingers = $&share_from_fingers
.endc
.end
