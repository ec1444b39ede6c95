Design notes
============

Each entry is a design failure met while the circuit was built and drawn, with
its cause and the fix that was kept. Figures in the channel, buffer and sequencer
entries come from scratch benches of that block alone, which are not kept in
the repository, run with ``signoff sim`` at the corner given (tt where none is
given). The whole-circuit entries name the committed bench that showed them.

Channel and bus load
--------------------

Kit well diodes stop the simulator
   The combined models divide a series resistance of 900e-12 by the junction
   area in square microns, so a diode given its real area (150 um2 of p-well)
   gets a resistance of picohms. Two or more channels then stopped with
   "timestep too small", and a lone diode gave a singular matrix or false
   currents. Each junction was then given as a sidewall of the same zero-bias
   capacitance with a vanishing area (pw2dn ``area=1e-6 perim=206`` for the
   150 um2 p-well, ps2dn ``perim=84`` for the 240 um2 deep n-well). The
   leakage left was 1 to 2 pA at tt. Both diodes have since left the
   schematic (next entry).

Well diodes that a drawn channel cannot match
   Magic's sky130 extraction makes no pw2dn diode and makes ps2dn only under
   the photodiode marker, so the two well diodes above would have failed LVS
   of a drawn channel, and their junctions would have been missing from its
   extraction all the same. They left the channel's schematic. Settle and
   frame at tt were run once with and once without them, on scratch copies of
   commit 1bf3008 that differed in the two lines alone: settle_ns 15.962 and
   15.964 ns at 10 pF and 15.290 and 15.287 ns at 20 pF, read_error_mv 0.032
   and 0.027 mV, active_mw 9.0286 and 9.0284 mW, gain 0.97037 and 0.97038,
   and wake_frame_error_mv 0.95 and 1.13 mV. Only the first frame after a
   wake moved. With the array of four-unit hold capacitors and dummy
   channels as well, the CI run of commit 04f2b8d read the first frame after
   a wake within 1.10 mV (tt), 0.88 mV (ss_cold) and 1.35 mV (ff_hot) of the
   awake frame, against 0.95, 0.73 and 1.11 mV in the CI run of commit
   78f82e1 and the row's 2 mV, so about a quarter of the margin at ff_hot
   went with the junctions.

Hold node out of reach of the feedthrough bench
   The feedthrough bench holds each hold node at its level through a 1 GH
   inductor, because the node floats while the sample switch is open and the
   operating point would otherwise leave it at a level set by leakage
   (0.90 V in place of 1.1 V when the inductor was replaced by a
   ``.nodeset``, at tt). The inductor was tied to a node inside the channel,
   which a flat extraction of the array renames. The channel now brings its
   hold node out on a port, the array names each one (hold0 to hold15,
   hold_ref), and the inductors reach them there. The bench read -103.6 dB
   at tt through the array, against -103.3 dB through the lone channel pair.

Sample switch too weak at ss_cold
   A regular NMOS half gave 9.5 kOhm and the PMOS half 97 kOhm at a 0.9 V
   input, 1.7 V and -20 C, so the acquisition run held 0.973 V for a 0.9 V
   input (73 mV error). The NMOS half is now an lvt device at W/L 100 (about
   1 kOhm there) and the PMOS half is 24/0.15.

Sleep current from short PMOS drivers
   The local drivers drew 417 nA a channel at ff_hot asleep (7.1 uA for 17
   channels), because a minimum-length pfet_01v8 leaks about 45 nA/um at ff
   and 85 C. Every driver PMOS is now at L 0.25, which leaks about
   0.005 nA/um.

Sleep tie too weak at ss_cold
   Minimum-width regular devices left 3.2 mV between a tied channel and one
   whose input never moved. The tie is now an lvt NMOS and PMOS pair at W/L
   2/0.5. While it is open both gates are reverse biased, so the lvt devices
   add no leakage.

Bias node kick from the force bus
   A 0.4 V swing of the force bus couples through the gate-drain capacitance
   of the 20 bus-load devices into vbn, and a plain diode-connected bias
   device restores it with a time constant near 8 ns. With a stiff vbn the
   sense bus settles to 1 mV in 3.6 to 5.8 ns, with the diode alone in 15 to
   21 ns.

Buffer and bias
---------------

Clamp reference starved
   The P-side clamp reference sat at 0.01 V because its PMOS bodies at vdda
   raised their thresholds. The stack device and the clamp device now have
   their own wells tied to their sources.

Gain-bandwidth too low
   A 75 uA tail with a W=40 input pair ran at gm/Id near 10 and gave 39 MHz
   in the stability bench. A 100 uA tail with a W=80 pair gives 51 MHz at tt
   and a 0.4 V step within 2 mV in 16 ns at 10 pF.

Gain droop at the bottom of the range
   With the output NMOS at W=300 its Vdsat was near 0.2 V, and the follower
   gain fell at low outputs. At W=600 the flat range at ss_cold reaches down
   to 0.338 V instead of 0.352 V. The droop left comes from the output
   conductance rising at low Vds with 41 dB of loop gain.

N-side clamp closer than planned
   The output NMOS works in weak inversion (gm/Id near 20 at ss_cold), so a
   clamp reference at 30 times the current density sits only 0.14 to 0.19 V
   under the replica level instead of 0.3 V. The clamp device was made
   smaller so that it engages later and leaks less at the normal level (Iq
   moved 0.8 %).

Iq spread over the allowance on the extracted core
   ``make core-mismatch`` on the extracted core (commit d82afc8) put the mean
   Iq of 30 samples at 1.303 mA at ss_cold and 1.643 mA at ff_hot, against
   1.461 mA at tt, with 3 sigma between 20.9 % and 23.2 % of 1.5 mA, so the
   mean shift plus 3 sigma reached 36.3 % at ss_cold against the plan's 35 %.
   The nominal Iq was 1.31 mA at ss_cold and 1.65 mA at ff_hot, so the
   corners were not centred on 1.5 mA. Both replica feeds were raised, which
   moves Iq up and leaves the replicas matched to the output devices. At
   3 % (commit 5dda77f) the worst case was 34.8 % at ss_cold, and at 4.5 %
   (commit 18bc1fb) it was 34.8 % at ff_hot. At 3.75 % (finger widths of
   10.38 um and 4.15 um instead of 10 um and 4 um) ``make core-mismatch``
   gives 22.8 % at tt, 33.8 % at ss_cold and 33.6 % at ff_hot
   (``records/core_mismatch.txt``), with nominal Iq of 1.52, 1.36 and
   1.71 mA. About 1 % of the allowance is left, so the plan's slow Iq servo
   stays the remedy if the spread grows.

Sequencer
---------

Trigger race into the gated clock
   At ff_hot the trigger capture register changed at E1 before the gated
   clock edge reached the frame registers, so part of the state machine saw
   the trigger and part did not, and the frame stuck with sel_ref and sel0
   high but smp still high. The trigger now also passes through a latch that
   is open only while the clock is low (``trig_held``), which gives the gated
   registers half a period of hold margin.

OR gates mapped to isolation cells
   abc picked lpflow input-isolation cells as OR gates. The lpflow and probe
   cells are now excluded from mapping, and the select OR is an explicit
   or2_1 that synthesis cannot restructure.

Wake unknown after a power-up reset
   The reset test on the gate netlist (kit cell models, unit delays) found
   wake unknown after a power-up reset taken while clk was high, and the logic
   bench found wake still high for up to half a clock after a reset taken just
   after a trigger. The trigger latch that feeds wake had no reset and only
   loaded the cleared capture flop while clk was low. The latch now clears
   with the synchronised reset, so wake falls with the other outputs; the
   netlist's reset test went from one unknown output to none. Written as a
   latch with a reset, Yosys built a plain latch whose enable was a nand of
   clk and the reset, and the flow's timer took that gate for a clock gate and
   gave a hold slack of -15 ns at the fast corner, which its hold repair could
   not close. The kit's reset latch (dlrtn_1) is now instantiated, and the
   flow meets hold with 0.14 ns.

Trigger at the edge that ends a frame
   A trigger raised in slot 15 and captured at the edge at which busy fell
   started a second frame one clock later, and with sleep high wake dropped
   for that clock. The capture flop is now masked by busy as it stood before
   the edge, so such a trigger is ignored like any other while busy, and the
   flop that held the trigger terms off wake for a clock after a frame was
   removed, because the mask leaves it nothing to block. Masking in the idle
   state instead, tried on a scratch copy, left wake high for half a clock
   after a frame that ended asleep and let the clock gate pass one edge. A
   first version of that variant kept its flag on the gated clock, which
   stops while asleep, so it blocked every later trigger.

Frame names padded in the logic bench's messages
   The logic bench named frames with a conditional of two string literals of
   different lengths, and the simulator padded the shorter one, so messages
   began with a stray character. The name now comes from a function.

Kept cells in the stock flow
   Without dont_touch the flow's buffer removal at global placement took out
   the sixteen select delay gates and both output drivers. With dont_touch,
   the clock tree could not reconnect the clock gate's CLK pin (ODB-0370), and
   global_connect skipped the kept cells, which left all 35 of them without
   supply connections in the first routed block. flow/ releases the clock
   gate for clock tree synthesis alone and runs the post-tree repair itself
   once the mark is back, connects the kept cells' supplies in its own hook,
   and the run script checks in the final DEF that every kept cell is there,
   unchanged and on VDD and VSS.

Clock tree on the free-running clock
   The benches simulated Yosys's netlist, while the routed block held 25
   more cells of the flow's own: 14 clkbuf_8 from clock tree synthesis,
   nine of them on the free-running clock ahead of the clock gate (a tree,
   three delay buffers that balanced it against the gated tree, and a second
   tree for the registers), four clock-load cells, four buf_2, three hold
   buffers and a resized flop. Run on that final netlist, typed by
   scripts/verilog_to_spice.py in Yosys's port order, the powerdown bench
   read 12.92 uA at ff_hot against the limit of 10 uA, where the CI run of
   commit 04f2b8d read 1.93 uA on Yosys's netlist, because each clkbuf_8
   toggling at 20 MHz draws about 1.5 uA there. The free-running clock drives only the reset synchroniser,
   the trigger capture, the trigger latch and the clock gate, so the flow's
   clock tree synthesis is now given the gated clock alone
   (``-clk_nets gated_clk``). The flow's final netlist has no cell on clk
   (free_clock_cells 0, down from 10 counting the clock load), 167 cells
   against 179, and its setup slack went from 1.59 to 2.97 ns and its hold
   slack from 0.164 to 0.149 ns. The build now runs the flow ahead of the
   benches and types its final netlist for every deck; powerdown on it read
   1.94 uA at ff_hot (``signoff sim`` of the powerdown bench at ff_hot, the
   old final netlist and the new one in turn).

Fast pin left open in the logic benches
   When the sequencer gained its fast input, the logic bench, the reset test
   and the sequencer's unit bench still instantiated it without the pin.
   Icarus left the input at z, which the RTL's if statement takes as low, so
   the RTL frames kept passing, but on Yosys's netlist and on the flow's final
   netlist the lead-in after a wake from sleep went unknown. The reset test
   read 167 unknown outputs and missed 9 states in each of its four netlist
   runs, so logic.failures read 36 and logic.unknown_outputs 668 (``signoff
   sim`` of the logic bench at tt on the schematic, commit 58af217). Every
   bench now drives fast, low with a 50 ns clock and high with a 25 ns clock,
   and changes it while asleep and in reset.

Kit-cell entries out of date after the 25 ns flow
   At a 25 ns clock the flow's clock tree chose other clock-load cells, and
   its final netlist holds a clkbuf_1 and no clkinv_2 (168 cells against
   169 at 50 ns, make sequencer at commit 58af217 and at commit 2c7e0c8).
   The [[cell]] entries that scripts/kit_cells.py types into
   signoff/kumux.toml then no longer matched the routed sequencer, and
   tests/test_kit_cells.py failed. The entries are renewed with ``python3
   scripts/kit_cells.py --write`` after make sequencer, and until then
   signoff/pending lists them.

Whole circuit
-------------

Operating point of the whole circuit
   The first whole-circuit run (bench frame, tt) spent 85 s on its operating
   point and then stopped at 0.2 ns with "timestep too small". Asleep, the
   hold nodes, follower sources and buses are joined only through off
   switches and leakage, and the operating point found had follower sources
   0.4 V under their hold nodes with the sleep tie closed, which the channels
   alone with ideal control inputs did not show. The
   benches now start from zero with the supplies ramping up under reset
   (``uic``), as the chip powers up, and every latch is defined by reset.

Registers that lost their data in the simulator
   In the first mismatch run of the offset bench (tt) the select shift register
   stopped part way through the frame in each of the four samples that
   finished, and a flop whose D input had been stable for 50 ns kept its old
   state at the clock edge. A run of the sequencer alone failed in three of
   four samples. Larger flops and a stronger clock gate moved the failures
   around instead of removing them. With the transient's truncation-error
   tolerance tightened from ngspice's default (trtol 7) to 1, the original
   sequencer passed all four samples, and the larger-cell variant passed with
   the time step held to 0.1 ns. The failures came from time steps too coarse
   to follow the flops' internal latches. Every bench now runs with trtol 1,
   and the sequencer keeps its original cells.

Wake bench stalled at power-up
   With trtol 1, the wake runs at ss_cold and ff_hot stopped within 0.1 ns
   of the start. The bench sets both buses to vdd at time zero while the
   supplies ramped from 0 V, so the select switches' p+ junctions were
   forward biased into a well at 0 V, and the bench reference drove a cut
   input without limit. The wake bench now starts with the supplies already
   up, and the bench reference loses its current as the pin nears vdda, as
   a real source does.

First frame after a wake read low
   In the frame bench the first frame after a wake read the channels held at
   1.3 V up to 2.93 mV away from the awake frame of the same inputs (ff_hot),
   and slot 0 1.53 mV (tt) and 1.14 mV (ss_cold) away. The sequencer raised
   wake together with the hold, so the sleep ties opened and the channel sinks
   started only after the sample switches had opened, and each follower drew
   its gate charge (about 25 mV on 2 pF) from its hold capacitor instead of
   from its input. A scratch run of two channels with their bus loads and the
   bias block (tt) put the difference between a channel at 1.3 V and one at
   0.9 V at 2.2 mV when the bias started at the hold, 0.08 mV when it started
   50 ns earlier, and 0.002 mV when it started 250 ns earlier. wake now rises at
   the edge that captures the trigger, one clock ahead of the hold, which stays
   where it was, and the first selects rise one clock after the hold, as in an
   awake frame. The frame bench of the schematic now reads every slot of the
   wake frame within 0.88 mV (tt), 0.74 mV (ss_cold) and 1.13 mV (ff_hot) of
   the awake frame. What is left comes from vbn, which the 10 uA reference
   charges to only about 0.52 V of its 0.72 V in the 50 ns before the hold
   (tt), so part of the followers' gate charge still moves after it. The
   read of a channel whose input fell during sleep (row sleep_input_move)
   dropped from 0.94 mV to under 0.001 mV (ff_hot) with the same change. A trigger
   captured at the very edge that ends a frame with sleep high is taken as a
   new frame but gets no early wake, because the circuit is asleep for that
   one clock; its first frame then reads as before this change.

CI over its CPU budget
   The clean-clone CI run of commit d82afc8 used 213 CPU minutes against 180.
   ngspice's own account (``rusage all``) of the settle deck at tt, run on
   one thread, showed 207 s of its 372 s in subcircuit and parameter
   expansion and 169 s in the transient itself; the expansion grew faster
   than the device count (27 s without the sequencer's 1822 devices). signoff
   ran ngspice without a compatibility mode. The kit's own start-up file
   (libs.tech/ngspice/spinit) sets ``ngbehavior=hsa`` and ``ng_nomodcheck``;
   given through signoff's ``[spice] init`` key, they cut the expansion to
   10 s and the run to 192 s. The settle figures at tt (settle_ns 15.9196 at
   10 pF) and the offset bench's first two mismatch samples (sigma_mv 0.85965
   and 1.1825) came out the same to the printed digits. The HSPICE mode also
   bins a transistor with nf fingers by the width of one finger, as the
   extraction's separate fingers are binned, where the default mode used the
   total width: an nfet of W=10, L=0.15 carried 485 uA at nf=2 and 445 uA at
   nf=10 in the default mode, and 464 uA and 329 uA in the kit's mode, at
   0.9 V on gate and drain. Only the core's schematic has such devices, so
   the schematic records (buffer sweep, crossings) moved and were rerun;
   the whole-circuit rows run on the extracted core and did not. With the model,
   logic and flow benches added, the clean-clone CI run of commit 78f82e1
   used 164 CPU minutes and 23 min 10 s on 8 cores. A first attempt at that
   run, while other simulations shared the machine, had ngspice runs killed
   for lack of memory: each whole-circuit run holds about 2 GB.

CI over its CPU budget with the drawn array
   The clean-clone CI run of commit a6deba9 used 331 CPU minutes: every
   whole-circuit run had grown by about 40 % with the extracted array and
   kit cells. ngspice's own account (``rusage all``) of the settle deck at
   tt showed 19,704 equations, about 4 Newton iterations a time point and
   80 % of the time in device evaluation, and a deck of the array and core
   from sources runs about ten times cheaper a nanosecond than one that
   holds the sequencer, whose flops set the time steps. Runs at tt, each by
   hand on copies of the run folders that ``signoff sim`` wrote:

   * trtol. The settle deck took 394 s at trtol 1, 329 s at 2, 268 s at 4
     and 245 s at 7, but the reads moved: on the inl deck every slot's read
     at trtol 3 and 4 drifted by up to 0.2 and 0.38 mV from that at 1, and
     the INL row read 0.362 and 0.341 to 0.452 % against 0.412 %, while at
     trtol 2 every read stayed within 0.015 mV (0.409 %). At trtol 7 the
     settle deck's select overlap read 0.41 and 0.24 ns against 0.36 ns.
     Four mismatch samples of the sequencer alone, its outputs loaded and a
     wake frame checked slot by slot, ran clean at trtol 4 and at trtol 7
     (the earlier losses were seen on the kit's SPICE cells, which carry no
     wiring capacitance, and were not rerun), so here the limit is the
     analogue reads, not the flops. The whole-circuit decks run
     at trtol 2.
   * Time step. A step of at most 2 ns in place of 1 ns moved every inl read
     by under 0.03 mV at trtol 1 and cut the deck's time by 5 %; the decks
     that hold the sequencer take it.
   * Sources. The settle, inl and overload decks now drive the array and
     the core from sources at the times at which the sequencer drives them
     (its edges in the frame bench at tt), with no sequencer: settle from an
     awake operating point, and inl and overload from a sleeping circuit
     that powers up, wakes and reads its first frame, as before. At tt the
     inl reads stayed within 0.027 mV of the deck that held the sequencer
     (0.419 % against 0.412 %), overload_recovery read 0.181 against 0.186
     mV, and in the CI run of commit 2300cf5 settling read 16.23 and 15.53 ns
     at 10 and 20 pF against 16.07 and 15.39 ns in that of commit a6deba9.
     Each run took about 100 s against 400 to 500 s. The select overlap,
     which needs the sequencer's transistors, is now measured in the frame
     bench over every handover.

   The clean-clone CI run of commit 7d93921, with these cuts, took 36 min
   28 s and 181.9 CPU minutes, of which frame took 72.1 and wake 48.5, and it
   ended SIGNOFF FAIL on the model bench (next entry). Its frame and wake
   runs all started together with eight runs at once on 8 cores, and each
   took about 30 % more CPU time than the same run at tt with five at once
   here (frame 1415 s against 1093 s, wake 950 s against 754 s), so
   ``make test`` now runs at most four simulations at once. The clean-clone
   CI run of commit 2300cf5 then took 46 min 36 s and 165.0 CPU minutes
   (frame 64.5, wake 41.6), under the 180 allowed but above the 150 aimed
   at, and ended SIGNOFF PASS on all three configurations.

Model bench broken by the settle measure
   In that run the model bench failed at every corner with "no vector
   v(sel2)". It hands its transistor and model steps to the settle measure
   under the names v(xdut.sel1) and v(xdut.sel2), with valid marking the
   frame, and the measure rewritten for the deck from sources read v(sel1)
   and v(sel2) only. The measure now takes either name, and starts from
   valid's rise where a record has one; ``signoff sim`` of the model bench
   at tt then read model_agreement 0.637 ns.

Offset samples that moved with the deck
   The offset bench was rewritten to drive smp, the selects and wake from
   sources, with no sequencer and no wake, reading one awake frame. With the
   same seeds its ten samples gave sigma 0.56 to 1.23 mV, while the old deck
   at the same commit gave 0.67 to 1.32 mV, more than 0.3 mV apart sample for
   sample. ngspice draws each device's mismatch in the order it expands the
   netlist, and the old deck expanded the sequencer's 1822 devices before the
   channels, so the same seed gave every channel another draw. A scratch deck
   with an idle sequencer placed ahead of the array reproduced the old samples
   within 0.04 mV in sigma. Samples of decks with different netlists are
   therefore compared as distributions. One sample now takes about 23 s of
   CPU and 0.93 GB, against about 297 s and 2.04 GB for the old deck, so the
   ten samples dropped from about 50 to 4 CPU minutes.

Sequencer cells from the kit's layout
   The whole-circuit benches simulated the sequencer's 48 kit cells from the
   kit's SPICE, which has no wiring capacitance. signoff takes
   ``parasitics = "c"`` for a kit cell only from a ``[[cell]]`` entry of that
   name. Set in ``[library]``, it reached the project's cells instead and
   stopped the run with "kumux_array has no layout", and with kumux_array's
   own entry set back to ``""`` it left every kit cell on the schematic (the
   same netlists and the same figure). With an entry for each cell, typed by
   scripts/kit_cells.py from the flow's final netlist, the powerdown bench at
   tt read 2.19 uA against 1.13 uA and used 450 s of CPU against 366 s, and
   the settle bench at tt gave settle_ns 15.963 and 15.264 at 10 and 20 pF
   against 15.987 and 15.320, and overlap_ns 0.369 against 0.218, in 799 s of
   CPU against 642 s for its two runs (``signoff sim`` of each bench with and
   without the entries, on commit ee7096e, while other simulations shared the
   machine). Extracting the 48 cells took about 37 s of each run's wall time.
   The netlists of kumux_core and kumux_array were the same in both runs.

Layout
------

Resistors lost their implant in the written GDS
   The output stage's nulling resistors extracted as res_generic_po instead
   of res_high_po, so LVS failed on the two resistors alone. Magic's GDS
   output dropped the resistor marker layer (86/20) whenever the full DRC
   style had been run before the write, which the layout driver did to count
   errors. The driver now writes the GDS first and runs the DRC after it.

PMOS mirror dummies that were not shorted
   The interdigitated PMOS mirror of the error amplifier ends on d5 diffusion,
   so a dummy finger sharing that diffusion would have had one side on d5 and
   been compared as a real device. The two dummies have their own diffusion,
   with gate, source and drain on vdda, and LVS drops them.

Cells drawn twice in one session
   Sourcing a block script a second time in the same Magic session (the core
   sources the buffer and the bias, the buffer the amplifier and the output
   stage) drew every device again on top of the first, which gave 9 devices
   instead of 5 in the bias cell. Each block script now returns at once when
   its pin table already exists.

Generated devices placed by their bounding box
   ``magic::gencell`` places a new instance by the corner of its bounding box,
   not by the device origin, so wires drawn to computed terminal positions
   missed them. The block scripts put each generated cell back at its own
   origin with ``getcell``.

Kit drawing procedures that drew nothing
   The first LVS of the channel put the follower's source on the substrate
   net and split the hold capacitor into two groups. The kit's
   ``sky130::*_draw`` procedures (deep n-well, mcon, via2, via3) read the
   box in internal units and refuse, with a note in Magic's log only, a box
   given in microns as the block scripts give it. The deep n-well and every
   via2 and via3 were therefore missing, and the follower's p-well was part
   of the substrate. ``kumux_kit_draw`` now switches to internal units
   around the call.

Guard ring metal asked for under the wrong name
   The inverter columns asked the generator for ring metal on side ``s`` or
   ``n``, where its options are ``viagb`` and ``viagt``. The generator
   ignores keys it does not know, so the driver rings had no metal, and LVS
   found their taps and wells off the rails. The sides are now mapped to
   the generator's names.

Rails of one net left in pieces
   Each row of the channel sits on its own m1 rails, and LVS counted 26 nets
   against the schematic's 19, because nothing joined the four vdda rails
   or the bottom plates on either side of the hold via. An m2 strap up the
   east side joins the vdda rails, and the bottom plates are bridged on m3
   east of the hold via.

Sample lane 5 nm off its driver
   The smp_t lane was first placed 5 nm east of its driver's drain line,
   which left a 5 nm m2 jog, under the minimum width (met2.1). The lane now
   takes its position from the drain line itself.

Pmos wells of one row closer than 1.27 um
   The generator draws a well only 0.18 um beyond each pmos ring, so
   neighbouring pmos of a row left wells 0.4 to 1 um apart, which Magic
   flagged (nwell.2a). Each pmos row now has one well over it, and the row
   beside the follower joins the follower's well ring.

Input and bus lines beside the hold and source strips
   With each switch's nmos and pmos stacked and strapped on m2 over their
   strips, the input and hold lines ran side by side over the whole column.
   Magic's extraction (``signoff extract`` of the channel alone) gave
   12.3 fF from in to hold. Magic's extraction of the two switch devices
   alone in a scratch cell, with the generator's full m1 strips and short
   stubs, gave 6.2 fF, and 2.9 fF with m1 on one end of each strip. The switch
   columns now pair one phase each (the nmos switch with the pmos dummy on
   smp_t, the pmos switch with the nmos dummy on smp_c). Input strips leave
   away from the rows, hold strips meet in the gap between them, and input
   and hold strips keep m1 only on their own end (the generator's
   ``viadrn`` and ``viasrc`` coverage anchored to one side). The
   extraction now gives 3.8 fF from in to hold, 1.23 fF from smp_t and
   1.29 fF from smp_c. The select switches were drawn the same way, which
   brought the sense line's wiring from 16.8 fF to 10.4 fF in each channel
   (3.0 fF of it to src, against 12.5 fF before).

Hold feedthrough of the drawn switch
   The feedthrough bench on the extracted array at tt read -55.7 dB against
   the stretch row's -60 dB, where the schematic had read -102 to -106 dB,
   because the schematic's devices carry no coupling between source and
   drain strips. The extraction gave 3.8 fF from in0 to hold0, most of it
   between the input and hold contact strips that face each other across
   every finger of the sample switch. The switch devices are now contacted
   over a fifth of each strip's width (the generator's ``diffcov`` 20, one
   contact a strip), which brought the coupling to 1.9 fF and the bench at
   ff_hot to -60.6 dB. A tenth gave the same 1.9 fF, because a strip keeps at
   least one contact. The CI run of commit a6deba9 read -61.6, -62.6 and
   -60.6 dB at tt, ss_cold and ff_hot, a margin of 0.6 dB where the table of
   commit 78f82e1 had 52 dB on the schematic.

Planted follower fault that the drawn channel did not carry
   In the CI run of commit a6deba9 the planted fault fault_circuit_model,
   which put the follower's body on vss in the channel's schematic, went
   uncaught: follower_gain read 0.982 to 0.983, because the rows simulate the
   drawn array's extraction, which the patch did not touch. The slip could
   not be planted in the layout alone, because the follower's sources were
   tied by metal1 to both metal sides of its p-well ring, so ring and sources
   were one shape. The ring now has metal on its south side only, where one
   via ties it to the sleep tie's source strap, and the sources join on a
   metal1 bar of their own over the ring's north side, reached from the same
   strap by a metal2 line up the ring's east side. The patch replaces that
   one via with a via stack onto the hold capacitor's bottom plate (vss) and
   changes the schematic to match, and the fault rebuilds the layout before
   its row runs. On a patched copy LVS of kumux_array matched and bench
   follower read 0.862 at tt (``signoff sim``), against 0.982 on the product.

INL steps beside the reference channel
   The drawn array raised the INL row from 0.26 to 0.33 % on the schematic
   (table of commit 78f82e1) to 0.32 to 0.41 % (CI run of commit a6deba9),
   and the inl bench at ss, 1.7 V, 85 C with resistors and capacitors low, a
   crossing of the specification's ranges that no configuration ran, read
   0.537 % against the limit of 0.5 % (``signoff run
   signoff/kumux_slow_hot.toml`` at commit d5be314). Its residuals against
   the end-point line were a bow, deepest in the middle of the range, with
   channel 7 0.27 mV below it and channel 8 0.30 mV above it, the two
   channels beside the reference. Runs at tt had already ruled out the kit
   cells' extraction, the sample switch's contacts, the buses' load and the
   simulator's tolerance. The extraction of the array (``signoff extract``
   of kumux_array) showed the cause: every hold node coupled 0.366 fF to the
   sel line of the channel to its west, which runs up that channel's east
   edge 0.7 um outside the cell, about 0.16 fF of it through the gap between
   two channels' bottom plates to the hold capacitors' metal4 and about
   0.21 fF across to the metal2 hold line (one screen drawn at a time). For
   a signal channel that line is the select of the slot before, which has
   fallen again when the channel is read. For channel 8 it is sel_ref, which
   rises one clock after the hold and stays high through the frame, so
   channel 8 read high, and the reference's own hold took the same kick from
   sel7 during slot 7, so channel 7 read low. Each channel now has a metal3
   cover over its sel line, joined to the bottom plates, and a metal2 vss
   line along its west edge, and no hold node couples to another channel's
   sel line (under 0.005 fF). The crossing then read 0.465 %, a smooth bow
   with its deepest residual 1.79 mV at channel 6, in the CI run of commit
   d9166a4, against 0.429 % with the schematic array and core (``signoff
   sim --schematic`` at that commit), and the row inl_slow_hot holds it in
   CI. The same CI run read the INL row at 0.27 to 0.34 % at tt, ss_cold and
   ff_hot.

Two-finger switches with a gate contact on the rail side
   The series switches of the 40 MHz mode (XS1 and XS2, 20/0.15 in two
   fingers) were first drawn as one two-finger device each. Below a gate
   length of its own the kit's generator puts the poly contacts of
   alternate fingers at opposite ends, whatever ``botc`` asks, so the second
   finger's contact sat against the vss rail. Magic's full rules in ``make
   layout`` reported 32 errors in the core (metal1 minimum area and spacing
   at that contact and beside the gate bar), and nothing reached that
   finger's gate. Each series switch is now two single-finger halves of
   10/0.15 side by side, which LVS merges into the schematic's one device.

Planted circuit fault behind the schematic
   Once the second unit of each Miller pair had its own bottom-plate node
   (m1b, m2b), the schematic hunk of fault_circuit no longer applied, and
   ``signoff run signoff/kumux_core.toml`` reported the fault as an error.
   Its hunks were written again against the new files. On a patched copy
   ``signoff extract`` still matched the layout to the schematic, and the
   next run caught the fault by core_phase_margin at 16.2 to 17.4 degrees.

CI budget with the 40 MHz rows
   The 40 MHz rows were estimated at about 40 CPU minutes, and the clean-clone
   CI run of commit 2300cf5 had already used 165 of the 180 allowed. The
   wake bench, which held the whole circuit with the sequencer, took 41.6 of
   them. Its row needs the wake of the analogue blocks, not the flops, so the
   deck now drives the extracted array and core from sources at the
   sequencer's own times, as inl and overload do: wake rises 25 ns after the
   trigger, at the capturing edge, and the frames follow at the sequencer's
   clock counts. The sources of all four decks that need a wake (inl,
   overload, wake and frame_fast) come from one include,
   benches/frame_sources.spice, typed by scripts/frame_sources.py: a frame
   after a wake, an awake frame after the least tracking of two clocks, and a
   re-read with slow slots. Moved onto that include, the inl deck's reads at
   tt stayed within 0.003 mV on the schematic (``signoff sim`` at commit
   58af217 and after). The wake bench read 205.4, 226.5 and 190.7 ns at tt,
   ss_cold and ff_hot against 210.9, 230.7 and 193.2 ns with the sequencer
   (CI runs of commits a5082e6 and 2300cf5). The sources' edges are the
   sequencer's at tt, so its own delays at the other corners, a few
   nanoseconds, are no longer in the row; the frame, power_fast and powerdown
   benches still wake the whole circuit from a trigger.
   It took 6.7 CPU minutes against 41.6. The 40 MHz frame likewise runs from
   sources at every corner, and only power_fast, whose row is at tt, holds
   the sequencer at 40 MHz. The run of commit a5082e6 used 172.1 CPU minutes,
   under 180 and above the 150 aimed at.
