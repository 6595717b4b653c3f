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
     - The logic bench's cases ``sensor_offset_plus`` and
       ``sensor_offset_minus`` (+-45 mV on the model), the characterisation's
       thresholds in both swap states, and the duty bench's 45 mV offset
       made as a threshold shift of one comparator input device.
   * - R2
     - Duty error after the sensing point (selector clock pair offset,
       converter pulse-width distortion) is invisible to the loop.
     - serious
     - The selector clock pair of ``cml_pmux`` is sized for an offset sigma
       of at most 2 mV, and even/odd is measured on the PRBS averaging rising
       and falling transitions at each boundary. The multiplexer's latches
       run on a local clock one stage behind the selector, and a limiting
       stage in ``cml_clkdrv`` makes the sensed pair square, so that its DC
       null is its duty null. In the layout the selector's clock pair, the
       latch pairs and the converter's pairs are drawn as interleaved units
       with dummies, and both halves of each stage are mirrored.
     - ``even_odd_ps`` in ``nowdq/measure.py`` and its tests (a pure
       pulse-width distortion reads 0 ps), the duty bench at both temperature
       ends on the extracted drawn blocks in CI, and the recorded
       ``duty-mismatch`` make target (20 samples at typical on the
       schematics before the layout, worst 18.5 ps).
   * - R3
     - A phase detector clocked by the converter output doubles the slicer's
       aperture delay, so the slicers sample 0.12 to 0.18 UI late.
     - serious
     - The detector is a ``strongarm`` clocked by the ``replica`` output that
       samples a reference converter on the un-rotated clock.
     - The lane prints each slicer's decision instant against the forwarded
       clock edge at the pad (``sample_phase_even_ps``,
       ``sample_phase_odd_ps``). The model's detector nulls at
       pad_to_sclk + replica + detector aperture = pad_to_ref modulo half a
       period, with both apertures characterised. The apertures do not
       cancel (the detector decides 63.8 ps after the replica edge, the
       slicer 33.0 ps after sclk at typical), and the read eye's centre lies
       about 15 ps after the pad clock edge because the clock legs end open
       and the data line is terminated. The replica is trimmed at typical to
       take up both, so the slicers decide 8.8 to 18.2 ps after the pad clock
       edge at typical and fast and 2.0 to 3.5 ps at slow, between -20 and
       105 C (committed records). The planted fault ``replica_trim`` (the
       replica's delay-stage pull-down drawn 1 um instead of 10 um, 88 ps
       more replica delay at typical and 128 ps at slow) moves the sampling
       instant early by about that much; the read margin (setup plus hold)
       sees it where the setup slack runs out, at slow: -0.072 UI on the
       faulty copy in the clean-clone CI run of 673d350, which catches it
       (0.556 and 0.577 UI at typical and fast). The lanes of that run
       decide 5 / -3 / 11 ps after the pad clock edge (even slicer).
   * - R4
     - A 0.35 ns delay line has no lock point in half mode at fast and runs
       into its end on the slow ramp.
     - serious
     - The delay line is replaced by the phase interpolator, whose 8-bit code
       wraps, so every period has a lock point and tracking has no end.
     - The ``cml_pi`` block benches (one turn is a period in both modes), the
       logic bench's cases ``tracking_wrap`` and ``detector_stuck`` (no
       change within 272 codes fails the phase step), and the model's ramp,
       which tracks the unwrapped code through the temperature ramp and the
       supply step.
   * - R5
     - A calibration that cannot succeed (stuck forwarded clock) still ends
       in ready.
     - serious
     - Every step of the sequencer has a pass test and a time-out, and a
       failure names the step.
     - The logic bench's cases ``forwarded_clock_stuck``,
       ``duty_beyond_range``, ``dq_stuck_low`` and ``dq_stuck_high``, each
       ending in a named failed step and never in ready.
   * - R6
     - A separate offset trim against the pad level rails, because a
       terminated idle pad sits at vddq, above every DAC code.
     - serious
     - No separate trim. The per-slicer reference search absorbs the offset.
     - The offset bench: 20 fixed-seed mismatch samples, a known level at
       the pad through the bench source, and the reference search as the
       logic does it (``slicer_offset`` row).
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
     - The duty bench follows this method and prints its CPU seconds. The
       closed-loop duty make target is pending (``closed_loop_duty``).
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
     - The offset bench (``slicer_offset`` row).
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
     - The model's ``read_margin`` and its tests (setup and hold swap with
       the sign of the drift, the worse slicer is picked in both orders).
   * - R15
     - The supply-step line assumed a short delay line.
     - minor
     - Budgeted at the longest delay in use, 0.08 UI.
     - The model's ``read_margin`` steps the supply by +-5 % at the worst
       instant, on the worst sclk edge of a held code under a +-5 % step
       at three temperatures (P3, P5).
   * - R16
     - In half mode at fast the eye can be wider than the DAC range.
     - minor
     - A window touching a DAC end is flagged as clipped.
     - The RTL's reference search sets ``clipped`` (the logic's unit tests
       of the search).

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
     - The receive dividers and the phase loop (which locks modulo half a period)
       can leave the 16-bit word boundary off by any of 0 to 15 bits. A
       self-synchronising PRBS checker passes at every offset, so training
       ends ready with every read word rotated.
     - serious
     - After the reference search, train on a fixed word whose 16 rotations
       all differ, set the shift from it, and fail the step if none is found.
     - The logic bench's cases ``word_rotation_0``, ``word_rotation_5`` and
       ``word_rotation_11`` (2,048 PRBS15 bits checked after ready), and the
       unit test that the 16 rotations of ``ALIGN_WORD`` differ.
   * - S2
     - Idle-gap duty tracking reads a filter that has not settled (tau
       300 ns) and walks both trip codes to their rails, so their mean
       returns to mid-code.
     - serious
     - A duty read only in gaps of at least 5 tau, one swap state per gap,
       and the filter's lag in the model that drives the logic bench.
     - The logic bench's cases ``idle_gaps_short`` (no read) and
       ``idle_gaps_long`` (one read a gap, codes follow a duty drift), with
       the filter's lag in the model's plant.
   * - S3
     - A 6-bit DCC of +-5 % cannot hold a 45 mV sensor offset plus a 3 %
       clock error at slow. One trip code clips, the mean applies 1.95 %
       instead of 3 %, and 21 ps of even/odd remains.
     - serious
     - cml_dcc has a 7-bit code with a 0.177 %/LSB step. The duty step must
       fail when either trip code reaches a rail.
     - The cml_chain block bench gives +-11.3 % at typical and +-10.5 % at
       slow at 1 GHz, against the +-9.5 % needed. The logic bench's cases
       ``trip_code_at_rail`` and ``duty_beyond_range`` fail the step.
   * - S4
     - With DQ stuck low, both slicers output 0 at every code, an all-zero
       stream satisfies the PRBS recurrences, the window spans all 128 codes
       and the sequencer sets ready on a dead link.
     - serious
     - The checker counts an all-zero state as an error and refuses lock.
       Logic bench cases with DQ stuck low and stuck high.
     - The logic bench's cases ``dq_stuck_low`` and ``dq_stuck_high``, and
       the checker's unit tests on all-zero and all-one streams.
   * - S5
     - A duty bench with no input duty error and no sensor offset passes a
       DCC with almost no range.
     - serious
     - Run the duty bench with +-3 % input duty error and a 45 mV sensor
       offset, and report the worst even/odd.
     - The duty bench: +3 % and -3 % input duty and a 45 mV sensor offset,
       at -20 and 105 C at every corner, worst case printed.

Review of the first lane
------------------------

The first lane was read from its own decks, logs and waveforms at the three
corners. Each item names the run that now shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The receive duty code found on a 9 ns clock-path run did not hold in
       the lane (slow: 1.5 mV and 499.4 ps there, 50 mV and 518.4 ps in the
       lane), and the short run was not monotonic in the code.
     - serious
     - The slow element is the forwarded clock's AC coupling in ``ck_ac``
       (cap_cmim into rhigh, tau 1.6 to 2.3 ns), kicked by the first clock
       edges. Characterisation holds the clock for 16 ns, checks that the
       sensed pair's two-period means agree to 2 mV, and starts the duty
       sensor's filters at the pair's mean.
     - The characterisation's ``--settling`` run (slow, 60 ns: -20.36 mV at
       16 ns, -19.71 mV at 60 ns). The lane prints ``rx_spacing_error_ps``,
       ``write_even_odd_ps`` and ``pad_to_sclk_ps``.
   * - L2
     - The bench clock had no duty error, so the transmit loop had nothing
       to correct.
     - serious
     - The lane's bench clock runs at 52 % duty.
     - The lane's ``dcc_tx_code`` and ``write_even_odd_ps``, and the duty
       bench at +-3 %.
   * - L3
     - Eye height was taken at the clock edge, 70 to 120 ps before the
       slicers decide.
     - minor
     - Model and lane take the eye at the clock edge plus the aperture that
       the characterisation measures on the strongarm.
     - The lane's ``read_eye_height_mv`` and the model's ``lane_eye``.
   * - L4
     - Every receive run warned of a singular matrix in duty_sense's rhigh,
       and failed operating points were retried under five settings.
     - moderate
     - ``rx_clock`` starts from a decided state with ``.ic``; one solver
       setting serves every deck and a run that fails, fails.
     - Every bench of the sign-off runs under ``decks.SOLVER``.
   * - L5
     - 1,014 to 1,214 CPU s a lane corner; CI past 120 minutes on 2 cores.
     - serious
     - The lane characterises only what training needs, the searches left
       the signed-off path, and the whole-lane transient was cut.
     - Each bench prints its CPU seconds. The lane is still over its 1,000 s
       budget (``lane_cpu`` in ``signoff/pending``).
   * - L6
     - The read margin is the tightest row.
     - serious
     - The model's margin was built at slow first, and margin is recovered
       in the design.
     - The model bench's ``read_margin`` row, pending with its best figure.
   * - L7
     - ``make lane`` was silent, the corners were typed twice, the write eye
       was not printed.
     - minor
     - Each step prints its CPU seconds, corners are read from the locked
       limits, and the lane prints the write eye at the DRAM pin.
     - ``make lane``; ``nowdq/spice.py`` reads ``signoff/nowdq.limits.toml``.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A mid-range DLL lock leaves about 1.9 ns from pad to sclk, and a 5 %
       supply step moves the sampling point by about 0.17 UI.
     - serious
     - First a least-delay lock with a guard, which was not enough (Design
       failures, Read margin attempts). The phase is now set in CML, and
       the CMOS in use is the converter and ``clkdrv`` alone (P3).
     - The model's ``read_margin`` with the RTL's codes; the lane prints
       ``pad_to_sclk_ps``.
   * - D2
     - The CI budget did not fit on 2 cores.
     - serious
     - The model bench characterises the receive clock path in one run per
       temperature with codes and supply stepped inside it, and slow nodes
       start settled.
     - Each bench prints its CPU seconds. The clean-clone CI run of 328bfe6
       took 78 minutes on 8 cores (lane 2,733 to 3,147 and model 3,232 to
       3,658 CPU s a corner), so 2 cores still cannot fit it (``lane_cpu``
       in pending).
   * - D3
     - The drawn blocks' rows would fail at slow on the first sizing.
     - serious
     - cml_bias holds I·R_L at 0.55 vdd, and predrv was resized. Each block
       row was run on the schematic at every corner before drawing, then
       extracted.
     - The cml_bias block bench (0.622 V at slow, 0.6 V or more at every
       crossing), the predriver bench on the schematic (49 ps at slow), and
       ``signoff run`` of each drawn block's configuration in CI, which runs
       its row at every corner on the extracted netlist.
   * - D4
     - In half mode the DCC range is +-5.8 % of a 2 ns period and a trip code
       rails under +3 % duty and a 45 mV offset.
     - serious
     - ``cml_dcc`` has a ``half`` input that doubles the DAC unit current.
     - The cml_chain bench (+-11.76 % at 500 MHz at slow) and the logic
       bench's case ``half_mode_duty_and_offset``.
   * - D5
     - The receive sensor could not see skew between sclk and sclk_b.
     - serious
     - The sensor reads ``edge_latch``, set by the rising edge of sclk and
       reset by the rising edge of sclk_b.
     - The edge_latch block bench (the sign follows +-10 ps of spacing at
       every corner, 2.3 to 2.5 mV/ps) and the lane's
       ``rx_spacing_error_ps``.

Review of the receive phase change
----------------------------------

The read phase moved from the CMOS delay line into CML, with a quadrature
generator (``cml_quad``) and a phase interpolator (``cml_pi``). The two cells
were proven on their own block benches first, and the read clock level, the
logic, the model and the lane now run on them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - An RC-CR network on a square clock puts the high-pass crossing at the
       input edge, so limited I and Q come out 41 to 54 degrees apart.
     - serious
     - ``cml_quad`` shapes the clock with four poles near the clock
       frequency ahead of the network, and limits each output. No stage after
       the network has gain at DC, so an offset cannot split Q's rising and
       falling crossings. The quadrature trim was not needed.
     - The ``cml_quad`` block bench with the forwarded clock through ck_ac
       and ``cml_buf`` and a real ``cml_pi`` as load: ``angle_*_deg`` within
       88.5 to 91.6 degrees and ``third_harmonic_*_pct`` at most 2.2 % at
       every locked and crossed corner in both modes, and at -20 and 105 C.
       Two mismatch seeds at typical (94.2 degrees worst) are recorded, not
       judged.
   * - P2
     - Limited I and Q with edges far faster than their 250 ps spacing make
       the interpolator jump from one edge to the other.
     - serious
     - ``cml_pi`` band-limits its inputs with capacitance switched by
       ``half``, steers 64 equal tail units between the I and Q pairs, each
       through its own gate and switch pair so that every code step moves one
       unit, and limits the sum.
     - The ``cml_pi`` block benches (``cml_pi.sp`` at 1 GHz,
       ``cml_pi_half.sp`` at 500 MHz) with ``cml_quad`` in front print the
       largest and smallest step over all 256 codes at a time step the solver
       resolves, monotonicity, divider slips and runt half periods of sclk;
       their measures are checked on an ideal chain
       (``tests/test_cml_pi_bench.py``). Every run was monotonic with 0 runts
       and 0 slips over 512 sclk edges. The largest step is 4.58 / 5.18 /
       4.97 ps at typical / slow / fast at 1 GHz and 5.35 ps with mismatch
       seed 1 at typical, and 9.81 / 9.56 / 11.16 ps at 500 MHz. Not met at
       slow and with seed 1 at 1 GHz, and at fast at 500 MHz
       (``pi_monotonic`` in ``signoff/pending``). The crossed corners at
       1 GHz are on ``doc/results/crossed_cml_pi.md``; those at 500 MHz are
       not run (``crossed_cml_pi``).
   * - P3
     - A 5 % supply step moves the CMOS after the interpolator and the
       slicer's own decision delay before the loop re-tracks.
     - serious
     - At most 300 ps of CMOS after the interpolator at slow: a converter of
       two mirror amplifiers with a small latch, and ``clkdrv`` on both its
       outputs. The model's supply-step line is the peak to peak of the
       decision instant through the loop's re-tracking, with the clock
       shift, the replica and both apertures characterised at the supply and
       temperature ends.
     - ``benches/blocks/rx_clock.sp`` at 1 GHz: 209.7 / 286.6 / 174.4 ps from
       the interpolator to sclk at typical / slow / fast (340.0 ps at slow
       at 500 MHz, ``pi_to_sclk`` pending for half mode). The model bench's
       ``read_margin_ui`` at every corner with the logic's codes, from the
       characterisation's clock points held from the start under +-5 %
       steps at -20, the corner's and 105 C (``nowdq/characterise.py``,
       ``points_run``), and the planted fault ``replica_trim``.
   * - P4
     - Every receive CML stage counts twice per bit in half mode, so half-mode
       read energy can pass 24 pJ/bit.
     - serious
     - ``half`` halves every tail in ``cml_quad`` and ``cml_pi``.
     - The benches' supply currents in both modes: ``cml_quad`` 2.81 mA at
       1 GHz and 1.47 mA at 500 MHz at typical, ``cml_pi`` 1.20 mA at 1 GHz
       and 0.66 mA at 500 MHz at typical (0.92 and 0.46 mA at slow, 1.52
       and 0.89 mA at fast) on the whole ``cml_pi`` benches.
       The half-mode lane's energy is pending (``half_mode_lane``).
   * - P5
     - Characterising 256 codes at every temperature and supply does not fit
       CI.
     - serious
     - The phase curve once a corner, one code a period over 128 codes
       around the predicted lock in four walks of 32 codes, each from a held
       code, with straight lines on the rest of the turn (the model fails
       when its loop leaves the walked codes), and the shift, replica and
       apertures at one held code (32) at -20 C, 105 C and the corner's
       temperature with +-5 % steps. The lane walks only 32 codes around its
       predicted lock.
     - The model bench at every corner (its characterisation prints each
       run's CPU), the committed records ``tests/cases/char_*.json``
       (``make char-cases``) that the logic bench trains on, and the tests of
       the walk's schedule, unwrapping and window in
       ``tests/test_characterise.py``. The shift is taken at one code, not a
       few a quadrant, because each code is a whole read clock in the deck
       (about 400 CPU s a temperature), and how the shift varies with the
       code is not measured.
