kumux offset: every input and the reference at 1.1 V, one awake frame read at 20 MHz
.param cload=10p
.param fast=0

* frame timing
* as in an awake frame of the sequencer, smp falls at hold, sel_ref and sel0 rise one slot
* later, and slot 0 starts after one lead-in slot. each select falls overlap after the next
* one rises
.param hold=5n slot=50n edge=1n overlap=0.4n
.param slot0={hold + 2*slot}

* supplies and bench reference
vdda vdda 0 {vdd}
iref vdda iref 10u

* every channel at the same level through 1 kohm
vlevel level 0 1.1
r0 level in0 1k
r1 level in1 1k
r2 level in2 1k
r3 level in3 1k
r4 level in4 1k
r5 level in5 1k
r6 level in6 1k
r7 level in7 1k
r8 level in8 1k
r9 level in9 1k
r10 level in10 1k
r11 level in11 1k
r12 level in12 1k
r13 level in13 1k
r14 level in14 1k
r15 level in15 1k
rref level in_ref 1k

* channels and bus loads
* mismatch is drawn device by device in the order that ngspice expands them, so a sample
* here is not the draw of the same sample in a deck that holds the sequencer
xarray in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in_ref
+ smp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel_ref
+ wake force_sig sense_sig force_ref sense_ref vbn vdda 0 kumux_array

* buffers and bias
xcore sense_sig out_sig out_sig sense_ref out_ref out_ref iref wake fast vbn vdda vdda vdda 0 kumux_core

* adc input and board
cload_sig out_sig 0 {cload}
cload_ref out_ref 0 {cload}

* logic inputs through 100 ohm
* the run starts from the operating point of an awake circuit between frames (wake high,
* smp high, no select on), so the hold comes a few ns in and no supply ramp is needed
vwake wake_src 0 {vddd}
vsmp smp_src 0 pwl(0 {vddd} {hold} {vddd} {hold + edge} 0)
vsel_ref sel_ref_src 0 pwl(0 0 {hold + slot} 0 {hold + slot + edge} {vddd})
vsel0 sel0_src 0 pulse(0 {vddd} {hold + slot} {edge} {edge} {2*slot + overlap - edge} 1)
vsel1 sel1_src 0 pulse(0 {vddd} {slot0 + 1*slot} {edge} {edge} {slot + overlap - edge} 1)
vsel2 sel2_src 0 pulse(0 {vddd} {slot0 + 2*slot} {edge} {edge} {slot + overlap - edge} 1)
vsel3 sel3_src 0 pulse(0 {vddd} {slot0 + 3*slot} {edge} {edge} {slot + overlap - edge} 1)
vsel4 sel4_src 0 pulse(0 {vddd} {slot0 + 4*slot} {edge} {edge} {slot + overlap - edge} 1)
vsel5 sel5_src 0 pulse(0 {vddd} {slot0 + 5*slot} {edge} {edge} {slot + overlap - edge} 1)
vsel6 sel6_src 0 pulse(0 {vddd} {slot0 + 6*slot} {edge} {edge} {slot + overlap - edge} 1)
vsel7 sel7_src 0 pulse(0 {vddd} {slot0 + 7*slot} {edge} {edge} {slot + overlap - edge} 1)
vsel8 sel8_src 0 pulse(0 {vddd} {slot0 + 8*slot} {edge} {edge} {slot + overlap - edge} 1)
vsel9 sel9_src 0 pulse(0 {vddd} {slot0 + 9*slot} {edge} {edge} {slot + overlap - edge} 1)
vsel10 sel10_src 0 pulse(0 {vddd} {slot0 + 10*slot} {edge} {edge} {slot + overlap - edge} 1)
vsel11 sel11_src 0 pulse(0 {vddd} {slot0 + 11*slot} {edge} {edge} {slot + overlap - edge} 1)
vsel12 sel12_src 0 pulse(0 {vddd} {slot0 + 12*slot} {edge} {edge} {slot + overlap - edge} 1)
vsel13 sel13_src 0 pulse(0 {vddd} {slot0 + 13*slot} {edge} {edge} {slot + overlap - edge} 1)
vsel14 sel14_src 0 pulse(0 {vddd} {slot0 + 14*slot} {edge} {edge} {slot + overlap - edge} 1)
vsel15 sel15_src 0 pwl(0 0 {slot0 + 15*slot} 0 {slot0 + 15*slot + edge} {vddd})
rwake wake_src wake 100
vfast fast 0 {fast * vddd}
rsmp smp_src smp 100
rsel_ref sel_ref_src sel_ref 100
rsel0 sel0_src sel0 100
rsel1 sel1_src sel1 100
rsel2 sel2_src sel2 100
rsel3 sel3_src sel3 100
rsel4 sel4_src sel4 100
rsel5 sel5_src sel5 100
rsel6 sel6_src sel6 100
rsel7 sel7_src sel7 100
rsel8 sel8_src sel8 100
rsel9 sel9_src sel9 100
rsel10 sel10_src sel10 100
rsel11 sel11_src sel11 100
rsel12 sel12_src sel12 100
rsel13 sel13_src sel13 100
rsel14 sel14_src sel14 100
rsel15 sel15_src sel15 100

.save v(out_sig) v(out_ref) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
+ v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15)

* stop 1 ns after the read of slot 15 (slot0 + 15 slot + 35 ns)
* the step is capped at 5 ns: against a 1 ns cap the reads moved under 3 uV (tt sample 6)
* and the run took a fifth fewer iterations
.tran 1n 891n 0 5n
.control
run
write offset.raw
.endc
.end
