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
and TDC step, which holds the loop shape over corners. The DCO gain is taken locally at the locked
frequency f, as the band's average gain from its two table counts times f^2/(f_low f_high), because
the period is close to linear in the fine word, and the TDC ramp's known frequency offset uses the
same local gain, so TDC_SCALE depends on the TDC alone.

The calibration sweeps the DTC code after every N write and loss of lock. A sweep that finds no
usable crossing sets ``STATUS.cal_failed``, takes the last good code for that N (16 where none
exists) and goes on to the phase walk without a second sweep, so a stuck helper costs no relock
time. The DCO and its clock buffers run from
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

Registers
---------

A write that is out of range, or to a read-only or unused address, is refused. The register keeps its
value, ``STATUS.refused`` is set, and the loop runs on as it was. The next accepted write clears the
flag. Unused addresses read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Access
     - Use
   * - 0
     - CONTROL
     - [0] start, [1] use_table, [2] manual
     - 0
     - R/W
     - ``start`` begins the cold start, ``use_table`` skips band search and the TDC ramp and uses
       the written table and TDC_SCALE, ``manual`` closes the filter at once on the MANUAL codes
       with KP and KI as written from its first cycle, without the start-up boost. Writing 0 stops
       the loop.
   * - 1
     - DIVIDE
     - [4:0]
     - 16
     - R/W
     - N, 8 to 16. A write while running starts a relock.
   * - 2
     - GAIN_P
     - [7:0]
     - 40
     - R/W
     - Normalised proportional gain in tracking, in 1/256, 1 to 255
   * - 3
     - GAIN_I
     - [7:0]
     - 24
     - R/W
     - Normalised integral gain in tracking, in 1/4096, 1 to 255
   * - 4
     - TDC_SCALE
     - [15:0]
     - 625
     - R/W
     - Reference period in TDC steps, not zero. Written by the cold-start ramp.
   * - 5
     - TABLE_INDEX
     - [3:0] band, [4] end
     - 0
     - R/W
     - Table entry for TABLE_DATA (end 0 is fine word 0, end 1 is 511). Steps on after each
       TABLE_DATA write, from end 0 to end 1 of a band and then to end 0 of the next band.
   * - 6
     - TABLE_DATA
     - [11:0]
     - 0
     - R/W
     - DCO cycles in 64 reference cycles at that band end
   * - 7
     - MANUAL
     - [3:0] band, [8:4] DTC code
     - 0x108
     - R/W
     - Codes driven in idle and in manual mode
   * - 8
     - MANUAL_FTW
     - [8:0]
     - 256
     - R/W
     - Fine word in idle, and the filter preset in manual mode
   * - 9
     - KP
     - [11:0]
     - 256
     - R/W
     - Proportional gain in tracking, in 1/256 LSB per TDC step, 1 to 4095. Set at each
       acquisition.
   * - 10
     - KI
     - [11:0]
     - 154
     - R/W
     - Integral gain in tracking, in 1/4096 LSB per TDC step, 1 to 4095. Set at each acquisition.
   * - 16
     - STATUS
     - [0] locked, [1] cal_failed, [2] refused, [3] scale_failed, [11:8] state
     - 0
     - R
     - ``locked`` is 1 only in track and manual. State: 0 idle, 1 bias, 2 search, 3 recount,
       4 select, 5 calibration, 6 walk, 7 acquire, 8 track, 9 ramp, 10 manual
   * - 17
     - CODES
     - [3:0] band, [8:4] DTC code
     - 0x108
     - R
     - Codes being driven
   * - 18
     - FTW
     - [8:0]
     - 256
     - R
     - Fine word being driven
   * - 19
     - EVENTS
     - [7:0] recounts, [15:8] locks
     - 0
     - R
     - Saturating event counts
   * - 20
     - DIVIDE_ACTIVE
     - [4:0]
     - 16
     - R
     - N on ``div_n``


Results
-------

The retime cell is simulated as extracted from its layout (capacitance only) in every figure
below, and every other block as a schematic with estimated wire loads. The figures come from the
whole ``signoff run`` of the loop's configuration in the clean-clone CI run at commit 039e035 on
22 December 2026, at the corner named, except where a run is named. In that run the loop bench's
settling run at ss_hot stopped on a check of its own, which measured the predicted code's distance
from the clk_b edges instead of the retiming flop's sampling points (design notes, Settling-run
code checked against the clock edge). The ss_hot loop figures therefore come from ``signoff sim``
of the mended loop bench at b250e84. The model figures are estimates from the edge-by-edge and
linear models, whose parameters come from block simulations made by the same bench at the same
corner. A row marked pending is not met yet, and its reason stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Corners
     - Figure
     - Margin
     - Source and run
   * - dco_range_low
     - 400 MHz or less
     - 12 points: tt, ss_hot, ff_cold at -40 and 125 C, 1.71 and 1.89 V
     - 354.1 MHz worst (ff, -40 C, 1.89 V)
     - 45.9 MHz
     - dco bench, transistors
   * - dco_range_high
     - 800 MHz or more
     - the same 12 points
     - 878.1 MHz worst (ss, 125 C, 1.71 V)
     - 78.1 MHz
     - the same
   * - dco_band_overlap
     - 10% or more of the smaller fine range
     - the same 12 points
     - 21.6% worst (ss, -40 C, 1.71 V)
     - 11.6 points
     - the same
   * - retime_margin
     - 0.25 DCO period or more, N = 8 to 16
     - tt, ss_hot, ff_cold
     - 0.425 (tt, N = 13), 0.425 (ss_hot, N = 16), 0.456 (ff_cold, N = 15) at 50 time steps a
       DCO cycle. Before the DTC trees gained their PMOS devices (0692fbb): 0.426, 0.446, 0.459
     - 0.175 period
     - retime bench with the calibration on transistors; schematic figures from ``signoff sim``
       with ``--schematic``
   * - retime_margin_mismatch
     - 0.25 DCO period or more, N = 8 to 16
     - tt, six mismatch samples
     - 0.349 worst (sample 1); samples 1 to 6 gave 0.349, 0.384, 0.399, 0.359, 0.439, 0.418.
       Before the DTC trees gained their PMOS devices (0692fbb): 0.406 worst
     - 0.099 period
     - the same
   * - dtc_step
     - 94 ps or more
     - ff_cold
     - 113.0 ps (109.2 ps before the PMOS devices)
     - 19.0 ps
     - retime bench
   * - h1_offset
     - 20 ps or less
     - tt, ss_hot, ff_cold
     - 0.05 ps (tt), 0.07 ps (ss_hot), 0.01 ps (ff_cold)
     - 19.9 ps
     - helper bench, retime cell alone, in its own configuration
   * - relock
     - 5 us or less, every N step from 8 to 16
     - tt, ss_hot, ff_cold
     - 4.42 us (tt), 4.28 us (ss_hot), 4.50 us (ff_cold)
     - 0.50 us
     - model with the bit-exact logic, over 72 steps, start phases, a count error of one either
       way and a table made at another temperature and supply
   * - bandwidth_low, bandwidth_high
     - 1.2 to 3.5 MHz
     - tt, ss_hot, ff_cold
     - 2.253 to 2.551 MHz (tt), 2.200 to 2.477 MHz (ss_hot), 2.144 to 2.577 MHz (ff_cold)
     - 0.94 MHz low, 0.92 MHz high
     - model, worst over cold starts at N = 8, 12 and 16, every target N, a count error of one
       either way and band ends moved by -0.2%, 0 and +0.2%
   * - peaking
     - 2 dB or less
     - tt, ss_hot, ff_cold
     - 1.543 dB (tt), 1.593 dB (ss_hot), 1.543 dB (ff_cold)
     - 0.41 dB
     - model, over the same sweep
   * - jitter (stretch 10 ps)
     - 15 ps rms or less, 10 kHz to 25 MHz at 800 MHz
     - ss_hot
     - 7.535 ps rms (also meets the stretch row)
     - 7.465 ps
     - model, estimated from simulated sensitivities and device noise
   * - lock_typical
     - locked
     - tt
     - locked; the settling run held lock (worst phase 0.36 steps), and both ten-cycle runs held
       16 DCO cycles in every reference period, corrected in opposite directions with first word
       changes of +2 and -2 LSB, equal to the bit-exact filter's, and ended at -0.12 and -0.15
       steps
     - 
     - loop bench, settling run and ten transistor cycles
   * - lock_corners
     - locked
     - tt, ss_hot, ff_cold
     - locked at all three (first word changes +4 and -2 LSB at ss_hot, final phase -0.02 and
       -0.11 steps; +2 and -2 LSB at ff_cold, final phase 0.14 and 0.46 steps); settling-run worst
       phase 0.36 steps (tt), -0.78 (ss_hot, b250e84), 0.61 (ff_cold)
     - 
     - the same
   * - ref_spur
     - -35 dBc or less
     - tt, ss_hot, ff_cold
     - -63.62 dBc (tt), -61.82 dBc (ss_hot), -60.62 dBc (ff_cold); largest tone below 50 MHz -44.20
       dBc (tt), -39.02 dBc (ss_hot) and -47.31 dBc (ff_cold) at 16.7 MHz
     - 25.6 dB
     - the last six periods of both ten-cycle runs, worse run, on ``clk_out``
   * - power
     - 22 mW or less, helpers off
     - tt
     - 7.67 mW (6.39 at ss_hot, 9.56 at ff_cold), the logic's 6.5 mW not counted (Logic
       implementation)
     - 14.3 mW
     - ten transistor cycles
   * - step_agreement
     - 20% or less
     - tt, ss_hot, ff_cold
     - 7.68% (tt), 6.48% (ss_hot), 5.74% (ff_cold), the half difference of runs at +4 and -4
       steps over readings 1 to 10, with trtol 7 in the ten-cycle runs. At default tolerances
       (commit 29e0c37): 2.79%, 2.67%, 3.59%
     - 12.3 points
     - two ten-cycle runs against the model started from the same settled states
   * - logic_bench, logic_cases, logic_reset
     - no failure, 6 cases or more, no unknown output
     - tt
     - 0 failures in 23 cases, 0 unknown outputs
     - 
     - cocotb logic bench on Icarus
   * - flow_setup, flow_hold, flow_route
     - no negative slack, no violation
     - the flow's own slow and fast corners
     - setup -0.285 ns at the slow corner (pending), hold +0.168 ns at the fast corner, 0
       violations after routing
     - hold 0.168 ns
     - flow bench, routed logic (Logic implementation)

The relock through the transistor helpers was run at tt by ``make loop-relock`` on a fresh clone of
97c6226 (schematic blocks, extracted retime cell, behavioural DCO and divider fitted at 800 MHz).
The target ended with ``relocked = 1`` after 7488 CPU seconds, 6838 of them in the 9.541 us run, and
179.7 minutes of wall time on a machine shared with other runs. An earlier run at d726878 had been
ended by the bench's time-out and gave the same figures from a copy of its deck. The logic locked at 5.161 us, took a DIVIDE write of 16 at 5.501 us and locked again 3.40 us (170
reference cycles) later. Both sweeps read ``din`` 1 at codes 4 to 6 (4 to 5 in the cold start) and
12 to 14, crossings at 7 and 15 (6 and 15), and the logic chose code 10 each time. ``divdel`` then
lay 0.456 to 0.496 of a DCO period from the sampling point over 32 edges, against 0.399 at N = 16
in the retime bench at tt. The model's 16 to 16 relock on a saved parameter set took 171 to 177
cycles with the same code.

Whole transistor loop
---------------------

The whole loop was run with every block on transistors and the retime cell extracted, from preset
codes through 2 us at 800 MHz, by ``make -j3 loop-corners`` on a fresh clone of bbc3f4d. The three
corners ran side by side on a machine shared with other runs, and the target exited 0 after 110
minutes of wall time. The worst phase is taken over the last 20 of 25 measured reference cycles,
and the spur over the same 25 cycles on ``clk_out``. The DTC's mux trees gained their PMOS devices
after this run (metsync design notes, DTC). With them, ``make loop`` on a fresh clone of 0b0c8c0
locked at tt with a worst phase of -0.55 steps, no wrong count, 7.651 mW, a reference spur of
-66 dBc and the largest tone below 50 MHz at -37.72 dBc (6 MHz), after 3771 CPU seconds in the
closed run and 4789 for the bench.

.. list-table:: Whole transistor loop at every corner (transistors, ``make -j3 loop-corners``, bbc3f4d)
   :header-rows: 1

   * - Corner
     - Locked
     - Worst phase
     - Power
     - Reference spur
     - Largest tone below 50 MHz
     - DTC code
     - CPU time, closed run and bench
   * - tt
     - yes, no wrong count
     - -0.98 steps
     - 7.648 mW
     - -74.98 dBc
     - -38.54 dBc at 6 MHz
     - 11
     - 3653 s, 4581 s
   * - ss_hot
     - yes, no wrong count
     - -0.74 steps
     - 6.408 mW
     - -70.66 dBc
     - -29.95 dBc at 4 MHz
     - 6
     - 3084 s, 3925 s
   * - ff_cold
     - yes, no wrong count
     - -1.11 steps
     - 9.423 mW
     - -58.65 dBc
     - -34.06 dBc at 4 MHz
     - 6
     - 4072 s, 5172 s

The tones below the reference are read from 25 cycles, a resolution of 2 MHz, while the phase is
still settling by about a TDC step, and no row holds them.

.. image:: lock_transient.png

.. list-table:: Jitter by source at 800 MHz, ss_hot, 10 kHz to 25 MHz (model estimate, sign-off run at 039e035)
   :header-rows: 1

   * - Source
     - ps rms
   * - DCO fine step
     - 5.36
   * - TDC quantisation, from the measured code widths
     - 4.95
   * - DCO thermal and flicker noise
     - 1.65
   * - Reference at -140 dBc/Hz
     - 0.82
   * - Retiming flop and TDC thermal noise
     - 0.24
   * - Total
     - 7.54

The TDC's delay line is built from inverting stages, and at ss_hot a rising edge crosses a stage
faster than a falling one. Successive codes are therefore alternately wide and narrow, 69, 29, 54,
21, 55 and 24 ps for the first six and 13 to 81 ps over the line. The model takes the quantisation
term from the measured widths of the codes around lock, and it is 4.95 ps against a budget of
4 ps. Even codes of the same mean step would give 4.28 ps. The total still meets the jitter row and its
stretch row. A line with compensated or non-inverting stages would even out the codes.

The DCO phase noise is estimated at -106.3 dBc/Hz at 1 MHz from 800 MHz at ss_hot (-107.6 dBc/Hz
at tt), from the impulse sensitivity of 16 charge kicks in one transient and ``.noise`` of each ring
device at bias points over the cycle. NMOS flicker noise dominates, with a 1/f^3 corner of 1.7 MHz.
ngspice devices are silent in transient, so no random jitter is taken from a transient run.

.. image:: phase_noise.png

Supply
------

The DCO runs unregulated from ``vdda`` and moves about 1.0 GHz/V at 800 MHz (1017 MHz/V at tt,
915 MHz/V at ss_hot, 1031 MHz/V at ff_cold). The loop holds lock through a ``vdda`` step of
1.37 mV (ff_cold; 1.76 mV at tt, 2.73 mV at ss_hot), and the reference spur row holds with up to
1.6 mV of 50 MHz ripple on ``vdda`` (1.64 mV at ff_cold, 1.66 mV at tt, 1.84 mV at ss_hot). These
figures come from the model with the measured supply sensitivity. ``vdda`` must therefore come from
a quiet, well-decoupled supply, and a regulated or starved ring is later work.

.. image:: dco_tuning.png

.. list-table:: Block figures at tt, from the block benches
   :header-rows: 1

   * - Figure
     - Value
   * - DCO range, band 0 to band 15
     - 260.7 to 1088.9 MHz
   * - DCO fine step at 800 MHz (band 14)
     - 0.32 MHz (budget 0.25 MHz)
   * - TDC step and offset
     - 31.7 ps, -0.1 ps (41.0 ps at ss_hot, 25.4 ps at ff_cold)
   * - DTC step, with the extracted retime cell
     - 148.9 to 168.5 ps (189.6 to 214.0 ps at ss_hot, 113.0 to 133.4 ps at ff_cold)
   * - Helper window and power-down shift, extracted retime cell
     - 408.5 ps, 0.02 ps at tt (436.4 ps at ss_hot, 328.7 ps at ff_cold)
   * - Divider output pulse and clock-to-output delay
     - 2.56 ns, 0.13 ns
   * - Output buffer rise and fall into 0.5 pF
     - 96 ps, 86 ps

The DTC and helper figures come from the retime bench at each corner, and the divider figures from
the divider run with slips at tt.

Logic implementation
--------------------

The logic is taken through the kit's stock OpenROAD flow on sky130hd by the flow bench, with the
slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, a 5% derate on cells and wires, and
``ref_clk`` at 50 MHz. The flow repairs setup to 1 ns above zero and places at 0.40 density. The
figures below come from the routed logic in a flow bench run on the logic and flow configuration of
ef67c9f, with the flow's default speed-oriented mapping.

.. list-table:: Routed logic (flow bench run on ef67c9f)
   :header-rows: 1

   * - Figure
     - Value
   * - Worst setup slack, slow corner
     - -0.285 ns (pending), from the band search's ``multiplier`` register through its 19 by 17
       bit multiplier and rounding adder to ``target``. The fast corner has +4.715 ns
   * - Worst hold slack
     - +0.168 ns at the fast corner, +0.223 ns at the slow corner
   * - Violations after detailed routing
     - 0, and no antenna net left after repair
   * - Flops
     - 1,478
   * - Cell area, fill and tap cells left out
     - 195,709 um² at 30% core utilisation
   * - Power at tt, inputs held and the clock running
     - 6.71 mW
   * - Flow time
     - 63 minutes of wall time on a machine shared with other runs, and 10,738 CPU seconds with
       four threads, 7,904 of them in detailed routing

Three flow runs have missed setup at the slow corner:

.. list-table:: Setup at the slow corner
   :header-rows: 1

   * - Run
     - Logic
     - Worst setup slack
     - Worst path
   * - flow bench, a6c6d50
     - area-oriented mapping
     - -1.141 ns
     - gain engine, 16 by 12 bit product added into ``numerator`` in one cycle
   * - sign-off run, 039e035
     - speed-oriented mapping
     - -1.091 ns
     - the same
   * - flow bench, ef67c9f
     - every engine product loads a register, the TDC count is split at the falling edge, setup
       repaired to 1 ns
     - -0.285 ns
     - band search, 19 by 17 bit product and rounding into ``target``

The engine's paths now have about +0.2 ns in the placement estimate, and the miss has moved to the
band search. Its product and rounding paths (``target``, ``scratch``) moved between +0.4 and -1.0 ns
from one placement to the next. The stock synthesis maps both multipliers as arrays that take 13 to
15 ns at the slow corner, and Booth mapping or a rounding term folded into the product sum timed
worse in synthesis. The band search lies on the relock path, whose 5 us row leaves about 10% of
margin, so a cycle of its own for each product was not added. A multiplier written as a carry-save
tree in the RTL, or a cycle taken from elsewhere in the band search, is the remaining remedy. The
gain engine's registers add no cycle, and the model follows them bit for bit.

The power figure holds every input and toggles only the clock, as in lock, where the thermometer
code moves a few bits a cycle. In the area-mapped run at a6c6d50 it split into 2.86 mW in the flops and 3.66 mW
in the clock tree. It is more than six times the 1 mW that the architecture budgets
for the logic (metsync architecture, Noise and power budget), because every flop is clocked every
cycle. Clock gating of the band search and the gain engine, which idle in lock, is the remedy, and
the power row, which holds the transistor blocks, does not count the logic.

The area by module below comes from the sign-off run at 039e035, before the engine's registers,
which added 68 flops to the sequencer and the loop filter.

.. list-table:: Logic by module (synthesis with the hierarchy kept, typical Liberty, 039e035)
   :header-rows: 1

   * - Module
     - Flops
     - Cell area
   * - band_search, with its serial divider
     - 760
     - 78,992 um²
   * - sequencer, with its serial divider
     - 381
     - 46,917 um²
   * - loop_filter
     - 40
     - 25,575 um²
   * - regs
     - 107
     - 5,020 um²
   * - retime_cal
     - 79
     - 3,872 um²
   * - lock_detect
     - 14
     - 612 um²
   * - top level
     - 29
     - 
   * - Total
     - 1,410
     - 162,776 um²

The band search holds the band table (32 entries of 12 bits), four lanes that rank the bands by
their distance to the target, and the recount and verification of a band on relock. The table
and the lanes are what the architecture asks of it. Before the flow was run, the logic held 2,389
flops and 43,416 generic cells. Per-band registers that only pipelined table values, five of six
multipliers in the band search, five of seven in the sequencer and part of each serial divider were
removed. The model moved with them only for a table write that lands inside a band-search step,
and over 864 relock cases (every N step, three start phases, count errors of one either way, and
tables drifted by 0 and 2%) the relock times, tables, bands and gains stayed as they were.

Retime cell layout
------------------

The retime cell is the one drawn block. It holds the last mux stage, the retiming flop, H1, the
fixed delay and H2 in 46.5 um by 12.8 um (593.6 um²), with the retiming flop and H1 drawn as mirror
images about the point where ``clk_b`` and ``divdel`` enter. The cell has no DRC error in the kit's
KLayout deck or in Magic's full rules, and its layout matches the schematic in LVS. Every loop,
retime, DCO and model figure above is simulated with the extracted cell (capacitance only), and the
wires that leave it keep their estimates at the level above (10 fF on ``fb``, 15 fF on ``din``).

.. list-table:: Retime cell alone, schematic and extracted (helper bench)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - H1 against the retiming flop, limit 20 ps, schematic
     - 0.01 ps
     - 0.08 ps
     - 0.01 ps
   * - H1 against the retiming flop, extracted
     - 0.05 ps
     - 0.07 ps
     - 0.01 ps
   * - Regeneration time constant, schematic
     - 19.5 ps
     - 25.6 ps
     - 13.7 ps
   * - Regeneration time constant, extracted
     - 29.7 ps
     - 41.5 ps
     - 22.4 ps
   * - Setup before the rising ``clk_b`` edge, schematic
     - 99 ps
     - 176 ps
     - 64 ps
   * - Setup, extracted
     - 139 ps
     - 241 ps
     - 89 ps
   * - ``clk_b`` to ``fb``, schematic
     - 274 ps
     - 378 ps
     - 212 ps
   * - ``clk_b`` to ``fb``, extracted
     - 407 ps
     - 562 ps
     - 311 ps

The extracted figures come from ``signoff run`` of the retime cell's own configuration and the
schematic figures from the same bench with ``--schematic``. The wiring adds about 2.3 fF to each
master latch node and 5 to 7 fF to each local clock, which slows regeneration by about half. The
calibration centres the divided edge between two crossings one DCO period apart, so the later
sampling point moves the chosen code and leaves the margin near half a period.

The extracted regeneration time constant at ss_hot, 41.5 ps, does not meet its budget of 30 ps.
The retiming flop and H1 still regenerate, and a ``divdel`` edge near the sampling point delays
``fb`` by a bounded time. That time grows by 41.5 ps instead of 30 ps for each factor of e closer,
which is about one TDC step (41.0 ps) at ss_hot. ``fb`` follows ``clk_b`` by 562 ps for an edge
300 ps before the sampling point, and by 683, 729 and 825 ps for edges 3, 1 and 0.1 ps before it
(``signoff sim`` of the helper bench at ss_hot on commit 5a8a1ca, extracted cell). The TDC reads
the added delay as phase error. The calibration places the edge near half a period from the
sampling point, so only an edge that drifts close to it in service meets the longer delay.

.. image:: retime_layout.png
