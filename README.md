# Kumux

Kumux is a 16-channel sample-and-hold analogue multiplexer for the readout chip of a silicon strip tracker, on SKY130 at one 1.8 V supply. Sixteen signal channels and one reference channel track their shaper outputs, hold them on a trigger and are read out serially at 20 MHz to an off-chip ADC through two identical class-A push-pull buffers. The ADC takes out_sig minus out_ref, so pedestal, charge injection and feedthrough common to all channels cancel. The buffers power down between trigger bursts and wake on the next trigger.

The design carries the CERN analogue multiplexer of 1995 (J. Kaplon, "Fast, low power, analogue multiplexer for readout of multichannel electronics", section 2) from plus and minus 2 V to one 1.8 V supply. Each buffer is that paper's push-pull stage: two error amplifiers drive the gates of a common-source NMOS and PMOS output pair, compensated by split Miller capacitors of 3 pF each (0.3 of the largest load of 20 pF) with a nulling resistor in series with each.

## Block diagram

```
          kumux_array
         ┌─────────────────────────────────────────────────────┐
in[k] ─1k┤ kumux_channel (x16) ──┬─ force_sig ─ kumux_bus_load │
         │  sample TG, 2 pF MIM  └─ sense_sig ─────────────────┼── kumux_buffer ── out_sig ─ 10 to 20 pF
         │  hold, lvt follower in                              │   (signal)
         │  deep n-well, force and sense select TGs            │
in_ref 1k┤ kumux_channel (ref) ──┬─ force_ref ─ kumux_bus_load │
         │                       └─ sense_ref ─────────────────┼── kumux_buffer ── out_ref ─ 10 to 20 pF
         │ a dummy channel at each end of the row              │   (reference)
         └─────────────────────────────────────────────────────┘
iref (10 uA) ── kumux_bias ── vbn, powered by wake          (kumux_core: both buffers and the bias)
fast ── both buffers: one Miller unit of each pair out, for 40 MHz into 10 pF
clk rst_n trig sleep fast ── kumux_sequencer ── smp, sel[15:0], sel_ref, wake, valid, busy, token_out
```

Each follower drives its bus pair through two switches. The force switch carries the 200 uA bus-load current, and the buffer takes its input from the sense bus, which carries no DC current, so the switch drop never reaches the output.

kumux_array holds the channels in one row at one pitch: a dummy channel, signal channels 0 to 7, the reference channel, signal channels 8 to 15 and a second dummy, with both bus loads. A linear gradient along the row then gives the reference the mean offset of the signal channels, and the end channels see the same neighbours as the inner ones. The dummies have their input, sample gate, select and sleep tie on vss. Each hold capacitor is four cap_mim_m3_1 units of 15.8 um, because the kit's generator draws at most 30 um a side. The array is drawn, and every bench simulates its Magic extraction, so the buses carry their own wiring in place of the 80 fF a bus that the benches once added.

## Results

The figures below come from `signoff run signoff/kumux.toml` as `.ci/run` ran it on a clean clone of commit d9166a4 (empty HOME, shared/ beside it, 8 cores). Every simulated cell is extracted: kumux_array and kumux_core from their Magic extractions (capacitance only) and the routed sequencer's kit cells from the kit's own layout, extracted the same way, so every row reads "met". The frame, power_fast and powerdown benches hold the whole circuit with the sequencer. The settle, inl, overload, wake and frame_fast benches hold the extracted array and core without it, and drive smp, the selects and wake from sources at the times at which the sequencer drives them (benches/frame_sources.spice, typed by scripts/frame_sources.py); inl, overload, wake and frame_fast read the first frame after a wake of a circuit that powers up asleep, and wake's time counts from the trigger that the sequencer captures 25 ns before it raises wake. The select overlap, which needs the sequencer's transistors, is the least over every handover of the frame bench. The 40 MHz rows run with fast high: settle and stability with `at` set to 10 pF and fast, frame_fast at a 25 ns clock with a lead-in of 24 clocks, power_fast on the whole circuit at tt, and powerdown with its clock raised to 40 MHz and fast high for its second microsecond of sleep. The model, logic and flow rows come from the project's own command benches: the model bench fits the real-number model at each corner in both modes and compares its settling with the transistors', the logic bench runs the sequencer's RTL around the model in Icarus at 20 and 40 MHz, and the flow bench routes the sequencer with the kit's stock OpenROAD flow at a 25 ns clock. Corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C, resistors and capacitors high), ff_hot (1.9 V, 85 C, resistors and capacitors low). The table is signoff's own (its spec/table.md), copied unchanged. The rows from "First read after wake" on are the project's own. kumux.toml ended SIGNOFF PASS: fault_circuit_model, the follower's body planted on vss in the drawn channel and its schematic, was caught by follower_gain at 0.861 to 0.862, and fault_logic by logic_bench with 4758 failed checks. In the same run `signoff run signoff/kumux_core.toml` ended SIGNOFF PASS (DRC and LVS clean, phase margin of the extracted signal buffer 74.17 to 76.45 degrees at 20 pF, Iq 1.36 to 1.71 mA, fault_layout caught by LVS and fault_circuit by core_phase_margin at 16.2 to 17.4 degrees), and `signoff run signoff/kumux_array.toml` ended SIGNOFF PASS: DRC and LVS clean, array_offset_sigma 0.87 to 1.43 mV over the ten samples against 4 mV, and fault_array_layout caught by LVS. `signoff run signoff/kumux_slow_hot.toml` ended SIGNOFF PASS with inl_slow_hot at 0.465 % (below). The extracted buses carry 238 fF (force_sig), 261 fF (sense_sig), 130 fF (force_ref) and 62 fF (sense_ref) of wiring, as extracted at commit a6deba9, against the 80 fF a bus once estimated. The commits that follow the CI run change only documents, plots and the opening comment of signoff/kumux_slow_hot.toml.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit reads an alternating frame at 20 MHz, typical corner | at most 2 | 0.024316 | mV | tt | 0.024316 | 0.024316 | met |
| Whole circuit reads an alternating frame at 20 MHz | at most 2 | 0.10525 | mV | ss_cold | 0.024316 | 0.10525 | met |
| Differential output within 2 mV of final after select, 0.4 V step, 10 pF | at most 35 | 18.358 | ns | ss_cold cload=10p | 15.385 | 18.358 | met |
| Buffer phase margin, 20 pF | at least 55 | 74.174 | deg | ff_hot cload=20p | 74.174 | 76.451 | met |
| Wake-up from power-down to a first sample settled within 2 mV | at most 1000 | 226.66 | ns | ss_cold | 190.85 | 226.66 | met |
| Integral nonlinearity, evenly spaced frame, percent of span | at most 0.5 | 0.34147 | % | tt | 0.27392 | 0.34147 | met |
| Channel-to-channel differential offset sigma, untrimmed, held by every mismatch sample | at most 4 | 1.18 | mV | tt sample 2 | 0.70931 | 1.18 | met |
| Active power during readout | at most 12 | 9.0606 | mW | tt | 9.0606 | 9.0606 | met |
| Power-down current from the 1.8 V supply, bench reference gated off | at most 10 | 3.2433 | uA | ff_hot | 3.2433 | 3.2433 | met |
| Model settling time within 2 mV against the transistors | at most 3 | 0.85203 | ns | ss_cold | 0.55527 | 0.85203 | met |
| Settling within 2 mV, 20 pF | at most 25 | 17.806 | ns | ss_cold cload=20p | 14.7 | 17.806 | met (stretch) |
| Hold-mode feedthrough | at most -60 | -60.602 | dB | ff_hot | -62.565 | -60.602 | met (stretch) |
| Self-checking sequencer bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs with an unknown value after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed sequencer, slow and fast corners | at least 0 | 1.6982 | ns | tt | 1.6982 | 1.6982 | met |
| Worst hold slack of the routed sequencer, slow and fast corners | at least 0 | 0.1483 | ns | tt | 0.1483 | 0.1483 | met |
| Violations left after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| First read after wake of a channel whose input fell 0.4 V in sleep, against one that stayed at 0.9 V | at most 2 | 0.0038397 | mV | tt | 0.00050764 | 0.0038397 | met |
| Read 35 ns into the slot after a channel at 0 V or at vdd, against the same step after a normal channel | at most 2 | 0.15053 | mV | ss_cold | 0.13336 | 0.15053 | met |
| Signal buffer output stage current at rest, from its supply pin, within 35 % of 1.5 mA | at least 0.975, at most 2.025 | 1.7068 | mA | ff_hot | 1.3632 | 1.7068 | met |
| Every slot of the first frame after a wake against the awake frame of the same inputs | at most 2 | 1.2052 | mV | ff_hot | 0.85597 | 1.2052 | met |
| Consecutive selects both on at their handover (make before break), on transistors, least over every handover of the frame bench | at least 0.05 | 0.2054 | ns | ff_hot | 0.2054 | 0.54199 | met |
| Cells the flow put on the free-running clock ahead of its flops, latch and clock gate | at most 1 | 0 |  | tt | 0 | 0 | met |
| 40 MHz mode: differential output within 2 mV of final after select, 0.4 V step, 10 pF | at most 17.5 | 11.896 | ns | ss_cold cload=10p fast=1 | 11.146 | 11.896 | met |
| 40 MHz mode: alternating frame read 17.5 ns into each slot, against a settled re-read | at most 2 | 0.36901 | mV | ff_hot | 0.32002 | 0.36901 | met |
| 40 MHz mode: every slot of the first frame after a wake against the awake frame of the same inputs | at most 2 | 1.2294 | mV | ff_hot | 0.84485 | 1.2294 | met |
| 40 MHz mode: buffer phase margin, 10 pF | at least 55 | 66.189 | deg | ff_hot cload=10p fast=1 | 66.189 | 67.606 | met |
| 40 MHz mode: signal buffer output stage current at rest, within 35 % of 1.5 mA | at least 0.975, at most 2.025 | 1.7068 | mA | ff_hot cload=10p fast=1 | 1.3632 | 1.7068 | met |
| 40 MHz mode: active power during readout | at most 10 | 9.191 | mW | tt | 9.191 | 9.191 | met |
| Power-down current with a 40 MHz clock and fast high, bench reference gated off | at most 10 | 6.047 | uA | ff_hot | 6.047 | 6.047 | met |
| 40 MHz mode: model settling time within 2 mV against the transistors | at most 1.5 | 0.58803 | ns | ss_cold | 0.3584 | 0.58803 | met |
| Latest clock-to-output delay of smp, the selects, sel_ref and wake, slow corner | at most 5 | 3.3018 | ns | tt | 3.3018 | 3.3018 | met |
| Earliest clock-to-output delay of smp, the selects, sel_ref and wake, fast corner | at least 0 | 0.5077 | ns | tt | 0.5077 | 0.5077 | met |
| Slope at 1.1 V of the model's follower curve, fitted to a channel driving its bus load | at least 0.95 | 0.9819 |  | ss_cold | 0.9819 | 0.98251 | met |

Every row of the specification, and every row of the 40 MHz mode, is met on extracted transistors. [signoff/pending](signoff/pending), the one list of what is not met or not built, holds the match of the routed sequencer's GDS against its typed netlist, which comes with the macro, and the peak memory of a whole-circuit run read in units of 10^9 bytes (below). In the 40 MHz mode a 0.4 V step settles within 2 mV in 11.1 to 11.9 ns against the 17.5 ns at which the ADC samples, the alternating frame reads within 0.37 mV of a settled re-read and its first frame after a wake within 1.23 mV of an awake one, the phase margin at 10 pF is 66.2 to 67.6 degrees (64.5 degrees at least over 30 mismatch samples of the core, records/core_mismatch.txt), active power is 9.19 mW at tt and power-down current with the clock at 40 MHz 6.05 uA at ff_hot. The switch in series with each buffer's second Miller unit costs the 20 MHz mode about 0.4 ns of settling (18.33 ns at ss_cold in the CI run of commit a5082e6 against 17.95 ns in that of commit 2300cf5). The INL row also runs at ss, 1.7 V, 85 C with resistors and capacitors low, a crossing of the specification's ranges, in signoff/kumux_slow_hot.toml, a configuration of the project's own with no locked limits: 0.465 % against 0.5 % in the same CI run, and 0.429 % on the schematic (`signoff sim --schematic` at commit d9166a4). The hold feedthrough row is a small-signal transfer from a held input to the differential output, worst over 100 kHz to 100 MHz. On the drawn array it reads -60.6 dB at ff_hot against the stretch limit of -60 dB, because the drawn sample switch couples 1.9 fF from its input to the hold node (design notes). The offset row reads one awake frame with smp, the selects and wake driven from sources, and its ten samples are not the draws of the same seeds in the earlier deck that held the sequencer, because ngspice draws mismatch in the order it expands the devices (design notes). The benches that hold the sequencer run at trtol 2 with time steps of at most 2 ns: at trtol 3 and 4 the reads of a frame drifted by up to 0.4 mV, where at 2 they stayed within 0.015 mV of trtol 1 (design notes). The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure by corner and by mode with its source, the main curves, the noise estimate and the model.

![Alternating frame at 20 MHz](doc/frame_tt.png)

The plot shows out_sig minus out_ref over the alternating frame at 20 MHz into 10 pF at tt, with the ADC sampling points 35 ns into each slot. It was drawn by `python3 -m measure.show_frame` (the plot step of `make frame`) from the frame bench's tt run in the CI run of commit d9166a4.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| in0 to in15 | input | 0.9 to 1.3 V, 1 kOhm source | shaper outputs |
| in_ref | input | shaper baseline | reference channel input |
| out_sig, out_ref | output | about 0.23 to 0.72 V | buffer outputs, 10 to 20 pF each |
| iref | input | 10 uA into the pin, switched with wake on the chip at the pin | bench reference current, off while asleep |
| clk | input | 1.8 V CMOS, 20 MHz, or 40 MHz with fast high | readout clock |
| rst_n | input | 1.8 V CMOS | asynchronous reset, synchronous release |
| trig | input | 1.8 V CMOS, one clock wide | hold all channels and read one frame |
| sleep | input | 1.8 V CMOS | power down after the frame, wake on the next trigger |
| fast | input | 1.8 V CMOS, static | 40 MHz readout mode into at most 10 pF; changed only in reset or while asleep |
| busy | output | 1.8 V CMOS | high from the hold to the end of the frame |
| valid | output | 1.8 V CMOS | high during slots 0 to 15 |
| wake | output | 1.8 V CMOS | high while the analogue blocks are powered |
| token_out | output | 1.8 V CMOS | high during slot 15, to chain a second chip |
| vdda, vddd, vss | supply | 1.7 to 1.9 V | analogue and logic supplies |

## Operation

At rest smp is high and every hold capacitor tracks its input. A trigger captured on a clock edge makes the next edge the hold: smp falls and busy rises. When the circuit is awake, sel_ref and sel0 rise one clock later, one lead-in clock passes with both buses driven, and slot 0 starts with valid. Each slot lasts one clock (50 ns), and the ADC samples 35 ns into it. Consecutive selects overlap by a kit delay gate (make before break), because an undriven bus would be pulled toward vss. After slot 15 the selects fall, smp rises and busy falls. A trigger while busy is ignored, and so is one captured at the edge at which busy falls, because the system that sent it saw busy high. The first trigger that counts is captured one edge later.

Reset leaves the circuit asleep. Only a trigger ends the asleep state. The edge that captures it raises wake, one clock ahead of the hold, so the followers are biased and the sleep ties open while the hold capacitors still track their inputs. The hold comes at the next edge, as in an awake frame, sel_ref and sel0 rise one clock after it, and slot 0 starts WAKE_CYCLES clocks after the hold (12, 600 ns). The first frame after a wake therefore reads like an awake one. With sleep high at the end of a frame, wake falls, and the bias, bus loads, channel sinks and buffers turn off. The frame registers' clock is then gated, and only the trigger capture and the clock gate stay clocked. While asleep each channel's follower source is tied to its hold node, so a channel whose input moved during sleep starts the hold from its own level.

With fast high the readout runs at 40 MHz into at most 10 pF. Each slot lasts 25 ns and the ADC samples 17.5 ns into it, the same 70 % of the slot. The pin switches one Miller unit of each split capacitor out of both buffers, so C1 + C2 is 3 pF, 0.3 of the mode's largest load, and the buffers' bandwidth about doubles at the same current. The switch of each unit sits behind its nulling resistor, and the unit's free plate is shorted to its own gate, so it leaves only its bottom plate's junctions on that gate. The channels, the bias and the sequencer's slot timing are unchanged, so pedestal, offset and linearity are those of the 20 MHz mode. Only the lead-in after a wake is longer, WAKE_CYCLES_FAST clocks (24, again 600 ns). fast may change only in reset or while asleep.

## Layout

kumux_array is drawn by layout/kumux_array.tcl, which places 19 channels of layout/kumux_channel.tcl at a pitch of 20 um and the two bus loads of layout/kumux_bus_loads.tcl at the east end: 448 um by 91.8 um (41,126 um2 as signoff reports it). Each channel is 20 um by 71.3 um. Its four 15.8 um MIM units stand in one column over its own devices, top plate on the hold node. The follower's ten fingers of 5/0.5 um lie in their own p-well over a deep n-well with an n-well ring on vdda; the sources join on a metal1 bar of their own, and the p-well's ring meets them at one via. The sample switch and its half-size dummies sit beside the hold node in two columns of one phase each, and the force and sense select switches sit at the bus edge. Each channel's sel line runs up its east edge under a metal3 cover joined to the hold capacitors' bottom plates, and a metal2 vss line runs along its west edge, so no hold node couples to the sel line of the channel beside it. sel_ref stays high through a frame, and without the screens it offset the two channels beside the reference. The force and sense buses run on metal3 above the row (force_sig, force_ref, then the two sense buses, each between vss lines), and smp and wake run below it, so no control line crosses a sense bus. The two bus loads are interdigitated in one row of 42 fingers with a dummy at each end. signoff/kumux_array.toml judges the drawn array alone (DRC in the kit's KLayout deck and Magic's full rules, LVS, extraction, the offset row at the sense buses and the planted fault fault_array_layout). The picture was drawn by scripts/layout_png.py (as `make layout-png` runs it) from the GDS built at commit d9166a4.

![Drawn channel array](doc/kumux_array_layout.png)

kumux_core, both buffers and the bias slice, is drawn by Magic Tcl scripts on the kit's device generators and measures 299.2 um by 128 um (38,298 um2 as signoff reports it). `make layout` writes build/layout/kumux_core.gds. No GDS, .mag file or extraction is committed.

![Drawn core](doc/kumux_core_layout.png)

The bias slice sits in the middle and the signal and reference buffers are mirrored about it, so both see the same bias wiring. In each buffer the two error amplifiers stand side by side in the same orientation above the output stage. Each amplifier's input pair is a common centroid of two rows (ABBA, then BAAB) with a dummy finger at each end, in its own n-well tied to the tail and ringed by its tap. The mirrors are interdigitated with dummies at the ends, each replica sits at the edge of its output device with the same finger width and length, and each 3 pF Miller capacitor is two cap_mim_m3_1 units of 27.3 um, as in the schematic. The second unit of each pair has its own bottom-plate node, reached through the 40 MHz mode's series switch (two nfet halves of 10/0.15 in the empty east part of the output stage) beside a small switch that shorts that plate to its gate, and fast crosses the bias slice on metal3 to a pin on the north edge. The sense and feedback pins face the channels (north) and the outputs and output-stage supply pins face the pads (south). The picture was drawn by `make layout-png` (scripts/layout_png.py with KLayout's Python module) from the GDS built at commit 22a04a3, whose geometry is that of a5082e6.

The sequencer is placed and routed by the kit's stock OpenROAD flow (flow/) from Yosys's gate netlist: 67.5 um by 67.5 um, with dont_touch on the sixteen select delay gates, the select OR gates, the output drivers and the clock gate, which the flow would otherwise remove. The flow adds cells of its own (the gated clock's tree and clock loads, placement and hold buffers, a resized flop), so the build runs it once ahead of every bench and the benches simulate its final netlist of 168 cells, typed as kit-cell SPICE by scripts/verilog_to_spice.py in Yosys's port order. Clock tree synthesis is given the gated clock alone: the free-running clock reaches only the reset synchroniser, the trigger capture, the trigger latch and the clock gate, and a buffer toggling on it at 20 MHz would draw about 1.5 uA in power-down at ff_hot. The flow bench counts the cells between clk and those clock pins (none). The block is timed at a 25 ns clock, the 40 MHz mode's, with a 5 % derate at its slow (ss, 100 C, 1.6 V) and fast (ff, -40 C, 1.95 V) Liberty corners. smp, the selects, sel_ref and wake, which no flop receives, are bounded by a clock-to-output delay of their own, 0 to 5 ns, so the ADC's sample 17.5 ns after a select edge comes before the next edge moves any of them; valid, busy and token_out keep an external delay of 40 % of the period, and fast is a false path. In the CI run of commit d9166a4 the routed block met setup by 1.70 ns (wake_reg to wake, slow corner) and hold by 0.148 ns, with no routing violation, and those outputs left the clock edge 1.41 to 3.30 ns after it at the slow corner and 0.51 to 1.04 ns at the fast one. The picture was drawn by scripts/layout_png.py --routed (the plot step of `make flow-png`) from the routed GDS of the build's flow run at commit e7676d3, whose final netlist is the one of the CI run.

![Routed sequencer](doc/sequencer_routed.png)

## Layout of the repository

| Path | Contents |
|---|---|
| analog/ | hand-written SPICE, one block a file: kumux_channel, kumux_bus_load, kumux_array (the row of channels and both bus loads), kumux_error_amp, kumux_output_stage, kumux_buffer, kumux_bias, kumux_core, kumux (top level) |
| layout/ | Magic Tcl scripts on the kit's device generators, one a cell: kumux_error_amp, kumux_output_stage, kumux_bias, kumux_buffer, kumux_core, kumux_channel, kumux_bus_loads (both bus loads in one block), kumux_array, the shared procedures kumux_draw.tcl and the driver write_cell.tcl |
| rtl/ | kumux_sequencer.sv, synthesised by Yosys on sky130_fd_sc_hd |
| model/ | the real-number model (kumux_model.sv, for Icarus), its parameter fit from block simulations, the model bench and the model's long records |
| logic/ | the sequencer's self-checking Icarus bench around the model, and the reset test on the RTL, Yosys's netlist and the flow's final netlist |
| flow/ | the sequencer through the kit's stock OpenROAD flow: configuration, constraints, hooks, the run script and the picture script |
| scripts/ | the synthesis script, the converter that types a gate netlist (the flow's final one for the benches) as kit-cell SPICE, the script that types the kit cells' entries in signoff/kumux.toml, the layout picture script, the datasheet plot script, the script that types benches/frame_sources.spice (the controls of the decks that run the array and core from sources) and the CI cost script (CPU time by bench, run beside a CI run) |
| benches/ | plain ngspice decks, one a bench |
| measure/ | the Python measurements that the benches' post steps run |
| tests/ | Python tests, the sequencer's Icarus bench, the test inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | the sign-off configurations (kumux, kind models; kumux_core and kumux_array, kind analog), the copies of the locked limits, and the pending list |
| crossings/ | the configuration of the corner crossings, run outside CI |
| records/ | recorded output of the runs kept outside CI |
| doc/ | the datasheet, design review, design notes and plots |

## Use

A fresh machine of this project's kind has the tools (ngspice, Yosys, Icarus Verilog, Magic, KLayout, the SKY130 kit under $PDK_ROOT and signoff). The main commands:

```
make         # builds the sequencer (Yosys, then the OpenROAD flow, whose final netlist the benches simulate), the drawn core and the drawn channel array (build/layout/)
make frame   # runs the whole circuit at tt, prints the frame and writes build/frame_tt.png
make test    # what CI runs: build from source, the Python tests, signoff run on every configuration in signoff/, then the pending list
```

`make test`, `make frame` and the recorded runs install the pinned Python packages of requirements.txt first. `make layout-png` redraws doc/kumux_core_layout.png from the built GDS. `make logic` runs the sequencer's bench and reset test through signoff, `make logic-reset` the reset test alone, `make flow` the build's OpenROAD flow run into build/flow, and `make flow-png` draws doc/sequencer_routed.png from it. `python3 scripts/datasheet_plots.py build/signoff DIR RUN` draws the datasheet's curves from a run of both configurations. The runs below are kept outside CI and write their output to records/:

| Target | Run |
|---|---|
| `make buffer-dc` | the buffer's unity-gain DC sweep over the bus range at tt and ss_cold, on the schematic |
| `make acquire` | a 1.3 V to 0.9 V input step 40 ns before the hold, at tt and ss_cold |
| `make core-mismatch` | 30 mismatch samples of the stability bench on the extracted core at each corner, Iq of both buffers and phase margin at 20 pF, and again at 10 pF in the 40 MHz mode |
| `make crossings` | the shortest bench of each block (acquire, buffer_dc, stability, overload, powerdown) on the schematic at fs and sf at -20 C and 1.7 V, ff at 85 C and 1.7 V, and passives against transistors |
| `make noise` | the differential output noise estimate of the datasheet, from ngspice's noise analysis of the tracking circuit, at each corner |
| `make model-linearity` | the model's static linearity with 5 mV input steps over 0.9 to 1.3 V at each corner, fitted at that corner |
| `make model-frames` | 3000 random frames on the model at tt, each slot's read against the model's own static transfer |

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). It runs the benches at every corner and holds each figure to the specification's limits in the copies of the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/kumux_core.toml | analog | DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction and the stability bench of kumux_core alone, and the planted faults fault_layout and fault_circuit |
| signoff/kumux_array.toml | analog | DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction and the offset row of kumux_array alone (ten mismatch samples at tt, read at the sense buses with smp and the selects from sources), and the planted fault fault_array_layout |
| signoff/kumux.toml | models | every whole-circuit row, with kumux_array and kumux_core from their extractions and the sequencer's routed netlist of kit cells, each extracted from the kit's own layout (capacitance only), the model against the transistors, the sequencer's logic bench, reset test and flow, and the planted faults fault_circuit_model and fault_logic |
| signoff/kumux_slow_hot.toml | models | the INL row of the inl bench at ss, 1.7 V, 85 C with resistors and capacitors low, on the extracted array and core, with limits of its own (inl_slow_hot, at most 0.5 %) |

The clean-clone run of `.ci/run` on commit d9166a4 (empty HOME, shared/ beside it, 8 cores, nothing else running) took 40 min 56 s and used 117.6 CPU minutes (114.9 user, 2.7 system), as `/usr/bin/time -v` reported for the whole run, and ended SIGNOFF PASS on all four configurations. That is within the 45 minutes and under the 150 CPU minutes that CI aims at. The run of commit a5082e6 took 58 min 8 s and 172.1 CPU minutes on another day, and in this run every bench but one took 20 to 50 % less CPU time, although only the channel's screens changed. The exception is the wake bench, 11.6 CPU minutes against 6.7: with the screens its first run at tt took 31,134 Newton iterations against 9,017 (ngspice's rusage, on copies of run folders that `signoff sim` wrote here), nearly all of them while slot 15 of the wake frame is read, where the time step falls to about 0.1 ns, and its wake-up read 205.56 ns against 205.45 ns. `make test` runs at most four simulations at once (`JOBS` is the core count, at most 4): a whole-circuit ngspice run holds about 2.4 GB, and in the run of commit 7d93921, with eight at once, the frame and wake runs took about 30 % more CPU time each. The earlier cuts from the 331 CPU minutes of commit a6deba9 keep every row and are in the design notes. The largest process, a whole-circuit ngspice run, peaked at 2,517,036 KiB resident: 2.40 GiB, under the 2.5 GB allowed a run if a GB is 2^30 bytes, but 2.58 GB in units of 10^9 bytes, over it read that way, so it stands in signoff/pending (run_memory). A deck of the array and core alone peaks at 1.23 GB; the rest comes with the routed sequencer's extracted kit cells. The CPU time of each bench was taken beside that run by `python3 scripts/ci_cost.py`, which polls /proc every 0.5 s and charges each process to the bench folder of its working directory or SIGNOFF_DIR; it saw 114.7 of the 117.6 minutes (a process's last half second and processes shorter than that are missed). Shares are of the 117.6 minutes.

| Bench | Runs | CPU minutes | Share | Peak memory of a run (MB) |
|---|---|---|---|---|
| frame | 3 corners | 42.5 | 36 % | 2456 |
| wake | 3 corners, 2 runs each | 11.6 | 10 % | 1231 |
| power_fast | tt | 9.3 | 8 % | 2455 |
| frame_fast | 3 corners | 6.9 | 6 % | 1232 |
| offset, kumux.toml | tt x 10 samples | 6.7 | 6 % | 1232 |
| powerdown | ff_hot | 6.2 | 5 % | 2454 |
| model | 3 corners | 4.2 | 4 % | 1231 |
| planted faults of kumux.toml | 2 faults | 3.9 | 3 % | 756 |
| inl, kumux.toml | 3 corners | 3.5 | 3 % | 1232 |
| settle | 3 corners x 3 (10 pF, 20 pF, 10 pF with fast high) | 3.3 | 3 % | 1232 |
| offset, kumux_array.toml (the array alone) | tt x 10 samples | 3.2 | 3 % | 756 |
| logic | once | 2.6 | 2 % | 756 |
| build (with the flow run whose final netlist the benches simulate) and Python tests |  | 2.4 | 2 % | 586 |
| overload | 3 corners | 2.2 | 2 % | 1231 |
| flow | once | 1.2 | 1 % | 596 |
| inl, kumux_slow_hot.toml | ss_hot_low | 0.8 | 1 % | 1231 |
| stability, kumux.toml and kumux_core.toml | 3 corners x 2 (kumux.toml), 3 corners (kumux_core.toml) | 0.8 | 1 % | 497 |
| follower | 3 corners | 0.7 | 1 % | 756 |
| the rest (feedthrough, DRC, extraction of every cell, the faults of the drawn cells) |  | 2.6 | 2 % | 1312 |

The run of commit a5082e6, before the screens, took 58 min 8 s and 172.1 CPU minutes (frame 55.6, wake 6.7). Against the run of commit 2300cf5 the 40 MHz mode had added about 45 CPU minutes to it (power_fast 13.8, frame_fast 11.8, the powerdown bench's 40 MHz part 5.7, the model's fits and step in the fast mode 5.1, the logic bench's 40 MHz runs 3.7, the fast settle and stability runs 2.9 and the planted faults' reruns of the logic and follower benches 2.4), and the wake deck had moved from the whole circuit to the array and core from sources, which read 205.4, 226.5 and 190.7 ns against 210.9, 230.7 and 193.2 ns at tt, ss_cold and ff_hot (design notes).
The run of commit 2300cf5, before the 40 MHz rows, took 46 min 36 s and 165.0 CPU minutes (frame 64.5, wake 41.6).
The run of commit a6deba9, before the earlier cuts, took 52 min 23 s and 331.1 CPU minutes with eight runs at once (frame 95.2, wake 64.4, settle 49.3, inl 39.2 and overload 27.2 minutes); its machine ran at about half the speed of the day of commit 04f2b8d.
The run of commit 4c051da took 36 min 13 s and 226.6 CPU minutes on this machine.
The run of commit 04f2b8d took 18 min 59 s and 117 CPU minutes with the sequencer as Yosys wrote it; earlier clean-clone runs took 164 CPU minutes (commit 78f82e1) and 170 (commit 4ecf987) on another machine of the same size. Most of the cut since then is the offset bench, whose ten samples ran the whole circuit with the sequencer through a wake (about 50 CPU minutes) and now drive the selects from sources. The first CI run with the drawn core used 213 CPU minutes; the kit's own ngspice start-up lines, given in each configuration's `[spice] init`, cut the settle deck from 372 s to 192 s on one thread, as the design notes describe.
