Verification
============

The benches are Python scripts that write plain ngspice decks into their run folder. Each includes
the corner header and the netlist of the listed cells that ``signoff`` hands it, and prints its
figures as ``name = value``. A bench exits non-zero and prints no figure when a simulation fails or
a measure finds nothing.

.. list-table::
   :header-rows: 1

   * - Bench
     - Script
     - What it runs
     - Figures
   * - dco
     - ``benches/dco_bench.py``
     - DCO at both fine-word ends of every band, loaded by the output buffer, divider, counter and
       retime cell
     - ``fmin_mhz``, ``fmax_mhz``, ``overlap_min_pct``
   * - retime
     - ``benches/retime_bench.py``
     - Divider, DTC and retime cell with the helpers on. At N = 8 to 16 the codes on both sides of
       the two crossings are each held for one divided cycle, ``din`` is read from the waveform and
       the calibration rule picks the code. The codes left out cannot hold a crossing, because
       ``din`` depends only on the divdel phase and the delays grow with the code. A second sweep
       reads only the falls that can still give the first or second crossing. The sweep falls
       back to all 32 codes, as the logic does, where the readings do not settle the choice, in up to
       three sweeps in code order that run side by side. The margin is taken from the edge times
       against the retiming flop's measured sampling point.
     - ``margin_ui``, ``dtc_step_min_ps`` and diagnostics
   * - model
     - ``benches/model_bench.py``
     - DCO, TDC, DTC, divider, retime cell and noise measurements at the corner, then the
       edge-by-edge and linear models
     - ``relock_us``, ``bw_min_mhz``, ``bw_max_mhz``, ``peaking_db``, ``jitter_ps`` and the jitter by
       source, ``vdda_step_mv``, ``vdda_ripple_mv``
   * - logic
     - ``benches/logic_bench.py``
     - cocotb on Icarus, the logic closed around the edge-by-edge plant, and the reset test
     - ``failures``, ``cases``, ``reset_unknown_outputs``
   * - divider
     - ``benches/divider_bench.py``
     - Every modulus 7 to 17 at 1 GHz and slips in both directions at N = 16
     - ``moduli_ok``, ``slips_ok``, ``pulse_min_ns``
   * - flow
     - ``benches/flow_bench.py``
     - The logic through the stock OpenROAD flow on sky130hd to its final report, timed at the slow
       and fast corners, then a typical-corner session for power, flops and area and a synthesis
       with the hierarchy kept for the area by module
     - ``setup_slack_ns``, ``hold_slack_ns``, ``route_violations`` (routing violations and antenna
       nets left after repair), ``logic_power_tt_mw`` and the area figures
   * - loop
     - ``benches/loop_bench.py``
     - Block measurements at the corner, the settling run and ten reference cycles on transistors at
       N = 16, and the model comparison
     - ``locked``, ``power_mw``, ``ref_spur_dbc``, ``step_error_pct``

``benches/retime_helper.sp`` holds the retime cell alone and sweeps ``divdel`` across the sampling
edge in 1 ps steps. It prints the ``fb`` delay against the offset, the regeneration time constant
``tau_ps``, the sampling point and clock-to-output delay, and ``h1_offset_ps``, the distance between
the sampling points of H1 and the retiming flop. ``benches/noise_bench.py`` gives the DCO impulse
sensitivity from charge kicks in one transient, the device noise from ``.noise`` at bias points over
the cycle, the retiming flop and TDC thermal jitter and the DCO supply sensitivity. The model bench
calls it.

The TDC, counter, bias and output buffer have benches of their own (``tdc_bench.py``,
``counter_bench.py``, ``bias_bench.py``, ``outbuf_bench.py``) that are run while designing and are
not part of sign-off.

Loop run
--------

The loop bench first measures the blocks at the corner. The DCO is run at the four corner codes
(band 0 and band 15, each at both fine-word ends), a period linear in band and fine word is fitted
to them, and only the bands whose estimated range comes within 5% of 800 MHz are run at both ends.
The bench fails if a measured end lies more than 5% from its estimate. Nine fine words are then run
in the band whose range holds 800 MHz nearest its middle. The TDC bench gives the step and the
offset, the retime bench the 32 DTC delays and the divider bench deck the delay from a clock edge to
the first divided edge at each modulus from 8 to 16. The filter gains follow from these. The cold start and the whole
loop run every band at both ends. Runs that do not depend on each other go side by side, at most
three at a time, and the chain that leads to the ten-cycle run is served first.

The whole transistor loop takes 37 to 49 CPU minutes a corner, so sign-off uses the two runs at every
corner. ``METSYNC_LOOP=whole`` selects the whole transistor loop instead, which ``make loop`` and
``make loop-corners`` run.

The settling run holds a behavioural oscillator and divider fitted to the blocks at the corner,
and every other block on transistors. The oscillator is an XSPICE ``d_osc`` whose control is 512
times the band plus the fine word, each control pin read as a bit against half of ``vdda``, with
the measured bands' ends and the measured fine curve scaled between them, and it drives the loads through
kit clock buffers. The divider is a Verilog model that shares the logic's co-simulation, because
Icarus serves one co-simulation in an ngspice process, and its clock bridge is delayed so that
``div_out`` follows a DCO edge by the divider bench's delay.

The run starts from preset codes and voltages with a phase error. A short behavioural open-loop
run places the DTC code by the calibration rule, on helper readings predicted with the retiming
flop's setup time, the H1 offset and the ``din`` window that the retime bench's window deck
measures at the corner, and places the reference so that the first ``fb`` edge lags by four TDC
steps. The logic that acts in the run is the PI filter and the lock detector of
the product (``settle_top`` in ``benches/loop_top.sv``), preset to the band, fine word and DTC code.
The run ends 8 reference cycles after the lock flag rises, 29 to 30 cycles at tt and ff_cold. It
holds lock when the flag rises after the second reference cycle and stays set to the end, and each
of the last 20 reference periods holds 16 DCO cycles with the phase error within two TDC steps. XSPICE's own time-step control is
set to ``xtrtol=2`` in this run only, which gave the same settled word as the default at tt and
saves about a third of the CPU time. ``METSYNC_LOOP=cold-start`` runs the whole logic from reset
instead (table writes, band search, calibration on the transistor helpers, phase walk and lock).

The ten-cycle runs have every block on transistors and run beside the settling run. They hold the
whole logic (``benches/manual_top.sv`` around ``metsync_logic``) in manual mode through
``d_cosim``. A short write clock from the deck, 48 cycles of 100 ps from 0.2 ns, clocks the core's
register port before the reference starts: the band table from the DCO points, TDC_SCALE from the
TDC step, DIVIDE, the MANUAL band and DTC code, MANUAL_FTW, and KP and KI, the tracking gains that
the logic computes for this table, band and N (``tracking_gains`` of the bit-exact model). The
CONTROL write that enters manual mode comes last and enables bias and DCO. The core's clock is then
handed to the reference while both are low. Manual mode runs the written gains from its first
cycle, without the start-up boost or the acquisition gear. The divider leaves reset on the 16th
rising DCO edge after the DCO starts, so that every run of the deck starts it on the same edge.

The band and fine word come from the DCO points, and the DTC code from the calibration rule on
helper readings predicted from an open-loop run at code 0. The prediction places each sampling
point the retiming flop's measured setup time before the rising ``clk_b`` crossing. The operating
point is found with loosened tolerances up to 1 ps, and every run continues from those node
voltages at default tolerances, because the loosened tolerances moved the DCO frequency at a fixed
word by up to 0.8 MHz from cycle to cycle. The open-loop run gives the DCO frequency over the
cycles that follow the first ten after start, and the fine word is corrected from it. The
``clk_b`` to ``fb`` delay that places the reference is read only from an edge at least a fifth of a
DCO period clear of the retiming flop's sampling point, and otherwise from a short loosened
open-loop run at the code about half a period away.

Two runs start from these presets side by side, one with the first ``fb`` edge four TDC steps late
and one four steps early. The first reading after the start is masked to zero error, as no ``fb``
edge precedes the first reference edge, and the ten reference periods that follow are judged.
``locked`` is 1 when the settling run held lock and both runs pass every check:

- each of the ten periods holds exactly 16 DCO cycles, counted between reference edges moved to
  midway between DCO edges
- the first fine-word change has the sign that moves ``fb`` toward the reference (a late ``fb``
  raises the word), and the two runs correct in opposite directions
- the first fine-word change equals, within one LSB, the change that the bit-exact filter makes at
  the written KP and KI from the first TDC reading of the same run
- the phase error ends within 1.5 TDC steps

A loop with the filter open or its gain wrong fails the last two checks, and a loop with the wrong
sign fails the second.

``power_mw`` is the power drawn from both board supplies over the ten periods of the late run.
``ref_spur_dbc`` is the 50 MHz sideband of the ``clk_out`` edge-time error over the last six
periods of each run, after the step has decayed, from a Hann-windowed spectrum read as narrow-band
phase modulation, and the worse of the two runs is printed. The largest tone below 50 MHz is
printed beside it (``tone_below_ref_dbc`` at ``tone_below_ref_mhz``), leaving out the lowest tone
and the one next to 50 MHz. Over six periods the tones lie 8.3 MHz apart, and an even count of periods keeps a
25 MHz limit cycle on a tone.

Relock run
----------

The settling run and the ten-cycle runs take their DTC code from a prediction, so neither shows the
calibration working in the loop. ``make loop-relock`` does (``METSYNC_LOOP=relock``, tt only). It is
the settling-run form with the whole logic in ``loop_top``: the band table and TDC_SCALE are written,
the logic locks at N = 16 from the table, and once ``locked`` has read 1 at 16 successive reference
edges a DIVIDE write of 16 starts a relock. The logic then counts, sweeps the DTC code with
``helper_en`` high and reads ``din`` from the transistor retime cell, walks the phase and locks
again. The run stays at N = 16 because the behavioural divider and oscillator are fitted at
800 MHz only, and it ends 32 cycles after the second lock or at 640 reference cycles.

``relocked`` is 1 only when the write was taken, the flag fell, the helpers swept, the flag rose
again and held to the end, and the last 20 periods pass the lock check. ``relock_us`` runs from the
reference edge that takes the write to the rising lock flag. ``relock_margin_ui`` is the least
distance, over every rising edge of the retime cell's ``divdel`` after the relock, from the retiming
flop's sampling point, which lies the measured setup time before the rising crossing of ``clk_b``,
in DCO periods. The ``din`` reading of each code in both sweeps is printed with the code that the
calibration rule takes from them.

The deck takes 100 to 120 CPU minutes for about 9.5 us, so the loop bench's time-out is 240
minutes. It is not part of sign-off, and its record is kept in the datasheet.

Step agreement
--------------

``step_error_pct`` compares the two ten-cycle runs with the edge-by-edge model run from the same
settled states: the same band, fine word and DTC code, KP and KI as written, no boost, the start
phase of +4 or -4 TDC steps as placed, and the frequency that the transistor DCO holds at the start
word in each run, read before the filter's first word reaches it. The model's TDC uses the
thresholds that the TDC bench measured at the corner, and its other parameters come from the blocks
measured in the same bench. The model is never started from a transistor reading.

The comparison takes half the difference of the late and early runs, (e+4 - e-4)/2, over readings 1
to 10, for the transistors and the model alike. A frequency error that both runs share cancels, and
reading 0 is left out because both start from it. After about six cycles each reading sits within
half a step of a TDC threshold, so more cycles would compare the limit cycle rather than the step.
The RMS difference of the two half differences is divided by the RMS of the transistor half
difference, not by the step, because the response decays within a few cycles and a fixed divisor
would pass a model with twice the loop gain. Reading 1 comes before the first correction reaches
the DCO, so it checks the placement of the start and holds about a third of the divisor's sum of
squares.

Sign-off run
------------

``make test`` runs pytest beside the divider run, then ``signoff run`` of both configurations.
The divider run once ran beside sign-off and waited past its 30-minute time-out for a simulator
slot.
Sign-off starts every bench run of a configuration at once. Every simulation outside the loop
bench holds a slot of a pool shared between processes through lock files under ``build/``, and
waiters take slots in the order they asked. The retime runs use a pool of ten at a lower scheduling
priority (nice 10), and the model, dco and divider runs a pool of eight at the loop's priority. The
loop bench keeps its own limit of three simulations a corner. The retime runs therefore get their
cores only once the loop runs end, and their time-out is 150 minutes, that of the model runs 90.
The flow bench raises its flow above the transistor runs (nice -5 where the privilege allows), so
that its four threads keep about half the machine and it ends with the loop runs.

At commit 039e035 ``.ci/run`` on a clean clone took 97 minutes on 8 cores: 4 for set-up, pytest
and the divider run, 70 for the loop configuration's rows and 23 for its planted faults. The rows'
runs took about 480 CPU minutes: retime 145, loop 145 (with the ss_hot run stopped early), flow 131,
model 36 and dco 26. The 45-minute budget is therefore not met. The flow alone took about 55 minutes
of wall time, and it was raised by hand 21 minutes into that run, before the bench did it itself.

Planted faults
--------------

Each fault is a patch under ``tests/faults/`` that sign-off applies to a copy of the project. Its
first lines say that it is a deliberate test bug.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Caught by
     - Figure under the fault
   * - ``logic_din_first_cycle.patch``
     - the calibration reads ``din`` at the end of the first of the two reference cycles that each
       code is held
     - ``logic_bench``
     - 22 of 23 cases fail, sign-off run at 039e035
   * - ``circuit_tdc_stage_length.patch``
     - one TDC delay-line device drawn at l = 1.5 um instead of 0.15 um
     - ``jitter`` (a model row)
     - 19.52 ps at ss_hot against 15 ps, sign-off run at 039e035
   * - ``helper_h2_clock_edge.patch``
     - H2 clocked on the falling edge of the delayed ``divdel``
     - ``retime_margin``
     - 0.063 to 0.19 over the three corners against 0.25, sign-off run at 039e035
   * - ``layout_h1_clock_via.patch`` (retime cell configuration)
     - the via1 cuts on H1's clock track left out
     - LVS
     - H1's clock net split, sign-off run at 0ecd3c8
