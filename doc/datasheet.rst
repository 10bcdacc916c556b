metsync datasheet
=================

metsync is an all-digital integer-N PLL for a compute tile on SKY130 at 1.8 V. It multiplies a
50 MHz reference by N = 8 to 16 and gives 400 to 800 MHz in 50 MHz steps. The divided edge passes a
32-tap DTC and is retimed on the falling DCO edge, and a calibration places it half a DCO period from
the retiming flop's sampling edge.

Operation
---------

The TDC compares the reference edge with the retimed divided edge ``fb``. The logic samples the
thermometer code on the falling reference edge and writes the fine word on the next rising edge, so
the loop latency is one reference cycle. The PI filter's gains are set from the measured DCO gain
and TDC step, which holds the loop shape over corners. The DCO and its clock buffers run from
``vdda`` and every other block from ``vddd``.

.. list-table:: Operating conditions
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply ``vdda``, ``vddd``
     - 1.8 V +-5%
   * - Junction temperature
     - -40 to 125 C
   * - Reference
     - 50 MHz
   * - Divide ratio N
     - 8 to 16
   * - Output
     - 400 to 800 MHz into 0.5 pF

Blocks
------

Each block is one subcircuit under ``spice/`` with its supplies as the last two ports. Bus bits are
separate ports, least significant bit first.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Function
   * - bias
     - en vbn vbp
     - Constant-gm bias with start-up, about 100 uA references
   * - dco
     - en vbn vbp band0..band3 ftw0..ftw8 out out_b
     - Three-stage ring with 16 MIM-capacitor bands, a 9-bit varactor fine word and clock buffers
   * - outbuf
     - in out
     - Tapered CMOS buffer into 0.5 pF
   * - divider
     - in rst n0..n4 slip slip_dir out
     - TSPC 2/3-cell chain, moduli 7 to 17, one-cycle slip in either direction
   * - counter
     - in win clr cnt0..cnt11
     - TSPC ripple counter with a synchronised, gated clock
   * - dtc
     - in code0..code4 early late
     - 32-tap buffer chain and two 16-way mux trees
   * - retime_cell
     - early late sel clk_b helper_en fb din
     - Last mux, retiming flop, helper flops H1 and H2 and the fixed delay
   * - tdc
     - start stop therm0..therm15
     - 16-stage flash TDC, code 8 at zero phase error

The DCO runs unstarved, because a shared starving device would add its flicker noise to every stage
and cost top-band speed at ss_hot. Its ``vbn`` and ``vbp`` inputs are not used in this cut, so the
bias block draws about 0.2 mW that serves no load yet.

Results
-------

The figures come from one ``signoff run`` of ``signoff/metsync.toml`` on schematics with estimated
wire loads. The loop figures are from the closed transistor loop at N = 16 (800 MHz), each at its own
corner. A row marked pending is not met yet, and its reason stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Corners
     - Figure
     - Source
   * - dco_range_low
     - 400 MHz or less
     - 12 points: tt, ss_hot, ff_cold at -40 and 125 C, 1.71 and 1.89 V
     - 354.5 MHz worst (ff, -40 C, 1.89 V)
     - dco bench, schematic
   * - dco_range_high
     - 800 MHz or more
     - the same 12 points
     - 873.6 MHz worst (ss, 125 C, 1.71 V)
     - dco bench, schematic
   * - dco_band_overlap
     - 10% or more of the smaller fine range
     - the same 12 points
     - 18.4% worst (ss, -40 C, 1.71 V)
     - dco bench, schematic
   * - dtc_step
     - 94 ps or more
     - ff_cold
     - 109.0 ps
     - retime bench, schematic
   * - retime_margin
     - 0.25 DCO period or more
     - tt, ss_hot, ff_cold
     - pending
     - retime bench with the calibration logic
   * - retime_margin_mismatch
     - 0.25 DCO period or more
     - tt, six mismatch samples
     - pending
     - retime bench with the calibration logic
   * - relock
     - 5 us or less
     - tt, ss_hot, ff_cold
     - pending
     - model
   * - bandwidth_low, bandwidth_high
     - 1.2 to 3.5 MHz
     - tt, ss_hot, ff_cold
     - pending
     - model
   * - peaking
     - 2 dB or less
     - tt, ss_hot, ff_cold
     - pending
     - model
   * - jitter
     - 15 ps rms or less (10 ps stretch)
     - ss_hot
     - pending
     - model, from simulated sensitivities and device noise
   * - lock_typical
     - locked
     - tt
     - locked, worst phase error 1.02 steps over the last 20 cycles
     - loop bench, schematic
   * - lock_corners
     - locked
     - tt, ss_hot, ff_cold
     - locked at all three (worst phase error 1.02 steps at tt, 0.68 at ss_hot, 0.95 at ff_cold)
     - loop bench, schematic
   * - ref_spur
     - -35 dBc or less
     - tt, ss_hot, ff_cold
     - -59.3 dBc at tt, -59.9 dBc at ss_hot, -55.9 dBc at ff_cold
     - loop bench, schematic
   * - power
     - 22 mW or less
     - tt
     - 7.45 mW
     - loop bench, schematic
   * - step_agreement
     - 20% or less
     - tt, ss_hot, ff_cold
     - pending
     - loop bench against the model
   * - logic_bench, logic_cases, logic_reset
     - no failure, 6 cases or more, no unknown output
     - tt
     - pending
     - cocotb logic bench
   * - flow_setup, flow_hold, flow_route
     - no negative slack, no violation
     - tt (the flow's own slow and fast corners)
     - pending
     - OpenROAD flow

.. list-table:: Block figures at tt, from the block benches
   :header-rows: 1

   * - Figure
     - Value
   * - DCO range, band 0 to band 15
     - 260.7 to 1088.9 MHz
   * - DCO fine step at 800 MHz (band 14)
     - 0.32 MHz (budget 0.25 MHz)
   * - DCO gain used by the loop at 800 MHz
     - 314 kHz per LSB
   * - TDC step and offset
     - 31.7 ps, -0.1 ps (41.0 ps at ss_hot, 25.4 ps at ff_cold)
   * - DTC step
     - 145.9 to 158.2 ps (187.3 to 200.9 ps at ss_hot)
   * - Helper window and power-down shift
     - 381 ps, 3.8 ps
   * - Divider output pulse and clock-to-output delay
     - 2.57 ns, 0.14 ns
   * - Output buffer rise and fall into 0.5 pF
     - 96 ps, 86 ps

Every figure above comes from schematic simulation with estimated wire loads. No block has been
drawn, so no figure comes from an extracted layout yet. ngspice devices are silent in transient, so
no random jitter is given from these runs.
