.subckt kumux_bias iref en vbn vdda vss

* enable inverter
* minimum devices, it only drives the clamp gate
XIP enb en vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIN enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* reference input and unit nmos diode
* the series switch cuts the iref path asleep, and w 4 keeps its drop small at 10 uA
* the diode is the unit that every nmos mirror copies, w/l 4/1 at 10 uA
XSI vbn en iref vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMN vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* power-down
* small clamp, because it only holds the mirror gates at vss asleep
XSN vbn enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends kumux_bias
