Design review
=============

The plan was reviewed before any circuit was designed, by working concrete cases through it at the
worst corner with real loads and cycle-level loop arithmetic. No circuit was simulated in the review.
Each fault below was fixed in the plan without easing a limit, and each names the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 12 38 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - Breaks lock and relock
     - At N = 8 one count of error in a 16-cycle window drifts ``fb`` 156 ps a cycle. With the TDC
       saturated and the integrator held, the proportional path corrects 40 to 100 ps a cycle and the
       phase never enters the span.
     - The integrator never holds. A saturated reading enters both paths as a fixed value of about
       20 steps, and only the proportional gain is doubled for 16 cycles.
     - ``tests/test_rtl.py`` (filter against its reference on saturated readings); model relock row
   * - R2
     - Breaks the retime row
     - At ff_cold and N = 8 the sweep spans more than one period, so it can see one falling crossing
       of each kind. Parking at code 16 leaves about 4 ps to the sampling edge.
     - With a single falling crossing b the code is b - 10 or b + 10, which keeps 0.34 period on each
       side for steps of 94 to 240 ps.
     - retime_margin row at ff_cold; logic bench case ``single_crossing``
   * - R3
     - Breaks the DCO range rows
     - A typical range of 300 to 1050 MHz absorbs a corner spread of only 1.75, while ring delay
       spreads about 2 or more.
     - The typical range is 400/sqrt(k) to 800*sqrt(k) MHz for the measured spread k, about 260 to
       1240 MHz, in 16 bands.
     - dco bench at twelve supply and temperature points
   * - R4
     - Breaks the retime row
     - At ss_hot and N = 16 the open-loop divided edge can come 17.5 ns after the reference edge, so
       ``din`` is read a cycle late and a crossing is booked two codes late.
     - Each code is held two reference cycles and ``din`` is read in the second through two
       synchronising flops.
     - logic bench case ``late_divided_edge``; retime_margin row
   * - R5
     - Breaks the retime row
     - The margin sum lost the helper power-down term and rounded the midpoint up, leaving 0.15
       period.
     - The rounding rule is (b1 + b2 - 1)/2 rounded down on the lowest pair, the DTC step is at most
       240 ps at ss_hot and the delay at most 7 ns, giving 341 ps against 312 ps.
     - retime_margin and retime_margin_mismatch rows
   * - R6
     - Breaks bandwidth and peaking
     - Counts 14 apart at N = 8 give the DCO gain to 14%, which moves the bandwidth to 1.18 MHz with
       2.03 dB of peaking at ss_hot.
     - Every band's gain is counted over 64 cycles at cold start and the TDC step is measured, and
       the filter scales to both.
     - model bandwidth and peaking rows with a gain read one count off
   * - R7
     - Breaks lock at some conditions
     - With 4-cycle counts a target just outside band k and one just inside band k+1 give the same
       counts, so the fine word can pin at an end.
     - 64-cycle band table, the band with the target nearest its middle, a 32-cycle verification
       with a neighbour recount, and an overlap of 15% of the fine range and 1.6% of frequency.
     - dco_band_overlap row; logic bench case ``band_boundary``
   * - R8
     - Breaks lock in service
     - A supply droop moves ``divdel`` by up to 320 ps. A retiming slip saturates only one reading,
       so four successive saturated readings never occur.
     - Loss of lock is also declared on two saturated readings within 64 cycles.
     - ``tests/test_rtl.py`` (lock detector cases); logic bench case ``slips``
   * - R9
     - Costs relock time
     - Changing the modulus from 16 to 15 flips five bits across clock domains, and a half-written
       value is out of range.
     - ``n`` changes only in reset, and the phase walk uses a ``slip`` toggle and ``slip_dir``
       synchronised in the divider.
     - divider bench with slips in both directions
   * - R10
     - Loses the stretch jitter row
     - A 0.45 MHz fine step and a -95 dBc/Hz DCO give 11.6 ps, leaving little room under 15 ps.
     - 9-bit fine word with a step of 0.25 MHz or less and a DCO budget of -98 dBc/Hz at 1 MHz.
     - jitter and jitter_stretch rows
   * - R11
     - Breaks lock at the fast corner
     - A 300 ps phase step is five saturated readings at ff_cold and trips loss of lock.
     - The loop bench steps the phase by four measured TDC steps, and loss of lock is armed only
       after lock.
     - loop bench
   * - R12
     - Costs CI time
     - The loop run was estimated at 13 to 45 minutes.
     - 1.5 us to settle and 0.5 us for the spur, and the two-run form where a corner exceeds 30
       minutes.
     - CPU time recorded with each loop run

A second reading of the plan against the specification found five more cases, again by arithmetic
alone. Each held for the plan as it stood.

.. list-table::
   :header-rows: 1
   :widths: 5 12 38 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - Breaks lock in service
     - A target near the middle of a band overlap lies about 1% from the band's end. Locked at
       -40 C, a warming die or a supply step moves the ring by more than that, the fine word pins and
       the TDC saturates. Recalibrating with the current band cannot reach the target, and since
       lock is never declared again nothing retries until N is written.
     - Loss of lock counts the frequency and chooses band and fine word afresh before calibrating,
       and a relock timeout takes the same path.
     - logic bench case ``drift_timeout``; model relock row
   * - C2
     - Breaks the retime row and relock
     - A band table made at cold start is trusted at an N step after a 2% drift. The count of 502
       instead of 512 lies inside the band and is accepted, so calibration centres the edge at
       784 MHz and the pull to 800 MHz moves it 140 ps, leaving 215 ps against 312 ps. At 4% the
       phase walk loses ground.
     - The table is rescaled from the last locked fine word before the band is chosen, and the fine
       word is corrected from the verification count before calibration.
     - logic bench case ``stale_table``; model relock row with a table made at another temperature
       and supply
   * - C3
     - Hides a bandwidth error
     - A model at 2 MHz against transistors at 4 MHz differs by only 14% of the step in RMS over
       40 cycles, so the 20% agreement row passes while the loop breaks its 3.5 MHz limit.
     - The RMS difference is divided by the RMS of the transistor response over the same cycles,
       and a test with the loop gain doubled must fail.
     - step_agreement row; ``tests/test_measure.py`` (a model with twice the loop gain fails)
   * - C4
     - Breaks bandwidth and peaking
     - At cold start the TDC step is measured before retiming is calibrated. With the reset DTC code
       on the sampling edge, ``fb`` jumps by a DCO period at random, the ramp's slope is wrong and
       every later relock uses the wrong gain.
     - Retiming is calibrated before the TDC step is measured.
     - logic bench case ``reset_code_on_edge``
   * - C5
     - Hides the largest spur term
     - The loop run fed ``vdda`` and ``vddd`` from ideal sources, so supply coupling, the largest
       budgeted spur term, could not appear in the spur figure.
     - The loop run has a stated supply network: 1 nH and 0.5 Ohm for each supply, a shared return
       of 0.5 nH and 0.1 Ohm, 51 pF and 97 pF of MIM decoupling with 0.2 Ohm in series.
     - loop bench, ref_spur row

The first closed loop was reviewed from its netlists, benches and waveforms, with short
single-block runs at tt. The whole loop was not rerun for that review.

.. list-table::
   :header-rows: 1
   :widths: 5 12 38 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - The technique is unverified
     - The loop's DTC code came from a rule in the bench's Python, fed with ideal edge times and an
       assumed window of 0.4 period, while ``helper_en`` was tied low and ``din`` reached no logic.
       A slip in H1, H2, the fixed delay or the synchronisers changed no signed-off figure.
     - The calibration chooses the code from ``din`` as the transistor helpers give it, in the retime
       bench at N = 8 to 16 at every corner and under mismatch, and in the loop's settling run.
     - retime_margin and retime_margin_mismatch rows (retime bench on transistors at every corner and six mismatch samples); the relock run (``make loop-relock``), in which the logic calibrates through the transistor helpers in the loop; logic bench fault ``logic_din_first_cycle``. The settling run takes its code from a prediction and does not calibrate through the helpers.
   * - D2
     - Breaks the retime row in service
     - The retiming flop and H1 were dynamic C2MOS flops. At tt ``fb`` sat between the rails for
       ``divdel`` offsets of 37.0 to 37.6 ps, and a 150 to 320 ps drift brings the edge that close.
     - Static master-slave flops with regenerating latches, H1 still an exact copy.
     - ``benches/retime_helper.sp`` and the h1_offset row of the drawn cell (time constant 41.5 ps at ss_hot on the extracted cell, against its 30 ps budget, stated in the datasheet; H1 offset 0.07 ps)
   * - D3
     - Loses lock on an ordinary supply step
     - The unstarved ring moves 1.03 GHz/V at 800 MHz, so a 10 mV step on ``vdda`` saturates the TDC
       for about 25 cycles, and 1 mV of 50 MHz ripple uses the whole supply share of the spur budget.
     - The model gives the largest ``vdda`` step that holds lock and the ripple that keeps the spur
       row, and the datasheet states both.
     - model bench figures ``vdda_step_mv`` and ``vdda_ripple_mv``; datasheet supply requirement
   * - D4
     - Voids the step comparison
     - The DCO bench read two cycles 1.2 cycles after a ``uic`` start, 0.17% low, so the loop run
       started about 3 MHz high and its first cycles were a frequency error, not a phase step.
     - Presets come from at least 20 settled cycles, corrected from an open-loop run of the same deck.
     - loop bench presets from an open-loop run read over 20 settled cycles; step_agreement row
   * - D5
     - Lets a faulty loop pass
     - The lock check counted DCO cycles per ``fb`` period, which is N at any frequency, and the spur
       was one bin at 50 MHz on ``dco_out``, which misses a 25 MHz limit cycle and never sees
       ``clk_out``.
     - DCO cycles are counted per reference period, and the spur is read on ``clk_out`` from a
       windowed spectrum with the largest tone below 50 MHz printed beside it.
     - ``tests/test_measure.py`` (a loop at the wrong frequency, a 25 MHz tone on the edge times); loop bench figures ``ref_spur_dbc`` and ``tone_below_ref_dbc`` on ``clk_out``

The self-calibrating loop was reviewed from its netlists, benches, logic and model, with model runs
at three corners and short transistor runs, and the repairs were read once more with a small
quantised loop model (G1 to G5). The supply-step finding E1 is later work and stands on the
pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 12 38 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - Loses lock on an ordinary supply step
     - At tt and N = 16 a 2 mV step on ``vdda`` drops lock and costs a full relock with band search.
       The loop holds a frequency step of about 1.8 MHz, and the unregulated ring moves about
       1 GHz/V.
     - None yet. A supply-compensated DCO and a wider tracking range come after the specification
       is closed, so that a 50 mV step holds lock at every corner.
     - pending rows ``vdda_step_held`` and ``vdda_step_transistors``; the datasheet's ``vdda``
       requirement (steps below 1.37 mV, 50 MHz ripple below 1.6 mV)
   * - E2
     - Misleading figure
     - The step comparison started the model at the transistor run's own first reading, so
       reading 0 agreed by construction, and the model ran the bench's gains in the filter's
       start-up boost.
     - Two runs start from the same presets at +4 and -4 TDC steps with the logic's tracking gains.
       The comparison takes half their difference over readings 1 to 10, for transistors and model
       alike, and the model starts at the placed step, never at a reading.
     - step_agreement row; ``tests/test_loop_bench.py`` (identical runs give 0%, reading 0 is left
       out, twice the kp fails)
   * - E3
     - Weak margin, misleading rows
     - The filter and the TDC ramp used the band's average gain, so kp moved by 16 to 23% when a
       0.06% change of the band ends flipped the band at a tie, and TDC_SCALE depended on the
       cold-start band.
     - The local gain at the locked frequency, the average times f^2/(f_low f_high), scales the
       filter, in the logic and its model. The ramp fits the period through the band ends and the
       locked word, so TDC_SCALE also holds on a curved fine characteristic.
     - model bandwidth and peaking rows over cold-start N, target N, count errors and band ends moved
       by 0.2% either way, with the loop-gain spread printed; ``tests/test_logic.py`` (local gain
       against a known table, a tie in both band orders, the ramp's fit on bowed periods); logic
       bench cases ``gains_across_start_n``, ``cold_start_8`` and ``cold_start_15``
   * - E4
     - Lets an open loop pass
     - The ten-cycle runs held only the filter, lock detector and a bench control block with the
       bench's gains, and their check passed with kp = ki = 1.
     - The whole logic runs in manual mode, its registers written before the run with the tracking
       gains that the logic computes. Runs start at +4 and -4 steps, and the check needs N DCO
       cycles a reference period, opposite corrections of the right sign, a first word change
       within one LSB of the bit-exact filter's and a final phase within 1.5 steps.
     - lock_typical and lock_corners rows; ``tests/test_measure.py`` (an open loop, a wrong sign and
       twice the first change fail)
   * - E5
     - The technique is unverified in the loop
     - No loop run calibrated through the transistor helpers, while the record said the settling
       run did. The settling run's code rule ignored the flop's setup time.
     - A relock run at tt writes the table, locks at N = 16 and relocks on a DIVIDE write of 16, and
       the logic calibrates from ``din`` of the transistor helpers. The predicted code of the other
       runs places the edge against the sampling point set by the measured setup time.
     - ``make loop-relock`` and its record in the datasheet; ``tests/test_loop_bench.py``
       (predicted code with the setup time)
   * - E6
     - A calibration failure stalls relock
     - With stuck helpers a failed sweep was repeated, the relock timed out in acquisition and
       looped, and only 6 to 12 of 72 relocks a corner locked within 5 us. ``locked`` pulsed for
       one cycle in RECOUNT.
     - A failed sweep is not repeated. It sets the status bit, takes the last good code for its N
       (16 where none exists) and goes on to the phase walk. ``locked`` is 0 outside tracking.
     - logic bench cases ``stuck_helpers_low``, ``stuck_helpers_high`` and ``lock_trace``; model
       bench figures ``relock_stuck_us`` and ``relock_stuck_within_5us`` over 144 relocks a corner.
       In the sign-off run at 0692fbb 144 of 144 relocked within 5 us at ss_hot and ff_cold, but
       142 at tt. The slowest took 10.4 us, because N = 9 had no good code yet and code 16 put
       ``divdel`` 0.008 of a period from the sampling point. This stays open.
   * - E7
     - The main job fails on a fresh clone
     - ``make loop`` stopped at once, because the extracted retime cell was not drawn.
     - ``make loop`` and ``make loop-corners`` draw the cell first.
     - ``make loop`` from a fresh clone of 97c6226 with an empty home folder set up the Python
       environment, drew the cell and locked at tt (worst phase -0.98 steps, 7.648 mW, -74.98 dBc,
       3461 CPU seconds for the whole loop run and 4594 for the bench), in 82 minutes of wall time
       on a machine shared with other runs

.. list-table::
   :header-rows: 1
   :widths: 5 43 27 25

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - G1
     - Manual mode started with the DCO and bias off and doubled kp for 16 cycles, so a one-LSB
       check of the first word change failed a correct loop.
     - The bench top writes every register before the first reference edge, and manual mode runs
       the written gains from its first cycle with no boost.
     - logic bench case ``manual_first_step``; the ten-cycle check
   * - G2
     - Readings 1 to 20 compare the limit cycle around a TDC threshold, where a 0.02 MHz start
       error gives a median of 17 to 30%.
     - Half the difference of the +4 and -4 runs over readings 1 to 10.
     - step_agreement row
   * - G3
     - A repeated failed sweep left 82 of the 250-cycle timeout for a walk and acquisition that
       need 110.
     - The sweep is not repeated, in the plan and in ``retime_cal``.
     - logic bench cases ``stuck_helpers_low``, ``stuck_helpers_high`` and ``no_crossing``
   * - G4
     - A relock run that steps N calibrates at a modulus that the behavioural divider and DCO are
       not fitted to.
     - The relock run stays at N = 16, started by a DIVIDE write of 16 while locked.
     - ``make loop-relock``
   * - G5
     - 35 MHz/V is not enough at ff_cold, where the loop holds only 1.41 MHz.
     - The need is stated per corner: the held frequency step over the supply sensitivity reaches
       50 mV with margin.
     - pending rows ``vdda_step_held`` and ``vdda_step_transistors``
