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
     - DTC tap delays through the last mux, the helper window at 800 MHz and the helper power-down
       shift
     - ``dtc_step_min_ps`` and diagnostics
   * - divider
     - ``benches/divider_bench.py``
     - Every modulus 7 to 17 at 1 GHz and slips in both directions at N = 16
     - ``moduli_ok``, ``slips_ok``, ``pulse_min_ns``
   * - loop
     - ``benches/loop_bench.py``
     - Block measurements at the corner, then the closed transistor loop at N = 16
     - ``locked``, ``power_mw``, ``ref_spur_dbc``

The TDC, counter, bias and output buffer have benches of their own (``tdc_bench.py``,
``counter_bench.py``, ``bias_bench.py``, ``outbuf_bench.py``) that are run while designing and are
not part of sign-off.

Loop run
--------

The loop bench first measures the blocks at the corner. The DCO is run at both ends of every band
and at nine fine words of the band whose range holds 800 MHz nearest its middle, which gives the
preset band, the preset fine word and the DCO gain. The TDC bench gives the step and the offset, and
the retime bench the 32 DTC delays. The filter gains follow from these.

Two short open-loop runs of the whole deck then place the DTC code and the reference. The first
gives the divider and falling DCO edges, from which the helper reading of every code is predicted
and the calibration rule picks the code. The second, at that code, gives the first ``fb`` edge, and
the reference is delayed so that this edge lags by four TDC steps. The placement is repeated once
with the reference near its final phase, because the reference edges couple into the DCO through
the supplies.

``benches/behavioural.spice`` holds behavioural stand-ins with the blocks' own ports, built on
XSPICE digital models. The loop was first closed on them, and the loop deck takes any of them in
place of its block for the two-run form at a corner whose transistor run would be too long.

The closed run lasts 25 ns of reset, two cycles before the filter closes, 1.5 us to settle and
0.5 us to measure. The reference enters through 100 Ohm and a kit buffer, ``clk_out`` drives
0.5 pF, and every logic output reaches its block through a kit ``buf_1``. The logic runs in Icarus
through ``d_cosim``.

.. list-table:: Supply network of the loop run
   :header-rows: 1

   * - Element
     - Value
   * - Package path of ``vdda`` and of ``vddd``
     - 1 nH with 20 Ohm across it, in series with 0.5 Ohm
   * - Shared return
     - 0.5 nH with 20 Ohm across it, in series with 0.1 Ohm
   * - Decoupling of ``vdda``
     - 51 pF MIM with 0.2 Ohm in series
   * - Decoupling of ``vddd``
     - 97 pF MIM with 0.2 Ohm in series

``locked`` is 1 when, over the last 20 reference cycles, every divided cycle holds exactly 16 DCO
cycles and the phase error stays within two TDC steps. The phase error is taken from the edge times
of ``ref`` and ``fb`` less the TDC offset, in units of the measured TDC step. ``power_mw`` is the
power drawn from both board supplies over the last 25 reference cycles with the helpers off.
``ref_spur_dbc`` is the 50 MHz component of the DCO edge-time error over the same window, taken as
narrow-band phase modulation.

Step agreement
--------------

``step_error_pct`` will compare the phase-error trajectories of the transistor loop and the model
over the first 40 reference cycles after the step. The RMS difference is divided by the RMS of the
transistor trajectory over the same cycles, not by the step, because the response decays within a
few cycles and a fixed divisor would pass a model with twice the loop gain. A test in which the
model's loop gain is doubled must fail. The figure waits for the model and stands on the pending
list.
