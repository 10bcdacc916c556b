Logic
=====

The logic runs at the reference rate (50 MHz) and is synthesisable SystemVerilog under ``rtl/``.
The loop filter and the lock detector are built. The register block, the start-up sequencer, band
search and the retiming calibration are specified below and are not built yet, so they stand on the
pending list.

Loop filter
-----------

The TDC code is sampled on the falling edge of ``ref_clk``, when both the reference and ``fb`` edges
have arrived in lock, and the new fine word is written on the next rising edge. The loop latency is
one reference cycle.

The phase error is the ones count of ``therm`` less 8, so a positive error means ``fb`` is late and
the fine word must rise. A reading of 0 or 16 is saturated and enters both paths as ``sat_value``
steps with the sign of the saturation. The integrator never holds.

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Unit
     - Use
   * - ``kp``
     - 12
     - 1/256 LSB per TDC step
     - Proportional gain, doubled for the first 16 cycles after enable
   * - ``ki``
     - 12
     - 1/4096 LSB per TDC step
     - Integral gain
   * - ``sat_value``
     - 5
     - TDC steps
     - Error used for a saturated reading (20 by default)
   * - ``ftw_init``
     - 9
     - LSB
     - Integrator preset on enable

The integrator carries 12 fractional bits and saturates at the ends of the fine range. The fine
word is the integrator plus the proportional term, rounded and clamped to 0 to 511. Both gains are
set so that the normalised loop gains are held whatever the DCO gain and TDC step. With a plant of
``g`` TDC steps per LSB per reference cycle, ``kp = 0.25/g`` and ``ki = 0.0156/g``. ``g`` is
``N * Kdco / f**2`` divided by the TDC step.

Lock detector
-------------

Lock is declared after 16 successive cycles within two TDC steps. Loss of lock is armed only once
lock is declared, and is declared on four successive saturated readings or on two saturated readings
within 64 cycles, because a single retiming slip moves ``fb`` by a whole DCO period but saturates one
reading.

Sequencer, band search and calibration
--------------------------------------

These rules bind the blocks that are not built yet.

* At cold start the bias settles for 1 us. Band search counts both fine-word ends of every band over
  64-cycle windows and stores each band's frequency and fine-word gain.
* The retiming calibration runs next, before the TDC step is measured, so that ``fb`` crosses the
  retiming flop clear of its sampling edge. The TDC step is then read from the slope of the TDC ramp
  for a known fine-word offset. A model case places the reset DTC code on the sampling edge.
* On an N write the divider is held in reset while ``n`` changes. The band table is first rescaled
  by the ratio of the last locked fine word's frequency to its table value, so that drift since cold
  start does not bias the choice. The band with the target nearest the middle of its fine range is
  taken and the fine word is interpolated. One 32-cycle count verifies the frequency, and the fine
  word is corrected from that count before calibration. A count outside the band's range recounts
  the neighbouring band. Relock cases use a table made at another temperature and supply.
* The calibration holds each code for two reference cycles and reads ``din`` through two
  synchronising flops in the second. With two falling crossings b1 and b2 the code is
  (b1 + b2 - 1)/2 rounded down on the lowest pair. With one crossing b the code is b - 10 for
  b >= 16 and b + 10 otherwise. With none the sweep is repeated once, then the code is parked at 16
  and a status bit is set. The helpers and the fixed delay are then powered down.
* The phase walk toggles ``slip`` every second reference cycle, with ``slip_dir`` set while the TDC
  reads early, until the reading changes sign. The PI filter then closes.
* Loss of lock does not trust the current band. The frequency is counted, and band and fine word
  are chosen afresh from the rescaled table before calibration. A relock timeout of 5 us takes the
  same path, so a loop that drifted out of its band with lock never declared still recovers.
