.subckt kumux_error_amp in fb out bias vdda vss

* tail
* 0.1 V vdsat at 100 uA leaves the pair room at the top of the bus
XMT tail bias vdda vdda sky130_fd_pr__pfet_01v8 W=200 L=0.5 nf=20 as=31.9 ad=29 ps=226.4 pd=205.8

* input pair in its own well
* short channel for low vsg, 50 uA each puts it near weak inversion
XM1 d1 in tail tail sky130_fd_pr__pfet_01v8 W=80 L=0.15 nf=16 as=13.05 ad=11.6 ps=95.22 pd=84.64
XM2 d2 fb tail tail sky130_fd_pr__pfet_01v8 W=80 L=0.15 nf=16 as=13.05 ad=11.6 ps=95.22 pd=84.64

* nmos loads, 1:2 mirrors
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58
XM4 d2 d2 vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58
XM5 d5 d1 vss vss sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=4 as=5.22 ad=3.48 ps=37.74 pd=25.16
XM6 out d2 vss vss sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=4 as=5.22 ad=3.48 ps=37.74 pd=25.16

* pmos mirror
* short for a mirror pole well above the unity-gain frequency
XM7 d5 d5 vdda vdda sky130_fd_pr__pfet_01v8 W=24 L=0.35 nf=2 as=6.96 ad=3.48 ps=49.16 pd=24.58
XM8 out d5 vdda vdda sky130_fd_pr__pfet_01v8 W=24 L=0.35 nf=2 as=6.96 ad=3.48 ps=49.16 pd=24.58

.ends kumux_error_amp
