Logic
=====

The logic runs at the reference rate (50 MHz) and is synthesisable SystemVerilog under ``rtl/``.
The top, ``metsync_logic``, joins the register block (``regs``), the sequencer, band search, the
retiming calibration (``retime_cal``), the loop filter and the lock detector. ``model/logic.py`` is a
bit-exact copy in Python, one call a reference cycle, and the logic testbench compares the two on
every output bit in every cycle.

.. list-table:: Ports of ``metsync_logic``
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - ``ref_clk``, ``rst_n``
     - in
     - Reference clock, reset (asserted low, asynchronous)
   * - ``reg_write``, ``reg_addr[4:0]``, ``reg_wdata[15:0]``, ``reg_rdata[15:0]``
     - in, out
     - Register port, synchronous to ``ref_clk``; ``reg_rdata`` is registered
   * - ``therm[15:0]``
     - in
     - TDC code, sampled on the falling edge of ``ref_clk``
   * - ``din``
     - in
     - Helper reading, through two synchronising flops
   * - ``cnt[11:0]``
     - in
     - DCO cycle count, read after ``cnt_win`` has closed
   * - ``band[3:0]``, ``ftw[8:0]``
     - out
     - DCO band and fine word
   * - ``dtc_code[4:0]``
     - out
     - DTC code, bit 4 selecting the late half in the retime cell
   * - ``div_n[4:0]``, ``div_rst``, ``slip``, ``slip_dir``
     - out
     - Divider modulus, reset and phase-walk requests (``slip`` is a toggle)
   * - ``helper_en``, ``dco_en``, ``bias_en``
     - out
     - Power controls
   * - ``cnt_win``, ``cnt_clr``
     - out
     - Counter window and clear
   * - ``locked``
     - out
     - Lock status, asserted only in tracking and in manual mode

Registers
---------

The register map is given in the datasheet (Registers).

Loop filter
-----------

The TDC code is sampled on the falling edge of ``ref_clk``, when both the reference and ``fb`` edges
have arrived in lock, and the new fine word is written on the next rising edge. The loop latency is
one reference cycle. The ones of each half of the code are counted ahead of the falling-edge flops
and the two counts are added after them, because the whole count fits neither the half cycle left
after the code's input delay nor the one that follows.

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
     - Proportional gain, doubled for the first 16 cycles after enable except in manual mode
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
``g`` TDC steps per LSB per reference cycle, ``kp = GAIN_P/(256 g)`` and ``ki = GAIN_I/(4096 g)`` in
LSB per TDC step. ``g`` is ``N * Kdco / f**2`` divided by the TDC step.

The filter runs in two gears. Until lock is declared it uses 3/2 of KP and twice KI (each limited to
4095), which keeps the relock short. From lock on it uses KP and KI, which set the bandwidth and
peaking. The gains reach the filter through a register, one cycle after they change, and a manual
start loads KP and KI into that register as it enters manual mode. With the
default GAIN_P of 40 and GAIN_I of 24 the tracking loop has a closed-loop bandwidth of 1.9 to
2.8 MHz over corners and N, and the acquisition gear is close to normalised gains of 0.23 and 0.012.
The normalised gains of 0.25 and 1/64 first planned gave 3.4 to 5.5 MHz with one cycle of latency,
because 2 MHz was their open-loop crossover, not the closed-loop bandwidth.

Lock detector
-------------

Lock is declared after 16 successive cycles within two TDC steps. Loss of lock is armed only once
lock is declared, and is declared on four successive saturated readings or on two saturated readings
within 64 cycles, because a single retiming slip moves ``fb`` by a whole DCO period but saturates one
reading.

The ``locked`` output and ``STATUS.locked`` are 0 in every state but tracking and manual mode. The
sequencer reads the detector itself, which also runs in acquisition, so lock declared there is
reported one cycle later, when tracking begins. Lock declared in the cycle in which the relock
timeout expires is never reported.

Sequencer
---------

After reset the logic is idle, with the MANUAL codes driven and the divider running. A write of
``start`` begins the cold start. The bias settles for 50 reference cycles (1 us) and the DCO is
enabled. Band search counts both fine-word ends of every band over 64-cycle windows into the table.
The band is chosen by where the target lies as a share of its fine range, and the one nearest the
middle is taken. Bands that do not hold the target rank after, by their distance from it. The
distance and width are shifted right until the width fits 7 bits, so shares are resolved to 1/64 or
better, and four lanes of four bands are compared over three cycles and merged in two, the lower band
kept on a tie. Each lane's next band is registered a cycle ahead of its comparison, with its metric
formed from the table in that cycle. The fine word is interpolated, and the retiming is calibrated before the TDC step is measured, because with the reset
code ``fb`` may jump between DCO edges and break the ramp. The loop then locks a first time at the
reset TDC_SCALE.

The TDC step is read from two ramps. The fine word is offset by +4 and then -4 LSB from the locked
word, and each ramp is timed across the whole TDC span, ``up`` and ``down`` cycles. Combining the two
cancels the residual frequency error. The gains are then computed and the loop locks again.

Gains
-----

The ramp and the filter gains both use the DCO's local gain at the band and frequency in use, never
the band's average. The period is close to linear in the fine word, so the gain at a frequency ``f``
in a band with table entries ``f_low`` and ``f_high`` is the average times ``f**2/(f_low*f_high)``.
That ratio runs from about 0.9 to 1.1 across a band. The logic takes ``f`` as the locked frequency,
``64*N`` counts in table units, held between the band's two entries. In lock this is the frequency
itself whatever the fine word, and it does not depend on the table rescaling, so the gains follow
from the table, N and band alone. The local width in quarter counts is

``kl = 4 * kc * f**2 / (f_low * f_high)``,

where ``kc`` is the band's 64-cycle count difference. It is formed by two rounded divisions,
``u = 64 * kc * f / f_high`` and then ``kl = u * f / (16 * f_low)``, and is at least 1. A band whose
high entry does not exceed its low entry counts as one count wide, with ``kl = 4``.

The rule holds as far as the period is linear in the word, so the ramp, which sets TDC_SCALE once
for good, takes a third point of the band. The ramp follows the first lock of a cold start, within
about 50 us of the table's counts, and the loop is then locked at a word ``a`` that runs at ``f``
to within a fraction of an LSB. With the period taken as a quadratic in the word through
``(0, f_low)``, ``(a, f)`` and ``(511, f_high)``, the ramp's width in quarter counts is the slope at
``a``:

``kr = 4 * f * (b * (f - f_low) / (a * f_low) + a * (f_high - f) / (b * f_high))``, with ``b = 511 - a``.

It is formed from two rounded divisions, ``qa = 2**11 * f * b / (a * f_low)`` and
``qb = 2**11 * f * a / (b * f_high)``, as ``kr = (qa * (f - f_low) + qb * (f_high - f)) / 2**9``,
rounded. On a straight period it equals ``kl`` but for rounding. It is used only with ``a`` from
128 to 383, ``f`` strictly between the two entries and ``f_high`` below ``2 * f_low``, and
``kr = kl`` otherwise. A table entry one count off moves ``kr`` by about 4% at most inside that
range, and by 8.6% at word 64. The bound on ``f_high`` keeps every product below 2**32. The TDC
scale and the gains then follow:

``TDC_SCALE = 4 * 7.5 * 64 * 511 * (up + down) * N / (up * down * RAMP_OFFSET * kr)``,

``kp = GAIN_P * 4 * 64 * 511 * N / (kl * TDC_SCALE)``, and ``ki`` the same with GAIN_I.

Each is rounded, and the gains are limited to 1 to 4095. TDC_SCALE describes the TDC alone, and the
gains carry only the error of ``kl``. ``tracking_gains`` in ``model/logic.py`` gives KP and KI for a
band table loaded by ``table_writes``, a TDC_SCALE value, N and band, and ``ramp_width`` gives
``kr``.

The gains keep ``kl`` because a relock works from a table counted long before. A drift of the whole
table against the DCO cannot be told from a bow through one new point, and with the table 2% below
the DCO of the logic testbench's plant model the fit moved by up to 26%, where ``kl`` moved by 2.7%.

On a plant model whose period is straight between the band ends, cold starts at N = 8 and 15 in
the logic testbench gave TDC_SCALE within 5% of the true step and KP at N = 16 within 5% of the
value set by the plant's own local gain (case ``gains_across_start_n``). On the plant model of the
other cases, whose period runs about 1.5% below a straight line at mid-range, the local gain at the
locked word is 11% above ``kl`` at N = 8 and 14% below it at N = 15. There the cold starts at N = 8,
15 and 16 read TDC_SCALE 614, 625 and 610 against 625 (cases ``cold_start_8``, ``cold_start_15`` and
``cold_start_16``), where ``kl`` gave 704, 540 and 587. The rest of the error is the ramp's, which
is timed to a whole cycle over 11 to 21 cycles, and at N = 8 on the straight period it alone puts
TDC_SCALE 4.9% high.

One engine computes them all with two multipliers and a 32-bit serial divider, one quotient bit a
cycle, and every numerator and denominator stays below 2**32. The 16 by 12 bit multiplier serves
the local width, the ramp's fit and the ramp's product, and the 16 by 16 bit multiplier forms the two
wide denominators. Each product only loads a register, because a multiplier and an adder in series
do not fit the 20 ns cycle at the slow corner. The rounding term of each division is held in a
register of its own and added to the numerator as the divider starts. The engine takes ``f`` as it
starts, forms ``kc * f`` in the next cycle and the fit's spans ``f - f_low`` and ``f_high - f`` as the
fit starts, so that none of these needs a cycle of its own. The narrow multiplier's operands are
selected by a one-hot copy of the engine's state, registered beside it. The divider reads its denominator in
every step, so the engine holds it from the start of a division until the quotient is ready. The
local width is found once a relock has settled
band and N, and serves every later write of GAIN_P, GAIN_I or TDC_SCALE until the next relock. It
and the gains take 79 reference cycles from the start of calibration, so they run beside the sweep.
The ramp's fit takes 46 cycles after the ramp. Lock is not declared
in acquisition until the filter runs the new gains, two cycles after the engine writes them, so the
lock that follows the ramp, and every relock, is qualified with the gains from the measured
TDC_SCALE.

Relock
------

On an N write the divider is held in reset while ``n`` changes. The target is moved into the
table's frame by the ratio of the table count at the last locked fine word to the last N, which
rescales the table for drift since cold start. The band is chosen, the fine word interpolated, and one
32-cycle count verifies the frequency. The fine word is corrected from that count, and a count error
of one is taken as noise. The neighbouring band is recounted once if the corrected word would leave
0 to 511. Calibration, the phase walk and acquisition follow.

Loss of lock does not trust the current band. The frequency is counted, and band and fine word are
chosen afresh from the rescaled table before calibration. A relock timeout of 250 reference cycles
(5 us), counted from the band choice, takes the same path, so a loop that drifted out of its band
before lock was declared still recovers.

Calibration
-----------

The calibration runs with the fine word frozen and the helpers on. It holds each code for two
reference cycles and reads ``din`` through two synchronising flops in the second. A crossing is
recorded at the first code that reads 0 after a 1. With two falling crossings b1 and b2 the code is
(b1 + b2 - 1)/2 rounded down, on the lowest pair. With one crossing b the code is b - 10 for
b >= 16 and b + 10 otherwise. The helpers and the fixed delay are then powered down.

With no crossing the calibration has failed. The sweep is not repeated, because a second sweep would
take the relock past its timeout. The code is the last good code for the same N, which is the code
of the last successful calibration at that N since reset, or 16 where there is none.
``STATUS.cal_failed`` is set until the next calibration starts, and the sequencer goes on to the
phase walk at once. In the logic testbench (cocotb on Icarus against the plant model) relocks with
``din`` stuck at 0 and at 1 took 180 to 214 reference cycles.

Phase walk
----------

The walk toggles ``slip`` every second reference cycle, with ``slip_dir`` set while the TDC reads
early, until the reading changes sign. The sequencer sees a reading one rising edge after the filter,
so a slip shows five cycles after its toggle. At the sign change the toggles still on their way are
let through, ``slip_dir`` is flipped, and as many toggles are sent back. A saturated reading that
changes sign before any toggle has arrived is taken as ``fb`` drifting across half a reference
period, not as the zero crossing, and the walk goes on in its direction. The PI filter then closes
in the acquisition gear, with the proportional gain doubled for its first 16 cycles.

Manual mode
-----------

Manual mode is tracking with written codes. A CONTROL write with ``manual`` set enables the bias
and the DCO, takes the divider out of reset with N from DIVIDE, and drives the MANUAL band and DTC
code. The filter starts from MANUAL_FTW on the next cycle and runs KP and KI as written from its
first cycle, with neither the start-up doubling of kp nor the acquisition gear. A filter that was
already running, in tracking or in manual mode, stops for one cycle and restarts from MANUAL_FTW.
Lock is reported but never acted on, so there is no relock on loss of lock, and a DIVIDE write takes
effect at the next CONTROL write. The transistor loop bench writes every register first and CONTROL last,
so that its ten-cycle run starts in lock with the logic's own tracking gains.

Synthesis
---------

Band search and the engine share their multipliers and working registers between steps that never
overlap, so the cycle counts and every output are those of the model. The band search multiplier
takes operands that were loaded in the step before, which keeps the table reads off its path. The
counts below come from generic synthesis of ``rtl/*.sv`` (Yosys 0.69, ``read_slang``, ``synth`` and
``stat``), each module as its own top with its divider counted apart, and the flattened
``metsync_logic``.

.. list-table::
   :header-rows: 1

   * - Module
     - Cells
     - Flip-flops
   * - ``band_search``
     - 11,351
     - 713
   * - ``sequencer``
     - 6,671
     - 391
   * - ``loop_filter``
     - 5,840
     - 43
   * - ``serial_divide``, in band search and in the sequencer
     - 391 and 461
     - 47 and 55
   * - ``regs``
     - 566
     - 107
   * - ``retime_cal``
     - 406
     - 79
   * - ``lock_detect``
     - 73
     - 14
   * - ``metsync_logic``, flattened
     - 25,689
     - 1,478

The loop filter forms the word for all 17 ones counts ahead of the falling-edge sample, because only
half a cycle separates the sample from the word, and that sets its size.
