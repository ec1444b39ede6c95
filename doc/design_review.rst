Design review
=============

The plan was reviewed before any circuit was designed, and a second set of
cases was worked through it later. Each finding below was checked against the
circuit with the bench or run named beside it. Runs are ``signoff sim
signoff/kumux.toml BENCH --corner CORNER`` on the schematic unless the entry
says otherwise. The CI run of commit 50a69a1 ran every bench that has a row
(frame, settle, stability, wake, inl, offset, powerdown, feedthrough, overload
and sleepmove) at its corners, and each row was met. The benches buffer_dc and
acquire have no row and run only through their make targets.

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
       run of commit 50a69a1. The sequencer alone drew 1.73 uA from vddd
       asleep at ff_hot in a scratch run of its gate netlist.
   * - DR3
     - blocker
     - Phase margin at 20 pF falls to 44 to 52 degrees at ff_hot at the
       lowest Iq.
     - Output devices well above 15 gmi, a high_po nulling resistor in
       series with each 3 pF Miller capacitor, mirror poles well above GB.
     - Bench stability at tt, ss_cold and ff_hot (row phase_margin), 74 to
       76 degrees. ``make core-mismatch`` runs it on 30 mismatch samples at
       each corner (``records/core_mismatch.txt``): the least margin is 73.1
       degrees (ff_hot), and the sample with the lowest Iq has 73.2 to 74.5
       degrees.
   * - DR4
     - major
     - Iq follows the difference of the error amplifiers' offsets, about 40 %
       spread at 30 dB of gain.
     - Error amplifiers near 20 dB, output level set by a replica of the
       output device.
     - Bench offset prints iq_sig_ma and iq_ref_ma beside sigma_mv in every
       mismatch sample. ``make core-mismatch`` (30 samples at each corner,
       ``records/core_mismatch.txt``) gives Iq from 1.12 mA (ss_cold) to
       1.85 mA (ff_hot). The corner shift of the mean plus 3 sigma reaches
       31.8 % at ss_cold, inside the 35 % allowance, so no Iq servo is built.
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
       sleepmove (row sleep_input_move, 2 mV at most) reads such a channel in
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
       the settled read of the same slot, and fails above 2 mV.
     - Bench wake.
   * - 4
     - No run holds settling and phase margin on extracted buffers.
     - Held. The core is not drawn yet.
     - Pending (drawn_core).
   * - 5
     - The NMOS output device cannot meet 0.1 V Vdsat, gm/Id near 8 and the
       Iq spread together.
     - Held in part. The NMOS is sized for headroom (W 600, gm/Id near 20),
       and the Iq spread of 30 mismatch samples at each corner stays inside
       the 35 % allowance, so the servo was not needed.
     - Bench offset (Iq in each sample) and ``make core-mismatch``.
