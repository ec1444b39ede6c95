kumux settle: falling then rising 0.4 V step between neighbouring channels, 200 ns slots
.param cload=10p
.param fast=0

* the array and the core alone, with smp, the selects and wake driven from sources as the
* sequencer drives them in an awake frame: smp falls at hold, sel_ref and sel0 rise one slot
* later, and each select falls overlap after the next one rises; channel 0 is selected for
* 250 ns, so it has settled before sel1 rises, and slots 1 and 2 last 200 ns each
* the make-before-break overlap of the sequencer's own selects is measured on transistors in
* the frame bench
.param hold=5n slot=50n long=200n edge=1n overlap=0.4n
.param slot1={hold + slot + 250n}
.param slot2={slot1 + long}

* supplies and bench reference
vdda vdda 0 {vdd}
iref vdda iref 10u

* channel 0 and channel 2 at the top of the range, the rest and the reference at the bottom,
* each through 1 kohm
vhigh high 0 1.3
vlow low 0 0.9
r0 high in0 1k
r1 low in1 1k
r2 high in2 1k
r3 low in3 1k
r4 low in4 1k
r5 low in5 1k
r6 low in6 1k
r7 low in7 1k
r8 low in8 1k
r9 low in9 1k
r10 low in10 1k
r11 low in11 1k
r12 low in12 1k
r13 low in13 1k
r14 low in14 1k
r15 low in15 1k
rref low in_ref 1k

* channels and bus loads
xarray in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in_ref
+ smp sel0 sel1 sel2 off off off off off off off off off off off off off sel_ref
+ wake force_sig sense_sig force_ref sense_ref vbn vdda 0 kumux_array

* buffers and bias
xcore sense_sig out_sig out_sig sense_ref out_ref out_ref iref wake fast vbn vdda vdda vdda 0 kumux_core

* adc input and board
cload_sig out_sig 0 {cload}
cload_ref out_ref 0 {cload}

* logic inputs through 100 ohm
* the run starts from the operating point of an awake circuit between frames (wake high,
* smp high, no select on), so the hold comes a few ns in and no supply ramp is needed
voff off 0 0
vwake wake_src 0 {vddd}
vsmp smp_src 0 pwl(0 {vddd} {hold} {vddd} {hold + edge} 0)
vsel_ref sel_ref_src 0 pwl(0 0 {hold + slot} 0 {hold + slot + edge} {vddd})
vsel0 sel0_src 0 pulse(0 {vddd} {hold + slot} {edge} {edge} {slot1 - hold - slot + overlap - edge} 1)
vsel1 sel1_src 0 pulse(0 {vddd} {slot1} {edge} {edge} {long + overlap - edge} 1)
vsel2 sel2_src 0 pwl(0 0 {slot2} 0 {slot2 + edge} {vddd})
rwake wake_src wake 100
vfast fast 0 {fast * vddd}
rsmp smp_src smp 100
rsel_ref sel_ref_src sel_ref 100
rsel0 sel0_src sel0 100
rsel1 sel1_src sel1 100
rsel2 sel2_src sel2 100

.save v(out_sig) v(out_ref) v(sel1) v(sel2)
* to the end of slot 2, slot2 + long
.tran 1n 705n 0 1n
.control
run
write settle.raw
.endc
.end
