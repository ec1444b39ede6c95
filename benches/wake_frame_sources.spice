* the array and the core alone, with wake, smp, sel_ref, the selects and valid driven from
* sources at the times at which the sequencer drives them in the first frame after a wake
* (its edges in the frame bench at tt): wake rises at wake_at, smp falls one clock later,
* sel_ref and sel0 one clock after that, and slot 0 starts with valid twelve clocks after the
* hold; every later select rises at the start of its slot and the one before it falls overlap
* later; after slot 15 the selects fall, smp rises and valid falls. the deck sets wake_at and
* supply_ramp and drives src0 to src15 and src_ref
.param clock=50n edge=1n overlap=0.35n
.param hold_at={wake_at + clock}
.param select_at={hold_at + clock}
.param slot0={hold_at + 12 * clock}
.param frame_end={slot0 + 16 * clock}

* analogue supply ramps up from 0 V, as the chip powers up
vdda vdda 0 pwl(0 0 {supply_ramp} {vdd})

* bench reference, gated by wake, losing its current as iref nears vdda
biref vdda iref i = {10u} * min(max(v(wake) / {vddd} * 2 - 0.5, 0), 1)
+ * min(max((v(vdda) - v(iref)) / 0.2, 0), 1)

* shaper outputs through 1 kohm
r0 src0 in0 1k
r1 src1 in1 1k
r2 src2 in2 1k
r3 src3 in3 1k
r4 src4 in4 1k
r5 src5 in5 1k
r6 src6 in6 1k
r7 src7 in7 1k
r8 src8 in8 1k
r9 src9 in9 1k
r10 src10 in10 1k
r11 src11 in11 1k
r12 src12 in12 1k
r13 src13 in13 1k
r14 src14 in14 1k
r15 src15 in15 1k
rref src_ref in_ref 1k

* channels and bus loads, buffers and bias
xarray in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in_ref
+ smp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel_ref
+ wake force_sig sense_sig force_ref sense_ref vbn vdda 0 kumux_array
xcore sense_sig out_sig out_sig sense_ref out_ref out_ref iref wake fast vbn vdda vdda vdda 0 kumux_core

* adc input and board
cload_sig out_sig 0 {cload}
cload_ref out_ref 0 {cload}

* logic inputs through 100 ohm; smp follows the logic supply up while it tracks
vwake wake_src 0 pwl(0 0 {wake_at} 0 {wake_at + edge} {vddd})
vsmp smp_src 0 pwl(0 0 {supply_ramp} {vddd} {hold_at} {vddd} {hold_at + edge} 0
+ {frame_end} 0 {frame_end + edge} {vddd})
vsel_ref sel_ref_src 0 pwl(0 0 {select_at} 0 {select_at + edge} {vddd}
+ {frame_end} {vddd} {frame_end + edge} 0)
vsel0 sel0_src 0 pwl(0 0 {select_at} 0 {select_at + edge} {vddd}
+ {slot0 + clock + overlap} {vddd} {slot0 + clock + overlap + edge} 0)
vsel1 sel1_src 0 pulse(0 {vddd} {slot0 + 1 * clock} {edge} {edge} {clock + overlap - edge} 1)
vsel2 sel2_src 0 pulse(0 {vddd} {slot0 + 2 * clock} {edge} {edge} {clock + overlap - edge} 1)
vsel3 sel3_src 0 pulse(0 {vddd} {slot0 + 3 * clock} {edge} {edge} {clock + overlap - edge} 1)
vsel4 sel4_src 0 pulse(0 {vddd} {slot0 + 4 * clock} {edge} {edge} {clock + overlap - edge} 1)
vsel5 sel5_src 0 pulse(0 {vddd} {slot0 + 5 * clock} {edge} {edge} {clock + overlap - edge} 1)
vsel6 sel6_src 0 pulse(0 {vddd} {slot0 + 6 * clock} {edge} {edge} {clock + overlap - edge} 1)
vsel7 sel7_src 0 pulse(0 {vddd} {slot0 + 7 * clock} {edge} {edge} {clock + overlap - edge} 1)
vsel8 sel8_src 0 pulse(0 {vddd} {slot0 + 8 * clock} {edge} {edge} {clock + overlap - edge} 1)
vsel9 sel9_src 0 pulse(0 {vddd} {slot0 + 9 * clock} {edge} {edge} {clock + overlap - edge} 1)
vsel10 sel10_src 0 pulse(0 {vddd} {slot0 + 10 * clock} {edge} {edge} {clock + overlap - edge} 1)
vsel11 sel11_src 0 pulse(0 {vddd} {slot0 + 11 * clock} {edge} {edge} {clock + overlap - edge} 1)
vsel12 sel12_src 0 pulse(0 {vddd} {slot0 + 12 * clock} {edge} {edge} {clock + overlap - edge} 1)
vsel13 sel13_src 0 pulse(0 {vddd} {slot0 + 13 * clock} {edge} {edge} {clock + overlap - edge} 1)
vsel14 sel14_src 0 pulse(0 {vddd} {slot0 + 14 * clock} {edge} {edge} {clock + overlap - edge} 1)
vsel15 sel15_src 0 pwl(0 0 {slot0 + 15 * clock} 0 {slot0 + 15 * clock + edge} {vddd}
+ {frame_end} {vddd} {frame_end + edge} 0)
* valid marks the slots for the measurement and drives nothing
vvalid valid 0 pwl(0 0 {slot0} 0 {slot0 + edge} {vddd} {frame_end} {vddd} {frame_end + edge} 0)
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
