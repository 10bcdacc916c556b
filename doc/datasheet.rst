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

RESULTS_TABLE

Every figure above comes from schematic simulation with estimated wire loads. No block has been
drawn, so no figure comes from an extracted layout yet. ngspice devices are silent in transient, so
no random jitter is given from these runs.
