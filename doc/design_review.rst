Design review
=============

The plan was reviewed before any circuit was designed, a second set of cases
was worked through it later, and the first whole circuit was reviewed once it
ran. Each finding below was checked against the circuit with the bench or run
named beside it. Runs are ``signoff sim signoff/kumux.toml BENCH --corner
CORNER`` unless the entry says otherwise. Since the core was drawn, every
whole-circuit bench of signoff/kumux.toml simulates kumux_core from its Magic
extraction (the run folder's cells.spice opens the core with "kumux_core,
extracted by Magic"). The benches buffer_dc and acquire have no row and run
only through their make targets, buffer_dc on the schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - blocker
     - A long-channel PMOS input pair cannot reach the top of the sense bus at
       ss, -20 C, 1.7 V, where the bus reaches about 0.65 V.
     - Short-channel pair (W/L 80/0.15) in its own n-well tied to the tail,
       100 uA tail near 0.1 V Vdsat.
     - ``make buffer-dc`` (bench buffer_dc) at tt and ss_cold, recorded in
       ``records/buffer_dc.txt``. Gain flat within 0.1 % up to 0.8 V at tt
       and 0.702 V at ss_cold, tail margin 220 mV and 50 mV. ``make
       crossings`` (``records/crossings.txt``) runs it at fs and sf at -20 C
       and 1.7 V: flat to 0.8 V (fs) and 0.700 V (sf), tail margin 88 mV and
       54 mV. Each is above that corner's bus top. Below about 0.34 to 0.41 V
       the gain falls by more than 0.1 %, which the inl bench includes.
   * - DR2
     - blocker
     - At ff, 85 C with the clock running, about 25 clocked flops draw 12 to
       16 uA asleep.
     - The frame registers' clock is gated with sky130_fd_sc_hd__dlclkp
       while asleep.
     - Bench powerdown at ff_hot, row powerdown_current: 1.87 uA in the CI
       run of commit 50a69a1, 2.25 uA once the sequencer gained the flop that
       raises wake early (DR8; ``signoff sim`` at ff_hot on the schematic),
       and 1.93 uA in the CI run of commit 04f2b8d, once the end-of-frame
       trigger mask (DR16) had removed a flop again.
       The sequencer alone drew 1.73 uA from vddd asleep at ff_hot in a
       scratch run of its gate netlist. ``make crossings``
       (``records/crossings.txt``) runs the bench at the five crossings:
       0.95 to 2.21 uA.
   * - DR3
     - blocker
     - Phase margin at 20 pF falls to 44 to 52 degrees at ff_hot at the
       lowest Iq.
     - Output devices well above 15 gmi, a high_po nulling resistor in
       series with each 3 pF Miller capacitor, mirror poles well above GB.
     - Bench stability at tt, ss_cold and ff_hot (row phase_margin), 74 to
       76 degrees. ``make core-mismatch`` runs it on 30 mismatch samples at
       each corner (``records/core_mismatch.txt``, commit 5fddb76): the least
       margin is 72.85 degrees (ff_hot), and the sample with the lowest Iq of
       the signal buffer has 72.92 to 74.56 degrees.
   * - DR4
     - major
     - Iq follows the difference of the error amplifiers' offsets, about 40 %
       spread at 30 dB of gain.
     - Error amplifiers near 20 dB, output level set by a replica of the
       output device.
     - Bench stability on the core alone prints Iq as the current of the
       output stage's own supply pin (rows buffer_iq in signoff/kumux.toml
       and core_iq in signoff/kumux_core.toml, 0.975 to 2.025 mA). ``make
       core-mismatch`` runs it on 30 mismatch samples of the extracted core at
       each corner (``records/core_mismatch.txt``), as described in DR11.
   * - DR5
     - major
     - Slot 0 after wake starts from an undriven sense bus, from the wrong
       side.
     - sel_ref and sel0 rise with wake, and one lead-in clock when awake.
     - Bench wake, runs from a sleeping circuit with both buses at vss and
       at vdd, row wake_up.
   * - DR6
     - major
     - Select and sample switches near threshold at ss, -20 C, 1.7 V.
     - Sense NMOS W/L 150, sample switch with an lvt NMOS half at W/L 100
       and half-size dummies.
     - Bench settle at ss_cold (row settling), and bench acquire, a 1.3 V to
       0.9 V step through 1 kOhm 40 ns before the hold, at tt and ss_cold
       (``make acquire``, recorded in ``records/acquire.txt``).
   * - DR7
     - minor
     - A dead strip or a saturated shaper rails the error amplifiers, and the
       next slot recovers late.
     - Output clamps on both error amplifiers.
     - Bench overload (row overload_recovery, 2 mV at most, a row of the
       project's own): a frame at 20 MHz with channel 3 at 0 V and channel 7
       at vdd, where slots 4 and 8 are read 35 ns in and compared with the
       same steps after normal channels (slots 2 and 6).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Outcome
     - Test or run
   * - 1
     - In sleep a follower's source can rise but not fall, so an input that
       drops during sleep leaves its source high, and the step when the sinks
       start couples into the hold capacitor.
     - Held for the plan. Each channel now has a sleep tie that joins the
       follower source to its hold node while asleep.
     - Channel block run: a tied channel whose input fell from 1.3 V to 0.9 V
       200 ns before the hold reads within 0.1 uV of one that stayed at
       0.9 V, against 4.3 to 6.1 mV without the tie. Whole circuit: bench
       overload (row sleep_input_move, 2 mV at most) reads such a channel in
       slot 0 of the first frame after wake beside a neighbour that stayed at
       0.9 V.
   * - 2
     - Leaving reset with sleep low, the user cannot tell when slot 0 starts.
     - Held. Only a trigger ends the asleep state, and every wake counts
       WAKE_CYCLES. The outputs wake and valid mark the powered state and the
       slots.
     - Icarus bench tests/cases/sequencer_tb.sv, including the first trigger
       after reset with sleep low (pytest).
   * - 3
     - wake_ns can pass while the first sample the ADC takes is still off.
     - Held. The wake bench compares the sample taken 35 ns into slot 0 with
       the awake read of the same slot (DR8), and fails above 2 mV.
     - Bench wake.
   * - 4
     - No run holds settling and phase margin on extracted buffers.
     - Held. The core is drawn, and signoff simulates its extraction.
     - Rows settling and phase_margin of signoff/kumux.toml, and
       core_phase_margin of signoff/kumux_core.toml.
   * - 5
     - The NMOS output device cannot meet 0.1 V Vdsat, gm/Id near 8 and the
       Iq spread together.
     - Held in part. The NMOS is sized for headroom (W 600, gm/Id near 20),
       and with the replica feeds centred the Iq spread of 30 mismatch samples
       of the extracted core stays inside the 35 % allowance at each corner
       (33.8 % at worst, ss_cold), so the servo was not needed.
     - Bench stability (Iq from the output stage's pin) and ``make
       core-mismatch``.

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR8
     - major
     - The first frame after a wake read up to 2.93 mV (ff_hot) away from the
       awake frame of the same inputs, and the wake bench compared slot 0 with
       its own later value, so it could not see it.
     - wake rises at the edge that captures the trigger, one clock before the
       hold, and the first selects one clock after the hold, as in an awake
       frame (design notes, first frame after a wake). The hold latency is
       unchanged.
     - Bench frame prints wake_frame_error_mv, the largest difference of any
       slot between the wake frame and the awake frame, with a row of the
       project's own (wake_frame, 2 mV at most) at every corner. Bench wake
       takes wake_ns against the awake read of slot 0 in the same deck and
       fails when the first sample lies more than 2 mV from it, which
       tests/test_readout.py checks with a first sample 3 mV off.
   * - DR9
     - minor
     - The vbp branch of the bias block drew 10 uA that no device used.
     - Branch and port removed.
     - LVS of the drawn core, and the active power figure of bench frame.
   * - DR10
     - minor
     - Hold feedthrough reads -112.04 dB at every corner, which is the
       measurement's 1 uV floor.
     - Bench feedthrough is now a small-signal run: the transfer from a held
       input to out_sig - out_ref with both sample switches open, the hold
       nodes held at their levels through 1 GH inductors for the operating
       point, worst over 100 kHz to 100 MHz. In the CI run of commit 78f82e1 it
       reads -101.7 to -105.4 dB
       (worst at 100 MHz, where the coupling through the switch's gate
       overlap and its driver rises 20 dB a decade). The channel is a
       schematic, so the drain-to-source fringe capacitance of a drawn switch
       is not in the figure.
     - Bench feedthrough (stretch row hold_feedthrough), with its method in
       the deck and the datasheet.
   * - DR11
     - blocker
     - Benches read device currents by name, which extraction renumbers, so Iq
       would read 0 without an error.
     - Each buffer's output stage has its own supply pin (vdda_out_sig,
       vdda_out_ref), joined to vdda at the top level. Bench stability reads
       Iq as that pin's current, and bench offset no longer reads Iq. Rows of
       the project's own hold Iq within 35 % of 1.5 mA, so a zero fails.
       ``make buffer-dc`` runs with ``--schematic``.
     - Bench stability on the extracted core (signoff/kumux_core.toml, rows
       core_phase_margin and core_iq), and ``make core-mismatch`` on the
       extracted core.
   * - DR12
     - major
     - Planted circuit faults aimed at rows that could not fail.
     - fault_circuit patches the schematic and the layout script alike (the
       nulling resistors led to vss) and fails core_phase_margin; LVS still
       matches. fault_layout wires one input-pair unit to the wrong gate
       track and fails LVS. fault_circuit_model ties the follower's body to
       vss, which pulls the slope of the model's follower curve from 0.98
       to 0.86. Bench follower runs that part of the model's fit alone and
       prints the slope, and its row follower_gain (at least 0.95) fails at
       every corner, while model_agreement alone would still hold.
     - signoff's faults check of both configurations.
   * - DR13
     - major
     - A straight-line model has an INL of exactly 0.
     - The model carries fifth-order static curves of the follower with its
       bus load and of the buffer, and a pedestal line, fitted at each corner
       from DC sweeps and a hold run of the blocks. The model bench prints
       its INL on the evenly spaced frame (0.13 to 0.16 % in the CI run of
       commit 78f82e1) beside which the
       datasheet puts the transistors' inl bench (0.26 to 0.33 %); the gap is
       mostly the curvature of the pedestal, which the model's line leaves
       out.
     - Bench model (model_inl_pct), and ``make model-linearity``.
   * - DR14
     - major
     - Make-before-break is invisible in Icarus and the stock flow removes the
       delay gates.
     - Bench settle printed overlap_ns, the time that sel1 and sel2 are both
       above half the logic supply at their handover, measured on the
       transistors: 0.13 ns (ff_hot) to 0.33 ns (ss_cold) in the CI run of
       commit 78f82e1. Since the settle deck drives its selects from sources
       (DR21), bench frame prints overlap_ns instead, the least over every
       handover of its three frames (45 handovers on the sequencer's
       transistors at each corner): 0.348 ns at tt in a ``signoff sim`` run
       here, against 0.360 ns for sel1 and sel2 alone in the CI run of
       commit a6deba9. The flow script
       (flow/run_flow.py) sets dont_touch on the 35 kept instances (16
       dlygate4sd1_1, 16 or2_1, buf_8, buf_4 and dlclkp_1) and fails unless
       the final netlist holds each of them, powered. On a copy without
       dont_touch the flow removed 18 of them at global placement and the
       script failed.
     - Row select_overlap (at least 0.05 ns at every corner), and bench flow
       with its count of kept cells.
   * - DR15
     - major
     - A clean-clone CI run took 36 min 50 s on 8 cores and 275 CPU minutes,
       and the first run with the drawn core 28 min 53 s and 213 CPU minutes.
     - Benches settle and offset read the first frame after the wake instead
       of a second frame, the frame bench re-reads with 75 ns slots, the
       overload and sleep-move cases share one deck that stops after slot 8,
       and the wake bench's second run stops after slot 0. The configurations
       give ngspice the kit's own start-up lines (HSPICE mode), which cut the
       settle deck from 372 s to 192 s on one thread, and the feedthrough
       bench became a small-signal run of seconds. No row, corner or mismatch
       sample was dropped. The offset deck later dropped the sequencer and
       the wake altogether (DR21).
     - The clean-clone CI run of commit 78f82e1, with the model, logic and
       flow benches added: 23 min 10 s on 8 cores and 164 CPU minutes, and
       the run of commit 4ecf987: 24 min 5 s and 170 CPU minutes, both stated
       in the README.

Review of the plan beyond the specification
-------------------------------------------

Once every row held, the plan gained a drawn channel array, a 40 MHz readout
mode, a CPU budget for CI and a rule for triggers at the end of a frame. The
built circuit (netlists, the sequencer's RTL, the flow's timing report and the
clean-clone CI run of commit 1bf3008) was run on cases that its benches did
not hold. The entries below cover the sequencer, the array as one schematic
cell and the CI budget. DR19 and DR20 concern the 40 MHz mode, built since.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR16
     - major
     - A trigger raised in slot 15 and captured at the edge at which busy
       falls started a second frame one clock later, and with sleep high
       wake dropped for that clock. The logic bench sent triggers in the
       middle of a frame only, and its chained case expected that second
       frame.
     - The trigger capture flop is masked by busy as it stood before the
       edge (``trig_seen <= trig & ~hold_reg``), so the first trigger that
       counts is captured one edge after busy fell. The flop that kept the
       trigger terms off wake for a clock after a frame had nothing left to
       block and was removed. Masking in the idle state instead was tried on
       a scratch copy: it left wake high for half a clock after a frame that
       ended asleep and let the clock gate pass one edge, which the bench
       caught (6 failed checks).
     - Bench logic: a trigger captured at every edge from the hold to the
       edge at which busy falls, each ignored, and one captured on the next
       edge, which must start a frame, for awake frames, asleep frames and
       frames that end in the other state, with WAKE_CYCLES 12 and 16
       (0 of 26428 and 0 of 25687 checks failed). The same bench on the RTL
       before the fix failed 1145 checks. tests/cases/sequencer_tb.sv holds
       the end-edge cases on the RTL and the gate netlist. fault_logic is
       still caught (2909 failed checks).
   * - DR17
     - major
     - Magic's sky130 extraction makes no pw2dn diode and makes ps2dn only
       under the photodiode marker, so the channel's two well diodes would
       fail LVS once the channel is drawn, and the junctions would be missing
       from the extraction.
     - The diodes left the channel's schematic. What the junctions change was
       measured once on the schematic, with the channel otherwise as it was
       at commit 1bf3008.
     - Benches settle and frame at tt with and without the diodes (``signoff
       sim``, scratch copies of commit 1bf3008): settle_ns 15.962 and
       15.964 ns at 10 pF, read_error_mv 0.032 and 0.027 mV, active_mw 9.0286
       and 9.0284 mW, wake_frame_error_mv 0.95 and 1.13 mV. The design notes
       keep the comparison. LVS of the drawn array comes with its layout.
   * - DR18
     - major
     - The follower, model and logic benches and the acquire, feedthrough and
       noise fixtures instantiated kumux_channel and kumux_bus_load, and
       feedthrough tied an inductor to a node inside a channel, which a flat
       extraction renames. Listed in place of the two cells, kumux_array would
       have left every such bench failing, and fault_circuit_model uncaught.
     - kumux_array (analog/kumux_array.spice) is one cell: a dummy channel,
       channels 0 to 7, the reference, channels 8 to 15 and a dummy, and both
       bus loads. signoff/kumux.toml lists it and kumux_core, and no longer
       kumux_channel or kumux_bus_load. Every bench reaches a channel through
       the array with that channel selected. Each channel brings its hold node
       out on a port, so the array names it (hold0 to hold15, hold_ref) and
       feedthrough's inductors reach it from there.
     - The clean-clone CI run of commit 04f2b8d, with kumux_array listed in
       place of the two cells: follower_gain 0.9815 to 0.9818,
       model_agreement 0.61 to 0.70 ns and hold_feedthrough -101.9 to
       -105.7 dB at the three corners, and fault_circuit_model caught by
       follower_gain at 0.860 to 0.863 against at least 0.95. The array's
       layout key comes with its layout.
   * - DR19
     - major
     - The flow's SDC gave every output an external delay of 40 % of the
       period. wake's path from the trigger latch took 3.34 ns at the slow
       corner, so at a 25 ns clock its budget of 2.5 ns would have failed
       setup by about 0.8 ns, and nothing bounded the delay of the outputs
       that no flop receives.
     - The flow runs a 25 ns clock. smp, the selects, sel_ref and wake are
       bounded by a clock-to-output delay of their own, 0 to 5 ns from the
       launching edge, so the ADC's sample 17.5 ns after a select edge comes
       before the next edge moves any of them; valid, busy and token_out keep
       the external delay, and fast, which changes only in reset or asleep,
       is a false path. flow/output_timing.tcl times the final netlist again
       at both corners and fails unless every such output is constrained.
     - The flow bench prints its worst paths at 25 ns and the figures
       clock_to_output_max_ns and clock_to_output_min_ns, with rows of the
       project's own (at most 5 ns at the slow corner, at least 0 ns at the
       fast one). In the clean-clone CI run of commit a5082e6, SIGNOFF PASS:
       setup slack 1.70 ns (wake_reg to wake at the slow corner), hold slack
       0.148 ns, no routing violation, clock to output 1.41 to 3.30 ns at the
       slow corner and 0.51 to 1.04 ns at the fast one. The path that the
       review timed at 3.34 ns took about 1.8 ns at commit 58af217 in a
       timing run of the final netlist made here, so the old external delay
       would have passed by about 0.7 ns; the bound was put in all the same,
       because it states what the analogue blocks need.
   * - DR20
     - major
     - With one Miller unit of each pair switched out, the output devices'
       gate capacitance and the error amplifiers' mirror poles do not scale,
       so the margin falls from the 20 MHz mode's 73 to 76 degrees. Tying the
       free plate of a unit to a rail would add 1.5 pF to each output gate.
       No row tested the margin with fast high.
     - Unit B of each pair sits on its own bottom-plate node behind an nfet
       switch of 20/0.15 in series with the nulling resistor; with fast high
       that switch opens and a small switch shorts the free plate to its own
       gate, so C1 + C2 is 3 pF, 0.3 of 10 pF. No bias changes. Both are drawn
       in the core (layout/kumux_output_stage.tcl).
     - Rows phase_margin_fast (at least 55 degrees at 10 pF with fast high)
       and buffer_iq_fast on the extracted core at every corner. ``make
       core-mismatch`` (``records/core_mismatch.txt``, commit 5fddb76) runs
       the same samples in both modes: the sample with the lowest Iq of the
       signal buffer has 64.78, 65.53 and 64.81 degrees with fast high at
       tt, ss_cold and ff_hot, and the least of the 30 is 64.48 degrees.
       In the clean-clone CI run of commit a5082e6, SIGNOFF PASS on all three
       configurations: phase_margin_fast 66.19 to 67.61 degrees, Iq the same
       in both modes (1.36 to 1.71 mA), settling_fast 11.15 to 11.92 ns
       against 17.5 ns, and core_phase_margin at 20 pF 74.17 to 76.45
       degrees; the planted fault_circuit, rewritten for the split bottom
       plates, was caught at 16.2 to 17.4 degrees.
   * - DR21
     - major
     - The CI budget of 150 CPU minutes started from the wrong baseline. Runs
       of the same benches took 140 CPU minutes on one machine and 164 and
       170 on another, and the plan's second cut, the wake frame, did not
       exist, because frame, inl and offset read the first frame after a
       wake. The offset bench's ten whole-circuit samples were 36 % of the
       total.
     - The offset deck drives smp, the selects and wake from sources, with
       the same sixteen channels, the same ten mismatch samples at tt and the
       same row, and no sequencer or wake. No other row, corner or sample was
       dropped. With the drawn array and the kit cells extracted the run of
       commit a6deba9 took 331 CPU minutes, and three more cuts keep every
       row: the settle, inl and overload decks drive the array and the core
       from sources at the sequencer's own times (inl and overload still read
       the first frame after a wake, from a powered-up sleeping circuit), the
       select overlap moved to the frame bench, and the benches that hold the
       sequencer run at trtol 2 with time steps of at most 2 ns (design notes,
       CI over its CPU budget with the drawn array), and CI runs at most four
       simulations at once (DR22).
     - The clean-clone CI run of commit 04f2b8d: 18 min 59 s on 8 cores and
       117 CPU minutes, against 140 for commit 1bf3008 on this machine. The
       ten offset samples took 4.3 CPU minutes (about 23 s each, against
       about 297 s each for the old deck), and sigma_mv read 0.56 to 1.23 mV.
       With the drawn array: the clean-clone CI run of commit 2300cf5, 46 min
       36 s on 8 cores and 165.0 CPU minutes, every row met and SIGNOFF PASS
       on all three configurations. With the 40 MHz rows (about 45 CPU
       minutes) the wake deck also drives the array and core from sources,
       6.7 CPU minutes against 41.6: the clean-clone CI run of commit a5082e6,
       58 min 8 s and 172.1 CPU minutes, SIGNOFF PASS on all three. With
       the screened channel: the clean-clone CI run of commit d9166a4,
       40 min 56 s and 117.6 CPU minutes, SIGNOFF PASS on all four. The
       README gives each bench's share.
   * - DR22
     - minor
     - Eleven whole-circuit runs at once at 2 GB each took 22 of the 24 GB,
       and at 2.5 GB a run eleven would not fit.
     - CI runs at most eight simulations at once (``signoff run -j`` is at
       most 8) and no run may exceed 2.5 GB. Since commit 2300cf5 it runs at
       most four, because with eight at once the frame and wake runs took
       about 30 % more CPU time each.
     - The clean-clone CI run of commit 04f2b8d: the largest process peaked
       at 2.07 GB resident (a whole-circuit ngspice run), and an offset sample
       at 0.91 GB, stated in the README. With the drawn array and the kit
       cells extracted a whole-circuit run peaks at 2.40 GiB (2,517,056 KiB in
       the run of commit a5082e6), which is 2.58 GB in units of 10^9 bytes
       and stands in signoff/pending.

Once the array was drawn, DR17 and DR18 were run again on it. LVS of the
drawn array (signoff/kumux_array.toml) matches a schematic with no well
diodes, and Magic's extraction makes none, so the follower's p-well and deep
n-well junctions are absent from every simulated netlist, as the schematic
run with and without them recorded (design notes). The labels hold0 to
hold15 and hold_ref in the array's top cell keep those names in the flat
extraction, so the feedthrough bench reaches xarray.hold0 there; the two
dummies' hold nodes come out unnamed. On the extraction the feedthrough row
first read -55.7 dB at tt, because the drawn sample switch couples its input
and hold strips, and it read -61.6, -62.6 and -60.6 dB at tt, ss_cold and
ff_hot after the switch contacts were cut to one a strip (``signoff sim`` of
the feedthrough bench here; the final CI run is in the README).
DR18's last test first failed on the drawn array: in the CI run of commit
a6deba9 follower_gain read 0.982 to 0.983 on the extraction, so
fault_circuit_model, whose patch then edited only the channel's schematic,
went uncaught. The drawn follower's sources now have a bar of their own over
the north side of the ring, and the p-well meets them at one via on the
south side. The patch moves that one tie onto the hold capacitor's bottom
plate (vss) in the layout script and puts the body on vss in the schematic,
so the faulted cell still matches its layout (LVS of signoff/kumux_array.toml
on a patched copy matched, with 0 Magic DRC errors), and the fault is
rebuilt with ``make layout`` before its row runs. ``signoff sim`` of bench
follower at tt read 0.862 on the patched copy against 0.982 on the product,
below the 0.95 of follower_gain. In the clean-clone CI run of commit
2300cf5 the faults check caught it at every corner, follower_gain reading
0.861 to 0.862.

Review of the routed sequencer
------------------------------

The plan's review then compared the routed sequencer with the netlist that the
benches simulated. DR25 to DR27 concern the on-chip bias and the CPU budget of
the later work, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR23
     - blocker
     - The benches simulated Yosys's netlist, while the flow's final netlist
       held 25 more cells, nine clkbuf_8 of them on the free-running clock
       ahead of the clock gate and a clock-load cell on it. The powerdown
       bench at ff_hot on that final netlist, typed by the project's
       converter in Yosys's port order, read 12.92 uA against the limit of
       10 uA (``signoff sim`` at ff_hot here, on the final netlist of the
       flow as it stood at commit 59538ae).
     - Clock tree synthesis is given the gated clock alone (flow/config.mk,
       ``-clk_nets gated_clk``), so clk keeps no cell of the flow's. The
       build runs the flow once ahead of every bench and types its final
       netlist, in Yosys's port order, into the sequencer netlist that every
       deck includes; the logic bench's reset test runs on it too. The flow
       bench counts the cells between clk and its clock pins in its final
       netlist (free_clock_cells), with a row of the project's own of at
       most 1.
     - The clean-clone CI runs of commits ee7096e and 4c051da, both SIGNOFF
       PASS: powerdown_current 1.943 uA at ff_hot on the routed netlist,
       flow_free_clock_cells 0, setup slack 2.97 ns and hold slack 0.150 ns,
       the reset test 0 unknown outputs on the final netlist, and settling
       and select_overlap at ff_hot 14.95 ns and 0.142 ns. Run by hand here
       with ``signoff sim`` at ff_hot, the powerdown bench read 12.92 uA on
       the old final netlist and 1.94 uA on the new one.
   * - DR24
     - blocker (for the macro)
     - A macro whose schematic held Yosys's netlist would not match the
       routed block, which holds the flow's own cells.
     - The typed sequencer netlist is the flow's final one. The converter
       gives an unconnected output (the clock-load cells', the tie cell's
       second output) a node of its own and takes its port order from
       Yosys's netlist (``--ports-from``), and fails where the two declare
       their ports differently.
     - tests/test_sequencer.py checks that the typed netlist holds every
       cell of the final netlist with each pin where the final netlist puts
       it, and that a port list that differs fails. ``signoff extract`` of
       the flow's GDS against the typed final netlist, tried here by hand,
       did not match: the GDS names the bus pins sel[0] to sel[15] and the
       supplies VDD and VSS, and with those names changed in a copy of the
       netlist it still found 978 nets against 964, the extra ones at ports
       (trig, sleep, smp, sel) that lacked their devices. The macro's LVS is
       not built and stands in signoff/pending.

Findings on the signed-off circuit
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - F1
     - minor
     - Capacitance on iref, charged by 10 uA at each wake, can delay
       wake-up past the 600 ns lead-in, and the first frame reads wrong.
     - The documents state the condition.
     - None. The wake bench switches iref at the pin.
   * - F2
     - minor
     - INL 0.537 % at ss, 1.7 V, 85 C, passives low: hold nodes coupled
       0.37 fF to the neighbouring sel line, and sel_ref stays high through
       a frame.
     - Metal3 and metal2 screens along each sel line.
     - Row inl_slow_hot.
