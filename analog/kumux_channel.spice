.subckt kumux_channel in smp sel en force sense hold vbn vdda vss

* sample switch
* lvt nmos at w/l 100 gives 1.0 kohm at ss, -20 c, 1.7 v with a 0.9 V input, where a regular one gives 9.5 kohm
* pmos at w/l 160 covers the middle of the range, where both halves are weak at ss
XMSN in smp_t hold vss sky130_fd_pr__nfet_01v8_lvt W=15 L=0.15 as=4.35 ad=4.35 ps=30.58 pd=30.58
XMSP in smp_c hold vdda sky130_fd_pr__pfet_01v8 W=24 L=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58

* injection dummies
* half size, so each takes back the channel charge that its switch half leaves on the hold side
XMDN hold smp_c hold vss sky130_fd_pr__nfet_01v8_lvt W=7.5 L=0.15 as=2.18 ad=2.18 ps=15.58 pd=15.58
XMDP hold smp_t hold vdda sky130_fd_pr__pfet_01v8 W=12 L=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58

* hold capacitor
* 2 pF as four 15.8 um units, because the kit's generator draws at most 30 um a side
XCH1 hold vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCH2 hold vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCH3 hold vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCH4 hold vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* source follower in its own p-well
* w*l of 25 um2, above the 10 um2 that holds the threshold sigma to 1.7 mV
XMF vdda hold src src sky130_fd_pr__nfet_01v8_lvt W=50 L=0.5 as=14.5 ad=14.5 ps=100.58 pd=100.58

* standby sink
* one unit mirror device, 10 uA
XMS src vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* force select
* the nmos carries the 200 uA bus load and drops under 40 mV, so the force bus stays above 0.15 V
XMFN src sel_t force vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMFP src sel_c force vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* sense select
* w/l 150 because the nmos sits near threshold at a 0.7 V bus at ss
XMKN src sel_t sense vss sky130_fd_pr__nfet_01v8 W=22.5 L=0.15 as=6.53 ad=6.53 ps=45.58 pd=45.58
XMKP src sel_c sense vdda sky130_fd_pr__pfet_01v8 W=10 L=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58

* sleep tie
* closed while asleep, so every follower source starts the hold from its own input level
* en must rise no later than vbn starts, or a source that fell during sleep kicks its hold node
* lvt nmos because at ss, -20 c a regular pair is too weak to pull a source down 0.4 V in 200 ns
* both gates are reverse biased while open, so the lvt device adds no leakage to the hold node
XMTN src en_c hold vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMTP src en_t hold vdda sky130_fd_pr__pfet_01v8 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* sample drivers
* small first stage, so the standard cell sees one small input
* every pmos here is 0.25 um long because a minimum-length pfet leaks 45 nA/um at ff, 85 c
XMI1N smp_a smp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMI1P smp_a smp vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMI2N smp_t smp_a vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMI2P smp_t smp_a vdda vdda sky130_fd_pr__pfet_01v8 W=6 L=0.25 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMI3N smp_c smp_t vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMI3P smp_c smp_t vdda vdda sky130_fd_pr__pfet_01v8 W=6 L=0.25 as=1.74 ad=1.74 ps=12.58 pd=12.58

* select drivers
XMJ1N sel_a sel vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMJ1P sel_a sel vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMJ2N sel_t sel_a vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMJ2P sel_t sel_a vdda vdda sky130_fd_pr__pfet_01v8 W=9 L=0.25 as=2.61 ad=2.61 ps=18.58 pd=18.58
XMJ3N sel_c sel_t vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMJ3P sel_c sel_t vdda vdda sky130_fd_pr__pfet_01v8 W=6 L=0.25 as=1.74 ad=1.74 ps=12.58 pd=12.58

* enable drivers
XMK1N en_c en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMK1P en_c en vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMK2N en_t en_c vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMK2P en_t en_c vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends kumux_channel
