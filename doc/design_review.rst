Design review
=============

The plan was reviewed before any circuit was designed, by working concrete cases through it at the
worst corner with real loads and cycle-level loop arithmetic. No circuit was simulated in the review.
Each fault below was fixed in the plan without easing a limit, and each names the test or run that
covers it. A run named as future is not built yet and stands on the pending list.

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
       (future)
   * - R2
     - Breaks the retime row
     - At ff_cold and N = 8 the sweep spans more than one period, so it can see one falling crossing
       of each kind. Parking at code 16 leaves about 4 ps to the sampling edge.
     - With a single falling crossing b the code is b - 10 or b + 10, which keeps 0.34 period on each
       side for steps of 94 to 240 ps.
     - retime bench at ff_cold with the calibration logic (future); logic bench single-crossing case
       (future)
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
     - retime bench with the calibration logic at several divider phases (future)
   * - R5
     - Breaks the retime row
     - The margin sum lost the helper power-down term and rounded the midpoint up, leaving 0.15
       period.
     - The rounding rule is (b1 + b2 - 1)/2 rounded down on the lowest pair, the DTC step is at most
       240 ps at ss_hot and the delay at most 7 ns, giving 341 ps against 312 ps.
     - retime_margin and retime_margin_mismatch rows (future)
   * - R6
     - Breaks bandwidth and peaking
     - Counts 14 apart at N = 8 give the DCO gain to 14%, which moves the bandwidth to 1.18 MHz with
       2.03 dB of peaking at ss_hot.
     - Every band's gain is counted over 64 cycles at cold start and the TDC step is measured, and
       the filter scales to both.
     - model bandwidth and peaking rows with a gain read one count off (future)
   * - R7
     - Breaks lock at some conditions
     - With 4-cycle counts a target just outside band k and one just inside band k+1 give the same
       counts, so the fine word can pin at an end.
     - 64-cycle band table, the band with the target nearest its middle, a 32-cycle verification
       with a neighbour recount, and an overlap of 15% of the fine range and 1.6% of frequency.
     - dco_band_overlap row; logic bench band-boundary case (future)
   * - R8
     - Breaks lock in service
     - A supply droop moves ``divdel`` by up to 320 ps. A retiming slip saturates only one reading,
       so four successive saturated readings never occur.
     - Loss of lock is also declared on two saturated readings within 64 cycles.
     - ``tests/test_rtl.py`` (lock detector cases); logic bench with injected slips (future)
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
     - jitter and jitter_stretch rows (future)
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
     - model relock cases with temperature and supply drift (future)
   * - C2
     - Breaks the retime row and relock
     - A band table made at cold start is trusted at an N step after a 2% drift. The count of 502
       instead of 512 lies inside the band and is accepted, so calibration centres the edge at
       784 MHz and the pull to 800 MHz moves it 140 ps, leaving 215 ps against 312 ps. At 4% the
       phase walk loses ground.
     - The table is rescaled from the last locked fine word before the band is chosen, and the fine
       word is corrected from the verification count before calibration.
     - model relock cases with a table made at another temperature and supply (future)
   * - C3
     - Hides a bandwidth error
     - A model at 2 MHz against transistors at 4 MHz differs by only 14% of the step in RMS over
       40 cycles, so the 20% agreement row passes while the loop breaks its 3.5 MHz limit.
     - The RMS difference is divided by the RMS of the transistor response over the same cycles,
       and a test with the loop gain doubled must fail.
     - step_agreement row and its test (future)
   * - C4
     - Breaks bandwidth and peaking
     - At cold start the TDC step is measured before retiming is calibrated. With the reset DTC code
       on the sampling edge, ``fb`` jumps by a DCO period at random, the ramp's slope is wrong and
       every later relock uses the wrong gain.
     - Retiming is calibrated before the TDC step is measured.
     - model cold-start case with the reset code on the sampling edge (future)
   * - C5
     - Hides the largest spur term
     - The loop run fed ``vdda`` and ``vddd`` from ideal sources, so supply coupling, the largest
       budgeted spur term, could not appear in the spur figure.
     - The loop run has a stated supply network: 1 nH and 0.5 Ohm for each supply, a shared return
       of 0.5 nH and 0.1 Ohm, 51 pF and 97 pF of MIM decoupling with 0.2 Ohm in series.
     - loop bench, ref_spur row
