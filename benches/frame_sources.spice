* written by scripts/frame_sources.py; edit the script, not this file
* the array and the core alone, with wake, smp, sel_ref, the selects and valid driven from
* sources at the times at which the sequencer drives them (its edges in the frame bench at tt).
* frame a follows a wake: wake rises at wake_at, smp falls one clock later, sel_ref and sel0
* one clock after that, and slot 0 starts with valid lead clocks after the hold. frame b is an
* awake frame after the least tracking between frames, two clocks, and slot 0 starts two clocks
* after its hold. frame c reads the same inputs again with slots of reread. every later select
* rises at the start of its slot and the one before it falls overlap later; after slot 15 the
* selects fall, smp rises and valid falls. trig marks the trigger that the capturing edge 25 ns
* later takes, and drives nothing. the deck sets supply_start, supply_ramp, wake_at, clock,
* lead and reread, and drives src0 to src15 and src_ref
.param edge=1n overlap=0.35n track=2
.param hold_a={wake_at + clock}
.param select_a={hold_a + clock}
.param slot_a={hold_a + lead * clock}
.param end_a={slot_a + 16 * clock}
.param hold_b={end_a + track * clock}
.param select_b={hold_b + clock}
.param slot_b={hold_b + 2 * clock}
.param end_b={slot_b + 16 * clock}
.param hold_c={end_b + track * reread}
.param select_c={hold_c + reread}
.param slot_c={hold_c + 2 * reread}
.param end_c={slot_c + 16 * reread}

* analogue supply
vdda vdda 0 pwl(0 {supply_start * vdd} {supply_ramp} {vdd})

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
xcore sense_sig out_sig out_sig sense_ref out_ref out_ref iref wake fast vbn vdda vdda vdda 0
+ kumux_core

* adc input and board
cload_sig out_sig 0 {cload}
cload_ref out_ref 0 {cload}

* static mode pin
vfast fast 0 {fast * vddd}

* logic inputs through 100 ohm; smp follows the logic supply up while it tracks
vwake wake_src 0 pwl(0 0 {wake_at} 0 {wake_at + edge} {vddd})
vsmp smp_src 0 pwl(0 {supply_start * vddd} {supply_ramp} {vddd}
+ {hold_a} {vddd} {hold_a + edge} 0 {end_a} 0 {end_a + edge} {vddd}
+ {hold_b} {vddd} {hold_b + edge} 0 {end_b} 0 {end_b + edge} {vddd}
+ {hold_c} {vddd} {hold_c + edge} 0 {end_c} 0 {end_c + edge} {vddd})
vsel_ref sel_ref_src 0 pwl(0 0
+ {select_a} 0 {select_a + edge} {vddd} {end_a} {vddd} {end_a + edge} 0
+ {select_b} 0 {select_b + edge} {vddd} {end_b} {vddd} {end_b + edge} 0
+ {select_c} 0 {select_c + edge} {vddd} {end_c} {vddd} {end_c + edge} 0)
vsel0 sel0_src 0 pwl(0 0
+ {select_a} 0 {select_a + edge} {vddd} {slot_a + 1 * clock + overlap} {vddd} {slot_a + 1 * clock + overlap + edge} 0
+ {select_b} 0 {select_b + edge} {vddd} {slot_b + 1 * clock + overlap} {vddd} {slot_b + 1 * clock + overlap + edge} 0
+ {select_c} 0 {select_c + edge} {vddd} {slot_c + 1 * reread + overlap} {vddd} {slot_c + 1 * reread + overlap + edge} 0)
vsel1 sel1_src 0 pwl(0 0
+ {slot_a + 1 * clock} 0 {slot_a + 1 * clock + edge} {vddd} {slot_a + 2 * clock + overlap} {vddd} {slot_a + 2 * clock + overlap + edge} 0
+ {slot_b + 1 * clock} 0 {slot_b + 1 * clock + edge} {vddd} {slot_b + 2 * clock + overlap} {vddd} {slot_b + 2 * clock + overlap + edge} 0
+ {slot_c + 1 * reread} 0 {slot_c + 1 * reread + edge} {vddd} {slot_c + 2 * reread + overlap} {vddd} {slot_c + 2 * reread + overlap + edge} 0)
vsel2 sel2_src 0 pwl(0 0
+ {slot_a + 2 * clock} 0 {slot_a + 2 * clock + edge} {vddd} {slot_a + 3 * clock + overlap} {vddd} {slot_a + 3 * clock + overlap + edge} 0
+ {slot_b + 2 * clock} 0 {slot_b + 2 * clock + edge} {vddd} {slot_b + 3 * clock + overlap} {vddd} {slot_b + 3 * clock + overlap + edge} 0
+ {slot_c + 2 * reread} 0 {slot_c + 2 * reread + edge} {vddd} {slot_c + 3 * reread + overlap} {vddd} {slot_c + 3 * reread + overlap + edge} 0)
vsel3 sel3_src 0 pwl(0 0
+ {slot_a + 3 * clock} 0 {slot_a + 3 * clock + edge} {vddd} {slot_a + 4 * clock + overlap} {vddd} {slot_a + 4 * clock + overlap + edge} 0
+ {slot_b + 3 * clock} 0 {slot_b + 3 * clock + edge} {vddd} {slot_b + 4 * clock + overlap} {vddd} {slot_b + 4 * clock + overlap + edge} 0
+ {slot_c + 3 * reread} 0 {slot_c + 3 * reread + edge} {vddd} {slot_c + 4 * reread + overlap} {vddd} {slot_c + 4 * reread + overlap + edge} 0)
vsel4 sel4_src 0 pwl(0 0
+ {slot_a + 4 * clock} 0 {slot_a + 4 * clock + edge} {vddd} {slot_a + 5 * clock + overlap} {vddd} {slot_a + 5 * clock + overlap + edge} 0
+ {slot_b + 4 * clock} 0 {slot_b + 4 * clock + edge} {vddd} {slot_b + 5 * clock + overlap} {vddd} {slot_b + 5 * clock + overlap + edge} 0
+ {slot_c + 4 * reread} 0 {slot_c + 4 * reread + edge} {vddd} {slot_c + 5 * reread + overlap} {vddd} {slot_c + 5 * reread + overlap + edge} 0)
vsel5 sel5_src 0 pwl(0 0
+ {slot_a + 5 * clock} 0 {slot_a + 5 * clock + edge} {vddd} {slot_a + 6 * clock + overlap} {vddd} {slot_a + 6 * clock + overlap + edge} 0
+ {slot_b + 5 * clock} 0 {slot_b + 5 * clock + edge} {vddd} {slot_b + 6 * clock + overlap} {vddd} {slot_b + 6 * clock + overlap + edge} 0
+ {slot_c + 5 * reread} 0 {slot_c + 5 * reread + edge} {vddd} {slot_c + 6 * reread + overlap} {vddd} {slot_c + 6 * reread + overlap + edge} 0)
vsel6 sel6_src 0 pwl(0 0
+ {slot_a + 6 * clock} 0 {slot_a + 6 * clock + edge} {vddd} {slot_a + 7 * clock + overlap} {vddd} {slot_a + 7 * clock + overlap + edge} 0
+ {slot_b + 6 * clock} 0 {slot_b + 6 * clock + edge} {vddd} {slot_b + 7 * clock + overlap} {vddd} {slot_b + 7 * clock + overlap + edge} 0
+ {slot_c + 6 * reread} 0 {slot_c + 6 * reread + edge} {vddd} {slot_c + 7 * reread + overlap} {vddd} {slot_c + 7 * reread + overlap + edge} 0)
vsel7 sel7_src 0 pwl(0 0
+ {slot_a + 7 * clock} 0 {slot_a + 7 * clock + edge} {vddd} {slot_a + 8 * clock + overlap} {vddd} {slot_a + 8 * clock + overlap + edge} 0
+ {slot_b + 7 * clock} 0 {slot_b + 7 * clock + edge} {vddd} {slot_b + 8 * clock + overlap} {vddd} {slot_b + 8 * clock + overlap + edge} 0
+ {slot_c + 7 * reread} 0 {slot_c + 7 * reread + edge} {vddd} {slot_c + 8 * reread + overlap} {vddd} {slot_c + 8 * reread + overlap + edge} 0)
vsel8 sel8_src 0 pwl(0 0
+ {slot_a + 8 * clock} 0 {slot_a + 8 * clock + edge} {vddd} {slot_a + 9 * clock + overlap} {vddd} {slot_a + 9 * clock + overlap + edge} 0
+ {slot_b + 8 * clock} 0 {slot_b + 8 * clock + edge} {vddd} {slot_b + 9 * clock + overlap} {vddd} {slot_b + 9 * clock + overlap + edge} 0
+ {slot_c + 8 * reread} 0 {slot_c + 8 * reread + edge} {vddd} {slot_c + 9 * reread + overlap} {vddd} {slot_c + 9 * reread + overlap + edge} 0)
vsel9 sel9_src 0 pwl(0 0
+ {slot_a + 9 * clock} 0 {slot_a + 9 * clock + edge} {vddd} {slot_a + 10 * clock + overlap} {vddd} {slot_a + 10 * clock + overlap + edge} 0
+ {slot_b + 9 * clock} 0 {slot_b + 9 * clock + edge} {vddd} {slot_b + 10 * clock + overlap} {vddd} {slot_b + 10 * clock + overlap + edge} 0
+ {slot_c + 9 * reread} 0 {slot_c + 9 * reread + edge} {vddd} {slot_c + 10 * reread + overlap} {vddd} {slot_c + 10 * reread + overlap + edge} 0)
vsel10 sel10_src 0 pwl(0 0
+ {slot_a + 10 * clock} 0 {slot_a + 10 * clock + edge} {vddd} {slot_a + 11 * clock + overlap} {vddd} {slot_a + 11 * clock + overlap + edge} 0
+ {slot_b + 10 * clock} 0 {slot_b + 10 * clock + edge} {vddd} {slot_b + 11 * clock + overlap} {vddd} {slot_b + 11 * clock + overlap + edge} 0
+ {slot_c + 10 * reread} 0 {slot_c + 10 * reread + edge} {vddd} {slot_c + 11 * reread + overlap} {vddd} {slot_c + 11 * reread + overlap + edge} 0)
vsel11 sel11_src 0 pwl(0 0
+ {slot_a + 11 * clock} 0 {slot_a + 11 * clock + edge} {vddd} {slot_a + 12 * clock + overlap} {vddd} {slot_a + 12 * clock + overlap + edge} 0
+ {slot_b + 11 * clock} 0 {slot_b + 11 * clock + edge} {vddd} {slot_b + 12 * clock + overlap} {vddd} {slot_b + 12 * clock + overlap + edge} 0
+ {slot_c + 11 * reread} 0 {slot_c + 11 * reread + edge} {vddd} {slot_c + 12 * reread + overlap} {vddd} {slot_c + 12 * reread + overlap + edge} 0)
vsel12 sel12_src 0 pwl(0 0
+ {slot_a + 12 * clock} 0 {slot_a + 12 * clock + edge} {vddd} {slot_a + 13 * clock + overlap} {vddd} {slot_a + 13 * clock + overlap + edge} 0
+ {slot_b + 12 * clock} 0 {slot_b + 12 * clock + edge} {vddd} {slot_b + 13 * clock + overlap} {vddd} {slot_b + 13 * clock + overlap + edge} 0
+ {slot_c + 12 * reread} 0 {slot_c + 12 * reread + edge} {vddd} {slot_c + 13 * reread + overlap} {vddd} {slot_c + 13 * reread + overlap + edge} 0)
vsel13 sel13_src 0 pwl(0 0
+ {slot_a + 13 * clock} 0 {slot_a + 13 * clock + edge} {vddd} {slot_a + 14 * clock + overlap} {vddd} {slot_a + 14 * clock + overlap + edge} 0
+ {slot_b + 13 * clock} 0 {slot_b + 13 * clock + edge} {vddd} {slot_b + 14 * clock + overlap} {vddd} {slot_b + 14 * clock + overlap + edge} 0
+ {slot_c + 13 * reread} 0 {slot_c + 13 * reread + edge} {vddd} {slot_c + 14 * reread + overlap} {vddd} {slot_c + 14 * reread + overlap + edge} 0)
vsel14 sel14_src 0 pwl(0 0
+ {slot_a + 14 * clock} 0 {slot_a + 14 * clock + edge} {vddd} {slot_a + 15 * clock + overlap} {vddd} {slot_a + 15 * clock + overlap + edge} 0
+ {slot_b + 14 * clock} 0 {slot_b + 14 * clock + edge} {vddd} {slot_b + 15 * clock + overlap} {vddd} {slot_b + 15 * clock + overlap + edge} 0
+ {slot_c + 14 * reread} 0 {slot_c + 14 * reread + edge} {vddd} {slot_c + 15 * reread + overlap} {vddd} {slot_c + 15 * reread + overlap + edge} 0)
vsel15 sel15_src 0 pwl(0 0
+ {slot_a + 15 * clock} 0 {slot_a + 15 * clock + edge} {vddd} {end_a} {vddd} {end_a + edge} 0
+ {slot_b + 15 * clock} 0 {slot_b + 15 * clock + edge} {vddd} {end_b} {vddd} {end_b + edge} 0
+ {slot_c + 15 * reread} 0 {slot_c + 15 * reread + edge} {vddd} {end_c} {vddd} {end_c + edge} 0)

* markers for the measurement, driving nothing
vtrig trig 0 pwl(0 0 {wake_at - 26n} 0 {wake_at - 25n} {vddd} {wake_at + 25n} {vddd} {wake_at + 26n} 0)
vvalid valid 0 pwl(0 0
+ {slot_a} 0 {slot_a + edge} {vddd} {end_a} {vddd} {end_a + edge} 0
+ {slot_b} 0 {slot_b + edge} {vddd} {end_b} {vddd} {end_b + edge} 0
+ {slot_c} 0 {slot_c + edge} {vddd} {end_c} {vddd} {end_c + edge} 0)

rwake wake_src wake 100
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
