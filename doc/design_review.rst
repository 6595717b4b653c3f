Design review
=============

A review of the plan before design work, made from the specification and the
plan alone, found the faults below. Each is kept with its failing case,
its severity, the fix that went into the design, and the test or run that
covers it. "Pending" means that the covering part is not built yet; its item
stands in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A chopped duty comparator with 15 mV offset leaves a dead band of
       twice its offset, up to 27 ps of even/odd on a 0.55 V pair.
     - serious
     - The trip code is found in each swap state and their mean is applied.
     - The lane's transmit and receive duty searches find the sensor's
       threshold in both swap states and apply the mean trip code (printed
       as ``dcc_tx_code`` and ``dcc_rx_code``). The logic bench with
       +-45 mV offsets is pending.
   * - R2
     - Duty error after the sensing point (selector clock pair offset,
       converter pulse-width distortion) is invisible to the loop.
     - serious
     - The selector clock pair of ``cml_pmux`` is sized for an offset sigma
       of at most 2 mV, and even/odd is measured on the PRBS averaging rising
       and falling transitions at each boundary.
     - ``even_odd_ps`` in ``nowdq/measure.py`` and its tests (a pure
       pulse-width distortion reads 0 ps). The duty bench and its mismatch
       run are pending.
   * - R3
     - A phase detector clocked by the converter output doubles the slicer's
       aperture delay, so the slicers sample 0.12 to 0.18 UI late.
     - serious
     - The detector is a ``strongarm`` clocked by the ``replica`` output that
       samples the converter output.
     - The lane prints ``sample_offset_ps``, the sampling clock edge against
       the forwarded clock edge at the pad. The model's aperture line is
       pending.
   * - R4
     - A 0.35 ns delay line has no lock point in half mode at fast and runs
       into its end on the slow ramp.
     - serious
     - ``dcdl`` has coarse and fine sections sized for 0.8 ns (full) and
       1.6 ns (half) at fast, and acquisition takes the lock point nearest
       mid-range.
     - The dcdl block bench prints range and step at slow and fast in both
       modes. The lane's DLL search takes the phase-detector transition
       nearest mid-range. The model's ramp is pending.
   * - R5
     - A calibration that cannot succeed (stuck forwarded clock) still ends
       in ready.
     - serious
     - Every step of the sequencer has a pass test and a time-out, and a
       failure names the step.
     - Pending (logic bench, stuck-clock and duty-beyond-range cases).
   * - R6
     - A separate offset trim against the pad level rails, because a
       terminated idle pad sits at vddq, above every DAC code.
     - serious
     - No separate trim. The per-slicer reference search absorbs the offset.
     - The lane's reference search centres each slicer's reference on its
       own sampled eye. The offset bench with 20 mismatch samples is
       pending.
   * - R7
     - The even slicer races the first deserialiser stage, whose clock comes
       from the same sclk edge.
     - serious
     - ``retime_lat`` moves the even output to the falling sclk edge.
     - The lane prints ``capture_margin_even_ps`` and
       ``capture_margin_odd_ps``.
   * - R8
     - A tail biased from a resistor reference gives 0.54 V of swing at
       slow, under the 0.55 V that a CML latch needs.
     - serious
     - ``cml_bias`` is a replica bias holding the unit's I·R_L at vdd/2.
     - The ``cml_bias`` block bench (typical and slow) and the clock bench.
   * - R9
     - Terminating both forwarded clock legs to vddq costs 7.2 pJ/bit in
       each direction.
     - serious
     - The DRAM bench source-terminates the clock, and ``ck_ac`` couples it
       into ``cml_buf`` with no DC termination.
     - The lane's ``write_energy_pj`` and ``read_energy_pj`` rows.
   * - R10
     - A closed-loop duty simulation costs about 1,900 CPU s a run.
     - serious
     - The sensor's threshold is found with DC inputs in both swap states,
       and the clock is simulated only at the codes that the search visits.
     - CI time of the lane bench. The closed-loop duty make target is
       pending.
   * - R11
     - A 550 mVppd clock target leaves the multiplexer's latches about
       0.28 V.
     - minor
     - Target 1.0 Vppd at slow.
     - The clock bench rows at every corner.
   * - R12
     - The residual offset target of 4 mV ignores DAC step and DNL.
     - minor
     - Target 5 mV.
     - Pending (offset bench).
   * - R13
     - A DRAM-end termination on the controller's vddq puts 3.6 pJ/bit
       into the write energy.
     - minor
     - The DRAM bench has its own supply ``vddq_dram``.
     - The lane's write energy counts only ``vdd`` and ``vddq``.
   * - R14
     - Setup plus hold at one instant does not move with the sampling
       point.
     - minor
     - Worst setup plus worst hold over the run, per slicer.
     - Pending (model).
   * - R15
     - The supply-step line assumed a short delay line.
     - minor
     - Budgeted at the longest delay in use, 0.08 UI.
     - Pending (model).
   * - R16
     - In half mode at fast the eye can be wider than the DAC range.
     - minor
     - A window touching a DAC end is flagged as clipped.
     - Pending (logic).

Second review of the plan
-------------------------

A second reading of the plan and the specification found five cases. None was
simulated by that review. The DCC range case was checked on the cml_chain block
bench at typical and slow; the other four concern parts that are not built yet,
so their rules are written into the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The receive dividers and the DLL (which locks modulo half a period)
       can leave the 16-bit word boundary off by any of 0 to 15 bits. A
       self-synchronising PRBS checker passes at every offset, so training
       ends ready with every read word rotated.
     - serious
     - After the reference search, train on a fixed word whose 16 rotations
       all differ, set the shift from it, and fail the step if none is found.
     - Pending (``word_alignment``). The lane compares bits after a lag
       search, which does not stand in for this.
   * - S2
     - Idle-gap duty tracking reads a filter that has not settled (tau
       300 ns) and walks both trip codes to their rails, so their mean
       returns to mid-code.
     - serious
     - A duty read only in gaps of at least 5 tau, one swap state per gap,
       and the filter's lag in the model that drives the logic bench.
     - Pending (``idle_gap_duty``).
   * - S3
     - A 6-bit DCC of +-5 % cannot hold a 45 mV sensor offset plus a 3 %
       clock error at slow. One trip code clips, the mean applies 1.95 %
       instead of 3 %, and 21 ps of even/odd remains.
     - serious
     - cml_dcc has a 7-bit code with a 0.177 %/LSB step. The duty step must
       fail when either trip code reaches a rail.
     - The cml_chain block bench gives 38.2 to 61.4 % duty over the code at
       typical and 38.8 to 60.6 % at slow (+-10.9 %, against the +-9.5 %
       needed). The rail test is pending (``duty_rail_test``).
   * - S4
     - With DQ stuck low, both slicers output 0 at every code, an all-zero
       stream satisfies the PRBS recurrences, the window spans all 128 codes
       and the sequencer sets ready on a dead link.
     - serious
     - The checker counts an all-zero state as an error and refuses lock.
       Logic bench cases with DQ stuck low and stuck high.
     - Pending (``stuck_dq``).
   * - S5
     - A duty bench with no input duty error and no sensor offset passes a
       DCC with almost no range.
     - serious
     - Run the duty bench with +-3 % input duty error and a 45 mV sensor
       offset, and report the worst even/odd.
     - Pending (``duty_bench`` and the ``even_odd`` row).
