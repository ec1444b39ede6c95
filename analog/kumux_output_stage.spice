.subckt kumux_output_stage gn gp pb out vbn en fast vdda vdda_out vss

* enable inverter
* minimum devices, it only drives the clamp gates
XIP enb en vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIN enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* mode inverter
* minimum devices, it only drives the compensation switches
XFP fastb fast vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XFN fastb fast vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* local pmos bias, 20 uA
* wider than the unit pmos so the tails keep 0.1 V vdsat
XMB pb vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
XMBD pb pb vdda vdda sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16

* n side: replica load at 1/30 of the output device, fed 51.9 uA
* the feed is 3.75 % over 50 uA, which centres Iq between the slow-cold and fast-hot corners
XMRN gn gn vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.3 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58
XMFN gn pb vdda vdda sky130_fd_pr__pfet_01v8 W=103.8 L=0.5 nf=10 as=18.06 ad=15.05 ps=128.04 pd=106.7

* p side: replica load at 1/30 of the output device, fed 51.9 uA, 3.75 % over like the n side
XMRP gp gp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMFP gp vbn vss vss sky130_fd_pr__nfet_01v8 W=20.75 L=1 nf=5 as=3.61 ad=3.61 ps=26.64 pd=26.64

* n gate low clamp
* the reference stack is a 3x replica at 5 uA, 0.14 to 0.19 V under the replica level,
* and the small clamp device adds its own overdrive at the full error amplifier current
XMCS vcn pb vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMCD vcn vcn vrn vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMCR vrn vrn vss vss sky130_fd_pr__nfet_01v8 W=60 L=0.3 nf=6 as=11.6 ad=8.7 ps=82.32 pd=61.74
XMCL vdda vcn gn vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58

* p gate high clamp
* own wells on the stack and the clamp, so both see the same threshold
XMPS vcp vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMPD vcp vcp vrp vrp sky130_fd_pr__pfet_01v8 W=2 L=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMPR vrp vrp vdda vdda sky130_fd_pr__pfet_01v8 W=24 L=0.3 nf=3 as=4.64 ad=4.64 ps=33.16 pd=33.16
XMPL vss vcp gp gp sky130_fd_pr__pfet_01v8 W=20 L=0.3 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58

* output stage, 1.5 mA
* the wide n device keeps vdsat under 0.1 V, so it stays saturated with the output at 0.23 V
* the p device has its own supply pin, so iq can be read as that pin's current
XMN out gn vss vss sky130_fd_pr__nfet_01v8 W=600 L=0.3 nf=60 as=89.9 ad=87 ps=638 pd=617.4
XMP out gp vdda_out vdda_out sky130_fd_pr__pfet_01v8 W=240 L=0.3 nf=30 as=37.12 ad=34.8 ps=265.3 pd=248.7

* split miller compensation, 3 pF each as two 27.3 um units
* 120 ohm is above 1/gmo of either device, so the zero lies in the left half-plane
* top plates on the gates, so the bottom plate's substrate capacitance sits on the driven side
XR1 out m1 vss sky130_fd_pr__res_high_po_5p73 l=0.85
XC1A gn m1 sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XC1B gn m1b sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XR2 out m2 vss sky130_fd_pr__res_high_po_5p73 l=0.85
XC2A gp m2 sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XC2B gp m2b sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3

* 40 mhz mode: units b out, so c1 + c2 is 3 pF, 0.3 of the mode's 10 pF
* the series switch follows the nulling resistor, so its on resistance adds to it; the
* bottom plates sit at the output level, 0.23 to 0.74 V, where an nmos alone conducts
* the free bottom plate is shorted to its own gate, so the unit loads that gate with
* its bottom plate's junctions only, and never with a rail
* the 20 um series switches are 40 to 120 ohm at tt over the output range and 350 ohm at
* its top at ss_cold, which leaves the 20 pF margin higher, not lower
* the shorting switches only hold the free plate's dc level, so they are small
XS1 m1 fastb m1b vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58
XS1S m1b fast gn vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XS2 m2 fastb m2b vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58
XS2S m2b fastb gp vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* power-down
* the larger clamps sit on the output gates, which carry the 3 pF miller capacitors
* and the output devices' gates, and the small ones park bias gates at the rails
XSB pb en vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSN gn enb vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSP gp en vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSCN vcn enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSCP vcp en vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends kumux_output_stage
