Kumux datasheet
===============

Kumux is a 16-channel sample-and-hold analogue multiplexer for the readout chip
of a silicon strip tracker, on SKY130 at one 1.8 V supply. Sixteen signal
channels and one reference channel track their shaper outputs, hold them all on
a trigger, and are read out one per clock at 20 MHz through two identical
class-A push-pull buffers into an off-chip ADC. The ADC takes out_sig minus
out_ref, so pedestal, charge injection and feedthrough that all channels share
cancel. Between trigger bursts the analogue blocks power down, and the next
trigger wakes them in time for its own frame.

Features
--------

* 16 signal channels and a reference channel, each with a 2 pF MIM hold
  capacitor and an lvt source follower in its own p-well over deep n-well
* force and sense select switches, so the buffers take their input from a bus
  that carries no DC current
* two class-A push-pull buffers, 10 to 20 pF each, settled within 2 mV in
  35 ns at 10 pF
* a 40 MHz readout mode into 10 pF, selected by a static pin, settled within
  2 mV in 17.5 ns
* power-down between frames under 10 uA, wake-up from a trigger within 1 us,
  and a first frame after a wake that reads like an awake one
* a synthesised sequencer on sky130_fd_sc_hd with make-before-break selects
* a real-number SystemVerilog model of the analogue path for system benches

Block diagram
-------------

::

             kumux_array
            +---------------------------------------------------+
   in[k] -1k+ kumux_channel (x16) --+-- force_sig -- bus load   |
            |  sample TG, 2 pF hold +-- sense_sig --------------+-- buffer -- out_sig -- 10 to 20 pF
            |  lvt follower, select TGs                         |
   in_ref 1k+ kumux_channel (ref) --+-- force_ref -- bus load   |
            |                       +-- sense_ref --------------+-- buffer -- out_ref -- 10 to 20 pF
            | a dummy channel at each end of the row            |
            +---------------------------------------------------+
   iref (10 uA) -- kumux_bias -- vbn, enabled by wake
   fast -- both buffers: one Miller unit of each pair out, for 40 MHz into 10 pF
   clk rst_n trig sleep fast -- kumux_sequencer -- smp, sel[15:0], sel_ref, wake, valid, busy, token_out

The channels stand in one row, kumux_array: a dummy channel, channels 0 to 7,
the reference channel, channels 8 to 15 and a second dummy, with both bus
loads. The reference in the middle takes the mean offset of a linear gradient
along the row. Each hold capacitor is four cap_mim_m3_1 units of 15.8 um.
Each channel's sel line is screened from the hold capacitors and hold line of
the channel beside it, because sel_ref stays high through a frame.
The two buffers and the bias slice form kumux_core, drawn as one cell of
299.2 um by 128 um.

.. image:: kumux_core_layout.png

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 24 40

   * - Pin
     - Direction
     - Level
     - Function
   * - in0 to in15
     - input
     - 0.9 to 1.3 V, 1 kOhm source
     - shaper outputs
   * - in_ref
     - input
     - shaper baseline
     - reference channel input
   * - out_sig, out_ref
     - output
     - about 0.23 to 0.72 V
     - buffer outputs, 10 to 20 pF each
   * - iref
     - input
     - 10 uA into the pin, switched with wake on the chip at the pin
     - bias reference, off while wake is low
   * - clk
     - input
     - 1.8 V CMOS, 20 MHz, or 40 MHz with fast high
     - readout clock
   * - rst_n
     - input
     - 1.8 V CMOS
     - asynchronous reset, synchronous release; leaves the circuit asleep
   * - trig
     - input
     - 1.8 V CMOS, one clock wide
     - hold every channel and read one frame
   * - sleep
     - input
     - 1.8 V CMOS
     - power down after the frame, wake on the next trigger
   * - fast
     - input
     - 1.8 V CMOS, static
     - 40 MHz readout mode into at most 10 pF, changed only in reset or
       while asleep
   * - busy
     - output
     - 1.8 V CMOS
     - high from the hold to the end of the frame
   * - valid
     - output
     - 1.8 V CMOS
     - high during slots 0 to 15
   * - wake
     - output
     - 1.8 V CMOS
     - high while the analogue blocks are powered
   * - token_out
     - output
     - 1.8 V CMOS
     - high during slot 15, to start a second chip
   * - vdda, vddd, vss
     - supply
     - 1.7 to 1.9 V
     - analogue and logic supplies

Operation
---------

While no frame is read, smp is high and every hold capacitor tracks its
input. A trigger captured at a clock edge makes the next edge the hold: smp
falls on every channel at once and busy rises. One clock later sel_ref and
sel[0] rise, so both buses are driven by their channels, and after one more
(lead-in) clock slot 0 starts with valid. Each slot lasts one clock, 50 ns, and
the ADC samples the difference of the outputs 35 ns after the slot's select
edge. Consecutive selects overlap by about one kit delay gate (make before
break), because an undriven bus would be pulled toward vss. After slot 15 the
selects fall, smp rises and busy falls. token_out is high during slot 15. A
trigger that arrives while busy is ignored, and so is one captured at the edge
at which busy falls, because the system that sent it saw busy high. The first
trigger that counts is captured one edge later.

With sleep high at the end of a frame, wake falls and the bias, the bus loads,
the channels' standby sinks and the buffers turn off. The clock of the frame
registers is gated, so only the trigger capture and the clock gate stay
clocked. While asleep each follower's source is tied to its hold node. The edge
that captures the next trigger raises wake, one clock ahead of the hold, so the
followers are biased while the hold capacitors still track. The hold then comes
at the next edge as in an awake frame, and slot 0 starts WAKE_CYCLES clocks
(12, 600 ns) after the hold. The system must switch iref with wake.
The wake-up figures hold for a current switched at the pin, with no
capacitance on iref beyond the pin's own. Any capacitance added on iref is
charged by the 10 uA at every wake and delays the wake-up, and once the
wake-up passes the 600 ns lead-in the first frame after a wake reads wrong.

With fast high the readout runs at 40 MHz into at most 10 pF. Each slot lasts
25 ns, and the ADC samples 17.5 ns after the select edge, the same 70 % of the
slot. The pin takes one Miller unit of each split capacitor out of both
buffers, so C1 + C2 is 3 pF, 0.3 of the mode's largest load, and the loop's
unity-gain frequency about doubles at the same current. The channels, the
bias and the slot timing are those of the 20 MHz mode, and only the lead-in
after a wake is longer, WAKE_CYCLES_FAST clocks (24, again 600 ns). fast may
change only in reset or while asleep.

.. image:: datasheet_timing.png

The timing diagram is the awake frame of the frame bench at tt in the CI run
of commit d9166a4 (the second frame of that run, 20 MHz), drawn by
scripts/datasheet_plots.py from its raw file. The out_sig - out_ref trace
shows its shape only and is not to scale.

Electrical characteristics
--------------------------

Every figure below comes from the clean-clone CI run of commit d9166a4, in which
every row passed and kumux.toml, kumux_array.toml, kumux_core.toml and
kumux_slow_hot.toml ended SIGNOFF PASS. Corners are tt (1.8 V, 27 C), ss_cold
(1.7 V, -20 C, resistors and capacitors high) and ff_hot (1.9 V, 85 C,
resistors and capacitors low). "Extracted" means simulated from the Magic
extraction of the drawn kumux_array and kumux_core, capacitance only, and for
the kit cells of the routed sequencer from the kit's own layout, extracted the
same way. "Controls from sources" means that the deck holds the extracted array
and core without the sequencer, and drives smp, the selects and wake from
sources at the times at which the sequencer drives them (its edges in the
frame bench at tt); the inl, overload, wake and 40 MHz frame decks read the
first frame after a wake of a circuit that powers up asleep, and the wake-up
time counts from the trigger that the sequencer captures 25 ns before it
raises wake. The select overlap is the least over every handover of the frame
bench's three frames. Rows marked "40 MHz mode" run with fast high, a 25 ns
clock where the deck has one, and 10 pF. Active power is stated at tt and
power-down current at ff_hot, where leakage is highest, and the offset at tt
over ten mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 34 14 8 8 8 8 20

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Source
   * - Settling within 2 mV, 0.4 V step, 10 pF
     - at most 35
     - 16.51
     - 18.36
     - 15.39
     - ns
     - extracted array and core, controls from sources
   * - Settling within 2 mV, 0.4 V step, 20 pF
     - at most 25 (stretch)
     - 15.85
     - 17.81
     - 14.7
     - ns
     - extracted array and core, controls from sources
   * - Frame read error at 20 MHz against a settled read
     - at most 2
     - 0.02432
     - 0.1052
     - 0.04299
     - mV
     - extracted array, core and kit cells
   * - Buffer phase margin, 20 pF
     - at least 55
     - 74.91
     - 76.45
     - 74.17
     - deg
     - extracted core
   * - Output stage current at rest, signal buffer
     - 0.975 to 2.025
     - 1.524
     - 1.363
     - 1.707
     - mA
     - extracted core
   * - Wake-up to a first sample within 2 mV
     - at most 1000
     - 205.6
     - 226.7
     - 190.9
     - ns
     - extracted array and core, controls from sources, 10 uA switched with
       wake at the iref pin
   * - First frame after a wake against an awake frame
     - at most 2
     - 0.856
     - 0.9222
     - 1.205
     - mV
     - extracted array, core and kit cells
   * - Integral nonlinearity, evenly spaced frame
     - at most 0.5
     - 0.3415
     - 0.2739
     - 0.2791
     - % of span
     - extracted array and core, controls from sources
   * - Hold feedthrough, 100 kHz to 100 MHz
     - at most -60 (stretch)
     - -61.62
     - -62.57
     - -60.6
     - dB
     - extracted array and core
   * - Overload recovery of the next slot
     - at most 2
     - 0.1334
     - 0.1505
     - 0.1444
     - mV
     - extracted array and core, controls from sources
   * - Select overlap at the handover
     - at least 0.05
     - 0.3188
     - 0.542
     - 0.2054
     - ns
     - extracted array, core and kit cells
   * - Follower slope at 1.1 V, the model's term
     - at least 0.95
     - 0.9823
     - 0.9819
     - 0.9825
     - 
     - extracted array, model fit
   * - Model settling against the transistors
     - at most 3
     - 0.6777
     - 0.852
     - 0.5553
     - ns
     - model and extracted array and core
   * - 40 MHz mode: settling within 2 mV, 0.4 V step, 10 pF
     - at most 17.5
     - 11.22
     - 11.9
     - 11.15
     - ns
     - extracted array and core, controls from sources
   * - 40 MHz mode: frame read error against a settled read
     - at most 2
     - 0.328
     - 0.32
     - 0.369
     - mV
     - extracted array and core, controls from sources
   * - 40 MHz mode: first frame after a wake against an awake frame
     - at most 2
     - 1.168
     - 0.8449
     - 1.229
     - mV
     - extracted array and core, controls from sources
   * - 40 MHz mode: buffer phase margin, 10 pF
     - at least 55
     - 66.51
     - 67.61
     - 66.19
     - deg
     - extracted core
   * - 40 MHz mode: output stage current at rest, signal buffer
     - 0.975 to 2.025
     - 1.524
     - 1.363
     - 1.707
     - mA
     - extracted core
   * - 40 MHz mode: model settling against the transistors
     - at most 1.5
     - 0.3584
     - 0.588
     - 0.5039
     - ns
     - model and extracted array and core
   * - Channel offset sigma, 10 mismatch samples
     - at most 4
     - 0.709 to 1.18
     -
     -
     - mV
     - extracted array and core
   * - Active power during readout
     - at most 12
     - 9.061
     -
     -
     - mW
     - extracted array, core and kit cells
   * - 40 MHz mode: active power during readout
     - at most 10
     - 9.191
     -
     -
     - mW
     - extracted array, core and kit cells
   * - Power-down current, clock running
     - at most 10
     -
     -
     - 3.243
     - uA
     - extracted array, core and kit cells
   * - Power-down current, 40 MHz clock, fast high
     - at most 10
     -
     -
     - 6.047
     - uA
     - extracted array, core and kit cells

The INL row also holds at ss, 1.7 V, 85 C with resistors and capacitors low,
a crossing of the specification's ranges that the three corners do not reach:
0.4648 % of span in the same run (signoff/kumux_slow_hot.toml, extracted array
and core, controls from sources).

Readout modes
-------------

The two modes share the channels, the bias and the sequencer's slot timing, so
pedestal, offset and linearity are those of the 20 MHz mode in both. Worst and
least figures are over the three corners, from the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - 20 MHz (fast low)
     - 40 MHz (fast high)
     - Unit
   * - Clock, slot
     - 50
     - 25
     - ns
   * - ADC sample after the select edge
     - 35
     - 17.5
     - ns
   * - Largest load on each output
     - 20
     - 10
     - pF
   * - Miller capacitance C1 + C2
     - 6
     - 3
     - pF
   * - Settling within 2 mV at 10 pF, worst
     - 18.36
     - 11.9
     - ns
   * - Frame read error against a settled read, worst
     - 0.1052
     - 0.369
     - mV
   * - Phase margin, least (20 pF at 20 MHz, 10 pF at 40 MHz)
     - 74.17
     - 66.19
     - deg
   * - Active power during readout, tt
     - 9.061
     - 9.191
     - mW
   * - Energy a settled sample, tt
     - 453
     - 230
     - pJ
   * - Power-down current with the clock running, ff_hot
     - 3.243
     - 6.047
     - uA
   * - Lead-in after a wake (WAKE_CYCLES, WAKE_CYCLES_FAST)
     - 12 clocks, 600
     - 24 clocks, 600
     - ns
   * - First sample after the edge that captures the trigger
     - 685
     - 642.5
     - ns
   * - First frame after a wake against an awake frame, worst
     - 1.205
     - 1.229
     - mV
   * - Clock to smp, sel, sel_ref and wake, routed sequencer
     - 0.51 to 3.30
     - 0.51 to 3.30
     - ns
   * - Model settling against the transistors, worst
     - 0.852
     - 0.588
     - ns

The energy is the active power times the slot. The wake-up row of the table
above (the buffers settled within 2 mV of an awake read) is measured at
20 MHz; in the 40 MHz mode the first frame after a wake is held to the awake
one by its own row. The clock-to-output delays are those of the routed
sequencer timed at a 25 ns clock, 0.51 to 1.04 ns at its fast Liberty corner
(ff, -40 C, 1.95 V) and 1.41 to 3.30 ns at its slow one (ss, 100 C, 1.6 V),
against a bound of 0 to 5 ns from the launching edge that holds in both modes,
so the ADC's sample comes before the next edge moves a select. The 20 MHz
mode's settling moved by about 0.4 ns with the switch in series with each
second Miller unit (18.33 ns at ss_cold in the CI run of commit a5082e6
against 17.95 ns in that of commit 2300cf5).

The sequencer, routed by the kit's stock OpenROAD flow and timed at a 25 ns
clock, meets setup by 1.70 ns and hold by 0.148 ns over its slow and fast
Liberty corners with a 5 % derate, with no routing violation and no cell of
the flow's on the free-running clock. The benches simulate its final netlist.
Its logic bench around the model counts 0 failures and its reset test 0
unknown outputs on the RTL, on Yosys's netlist and on the flow's final
netlist, at 20 and 40 MHz.

Typical curves
--------------

The curves are drawn by scripts/datasheet_plots.py from the run folders of the
CI run of commit d9166a4: settling from the settle bench (the rising step of
slot 2 at 10 and 20 pF, 20 MHz mode), the INL residual from the inl bench,
wake-up from both runs of the wake bench (buses starting at vss and at vdd,
controls from sources), and the loop gain of the extracted signal buffer from
the stability bench of kumux_core alone (20 MHz mode, 20 pF).

.. image:: datasheet_settling.png

.. image:: datasheet_inl.png

.. image:: datasheet_wake.png

.. image:: datasheet_loop_gain.png

Noise
-----

The differential output noise is estimated at 207 uV rms at tt, 181 uV at
ss_cold and 242 uV at ff_hot, integrated from 1 kHz to 1 GHz (``make noise``,
records/noise.txt, commit 7ce313e, extracted core). ngspice has no periodic
noise analysis, so this is an estimate: the noise analysis runs on both
channels tracking and selected, and the noise of a sampled read is taken as
that of the tracking circuit. There the 1 kOhm sources through the 2 pF hold
capacitors give their kT/C, about 45 uV rms a channel, and the followers, the
bus loads and the buffers give the rest.

Real-number model
-----------------

model/kumux_model.sv is a real-number SystemVerilog model of the analogue path
for system benches in Icarus. It takes the sequencer's logic outputs and the
sixteen input levels, and gives out_sig and out_ref. The hold adds a pedestal
that is a straight line in the input level, the follower with its bus load
and the buffer are each a fifth-order static curve, the buffer slews at its
fitted rates and then settles as a damped pole pair, and the outputs are valid
a fitted wake time after wake rises. ``python3 -m model.characterise`` fits every
parameter at a corner from short block simulations (DC sweeps of a channel
with its bus load and of the core, a hold run, a large and a small step of the
core alone, and a start-up), so no fitted numbers are stored.

The buffer's parameters (slew rates, pole pair, wake time and static curve)
are fitted in each mode, and the model's fast input picks the set. The model
bench runs that fit and compares the model's settling time with that of the
transistors on the same step (two channels, the reference, the bus loads and
the extracted core, driven by sources with 1 ns edges), once in each mode. The
difference is 0.68 ns at tt, 0.85 ns at ss_cold and 0.56 ns at ff_hot at
20 MHz, against a limit of 3 ns, and 0.36, 0.59 and 0.50 ns in the 40 MHz
mode, against 1.5 ns (CI run of commit d9166a4). The model's INL on the
evenly spaced frame was 0.13 to 0.16 % beside the transistors' 0.26 to 0.33 %
in the CI run of commit 04f2b8d (0.27 to 0.34 % on the drawn array in that
of commit d9166a4),
because its pedestal is a straight line. The model's long records (model
figures, ``make model-linearity`` and ``make model-frames``, commit 7ce313e)
give a static INL of 0.134, 0.158 and 0.128 % at tt, ss_cold and ff_hot, and
over 3000 random frames at tt every slot within 0.0002 mV of the model's own
static transfer, so in the model every read 35 ns into its slot is settled.

Changes from the 1995 multiplexer
---------------------------------

Kumux follows the CERN multiplexer described by J. Kaplon in "Fast, low power,
analogue multiplexer for readout of multichannel electronics" (1995): sample
and hold channels with source followers on a shared bus, a reference channel
for a differential output, and a class-A push-pull output buffer controlled by
two error amplifiers with split Miller compensation (section 2 of that paper).

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - 1995 multiplexer
     - Kumux
     - Reason
   * - plus and minus 2 V, 1.2 um n-well CMOS
     - one 1.8 V supply, SKY130
     - the target process
   * - 32 channels
     - 16 channels
     - the channel count of the readout chip
   * - n-well NMOS follower, gain about 0.8
     - lvt NMOS follower with its body on its source in deep n-well, gain 0.98
     - no body effect over the input range, so the curve stays close to a
       line
   * - NMOS select switch that carries the bus current
     - separate force and sense transmission gates
     - the drop across a switch carrying the load current changes with level
       by more than the INL limit, and the sense bus carries no DC current
   * - error amplifiers with no stated control of the output current, 5 mA
       in the output pair
     - low-gain symmetrical OTAs with an output level set by a replica of the
       output device, 1.5 mA in the output pair
     - Iq must not follow the amplifiers' offsets, and the power budget of one
       1.8 V supply
   * - Miller capacitors of 1 pF each for 10 pF
     - 3 pF each with a series nulling resistor, for up to 20 pF, and one
       1.5 pF unit of each switched out for 40 MHz into 10 pF
     - phase margin at 20 pF over the corners, and twice the bandwidth where
       the load is at most 10 pF
   * - always powered
     - power-down between frames and wake on the trigger
     - the readout chip's average power between trigger bursts
