* whole circuit with its next stages; the deck drives clk_src, rst_src, trig_src,
* sleep_src, src0 to src15 and src_ref
.include build/sequencer/kumux_sequencer.spice
.include analog/kumux.spice

* supplies ramp up under reset, so the run starts from a defined power-up state
* and not from an operating point of a circuit full of floating nodes
.param supply_start=0
vdda vdda 0 pwl(0 {supply_start * vdd} {supply_ramp} {vdd})
vddd vddd 0 pwl(0 {supply_start * vddd} {supply_ramp} {vddd})

* logic inputs through 100 ohm
rclk clk_src clk 100
rrst rst_src rst_n 100
rtrig trig_src trig 100
rsleep sleep_src sleep 100

* mode pin, static; a deck that raises it while asleep sets fast_at
.param fast_at=1
vfast fast_src 0 pwl(0 {fast * vddd} {fast_at} {fast * vddd} {fast_at + 1n} {vddd})
rfast fast_src fast 100

* bench reference, gated by wake
* the source loses its current as iref nears vdda, as a real one does, so it cannot
* drive the pin without limit while the bias block has cut its input path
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

xdut in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in_ref
+ out_sig out_ref iref clk rst_n trig sleep fast busy token_out wake valid vdda vddd 0 kumux

* adc input and board
cload_sig out_sig 0 {cload}
cload_ref out_ref 0 {cload}
