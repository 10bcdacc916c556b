Corner crossings
================

The sign-off corners pair slow devices with high resistors and capacitors at 125 C and 1.71 V
(ss_hot), and fast devices with low resistors and capacitors at -40 C and 1.89 V (ff_cold). The
supply and temperature ranges of the specification also allow the four crossings below. Each block's
shortest bench was run once at each crossing, outside sign-off, and its figures are judged against
the specification's limits.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.71 V
     - -40 C
     - high
   * - ff_hot_low_vdd
     - ff
     - 1.71 V
     - 125 C
     - low
   * - ff_cold_rc_high
     - ff
     - 1.89 V
     - -40 C
     - high
   * - ss_hot_rc_low
     - ss
     - 1.71 V
     - 125 C
     - low

The dco, divider and model benches ran at each crossing on commit bbc3f4d, and the retime bench at
each crossing, with the model bench again at ss_cold, on commit ec0e770, whose DTC passes its
trailing edge through CMOS devices (below). Every figure comes from ``signoff sim`` of the named
bench at one crossing. The dco, retime and model benches simulate the retime cell as extracted from
its layout (capacitance only), and every other block is a schematic with estimated wire loads. The
divider bench holds the divider schematic alone. The retime bench ran without its mismatch samples,
and the dco bench ran at the crossing's own supply and temperature only, not at the four points of
its rows. A row that the specification sets at one process is judged at the crossings of that
process, the DTC step at ff and the jitter at ss. A margin is the distance from the figure to its
limit.

Every row is met at all four crossings, except the supply-step row, which is pending at every
corner. At ss_cold the DTC's first design held ``divdel`` high for most of the divided cycle, and the
retime and model benches stopped there before they printed a figure. That DTC was mended, and the
case is kept in this page rather than as a sign-off row, because a fourth corner would add about
20 CPU minutes to every sign-off run.

DCO
---

.. list-table:: dco bench, one run a crossing
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold
     - ff_hot_low_vdd
     - ff_cold_rc_high
     - ss_hot_rc_low
   * - dco_range_low
     - 400 MHz or less
     - 192.90 MHz, met by 207.10
     - 266.98 MHz, met by 133.02
     - 295.95 MHz, met by 104.05
     - 235.44 MHz, met by 164.56
   * - dco_range_high
     - 800 MHz or more
     - 899.53 MHz, met by 99.53
     - 1014.63 MHz, met by 214.63
     - 1388.6 MHz, met by 588.6
     - 878.74 MHz, met by 78.74
   * - dco_band_overlap
     - 10% or more
     - 21.58%, met by 11.58
     - 43.83%, met by 33.83
     - 28.04%, met by 18.04
     - 41.96%, met by 31.96

ss_cold and ff_hot_low_vdd are the same conditions as two of the points that the DCO rows already
sweep at ss_hot and ff_cold, and the ss_cold overlap agrees with the 21.6% given for ss at -40 C and
1.71 V in the datasheet (metsync datasheet, Results). Low passives at ss move the top of the range
by less than 1 MHz (878.74 MHz against 878.1 MHz at ss_hot).

Divider
-------

No row of the specification reads the divider bench. Its figures are held to the divider's block
budget (metsync architecture, Blocks): every modulus correct at 1.25 times the locked frequency and
an output pulse of at least 2.5 ns. The bench reads the pulse at the divider output, while the
budget names the pulse after the DTC.

.. list-table:: divider bench, divider schematic
   :header-rows: 1

   * - Figure
     - Budget
     - ss_cold
     - ff_hot_low_vdd
     - ff_cold_rc_high
     - ss_hot_rc_low
   * - ``moduli_ok``, moduli 7 to 17 at 1 GHz
     - 1
     - 1, met
     - 1, met
     - 1, met
     - 1, met
   * - ``slips_ok``, slips both ways at N = 16
     - 1
     - 1, met
     - 1, met
     - 1, met
     - 1, met
   * - ``pulse_min_ns``
     - 2.5 ns or more
     - 2.574 ns, met by 0.074
     - 2.556 ns, met by 0.056
     - 2.540 ns, met by 0.040
     - 2.580 ns, met by 0.080
   * - ``clk_to_out_ns``
     - none
     - 0.170 ns
     - 0.135 ns
     - 0.105 ns
     - 0.163 ns

Retiming
--------

.. list-table:: retime bench at ec0e770, extracted retime cell, no mismatch samples
   :header-rows: 1

   * - Row or figure
     - Limit
     - ss_cold
     - ff_hot_low_vdd
     - ff_cold_rc_high
     - ss_hot_rc_low
   * - retime_margin
     - 0.25 DCO period or more, N = 8 to 16
     - 0.442 (N = 9), met by 0.192
     - 0.439 (N = 13), met by 0.189
     - 0.456 (N = 15), met by 0.206
     - 0.425 (N = 16), met by 0.175
   * - dtc_step (fast corner)
     - 94 ps or more
     - not set at ss
     - 147.3 ps, met by 53.3
     - 113.0 ps, met by 19.0
     - not set at ss
   * - ``dtc_step_min_ps`` to ``dtc_step_max_ps``
     - 240 ps or less at ss (block budget)
     - 167.7 to 200.7 ps
     - 147.3 to 178.2 ps
     - 113.0 to 133.4 ps
     - 180.4 to 214.0 ps
   * - ``delay_at_code_ns`` at the worst N
     - 7 ns or less at ss (block budget)
     - 2.198 ns
     - 2.309 ns
     - 2.353 ns
     - 2.102 ns
   * - ``setup_ps``, ``din_window_ps``
     - none
     - 208.8 ps, 386.8 ps
     - 137.6 ps, 515.7 ps
     - 95.2 ps, 311.5 ps
     - 262.7 ps, 459.7 ps
   * - ``helper_shift_ps``
     - 10 ps or less (block budget)
     - 0.04 ps
     - 0.03 ps
     - 0.02 ps
     - 0.08 ps

Before the DTC was mended, at bbc3f4d, the same bench gave margins of 0.392 (ff_hot_low_vdd),
0.459 (ff_cold_rc_high) and 0.446 (ss_hot_rc_low), with steps of 145.8 to 164.5, 109.9 to 126.9 and
176.1 to 199.3 ps.

Model
-----

The model figures are estimates from the edge-by-edge and linear models, whose parameters come from
the block simulations that the same bench makes at the crossing. The jitter is estimated from
simulated sensitivities and device noise. The ss_cold column comes from ec0e770 and the others from
bbc3f4d, before the DTC was mended. At ss_cold the TDC quantisation term is 6.43 ps against its
budget of 4 ps, for the same reason as at ss_hot (metsync datasheet, Results), and the total still
meets the jitter row and its stretch row.

.. list-table:: model bench
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold
     - ff_hot_low_vdd
     - ff_cold_rc_high
     - ss_hot_rc_low
   * - relock
     - 5 us or less
     - 4.34 us, met by 0.66
     - 4.26 us, met by 0.74
     - 4.50 us, met by 0.50
     - 4.48 us, met by 0.52
   * - bandwidth_low
     - 1.2 MHz or more
     - 2.228 MHz, met by 1.028
     - 2.142 MHz, met by 0.942
     - 2.128 MHz, met by 0.928
     - 2.187 MHz, met by 0.987
   * - bandwidth_high
     - 3.5 MHz or less
     - 2.558 MHz, met by 0.942
     - 2.449 MHz, met by 1.051
     - 2.510 MHz, met by 0.990
     - 2.442 MHz, met by 1.058
   * - peaking
     - 2 dB or less
     - 1.570 dB, met by 0.430
     - 1.554 dB, met by 0.446
     - 1.560 dB, met by 0.440
     - 1.587 dB, met by 0.413
   * - jitter (slow corner)
     - 15 ps rms or less, stretch 10 ps
     - 8.61 ps, met by 6.39, stretch met
     - 6.90 ps, not set at ff
     - 5.12 ps, not set at ff
     - 7.53 ps, met by 7.47, stretch met
   * - vdda_step_held (pending at every corner)
     - 50 mV or more
     - 1.56 mV, missed
     - 1.95 mV, missed
     - 1.56 mV, missed
     - 2.54 mV, missed

The supply-step row is pending at every corner, because the DCO is not yet supply-compensated. Its
own figure, ``vdda_step_held_mv``, is not printed yet, and the table gives ``vdda_step_mv``, the
largest held step that the model bench prints.

Trailing edge of the DTC at ss_cold
-----------------------------------

Each mux tree of the DTC passes the timed edge falling, through NMOS devices at full gate drive
(metsync design notes, DTC). In its first design the trailing edge rose through the same devices,
only to a threshold with body effect below the supply, and had to reach the trip point of the
tree's output inverter before the keeper took over. At ss, -40 C and 1.71 V it did not, and
subthreshold current carried the node the rest of the way. The retime cell's last mux stage passed
that slow edge on to ``divdel``. ``divdel`` then stayed high for about 13 to 16 ns of each 20 ns
divided cycle, and most of the calibration's code changes, which come on the reference clock
whatever the phase of the divided edge, met it high. The retime bench stopped at N = 8 for that
reason, once a copy of it with a longer window deck had got that far.

Each tree device now has a minimum PMOS beside it, driven by the complementary select, so the
trees are CMOS pass gates. One ngspice transient of the DTC schematic at code 0 driving the
extracted retime cell, fed by a kit buffer, gave these delays from the buffer output ``in``.

.. list-table:: DTC at code 0 with the extracted retime cell, ``divdel`` falling after ``in`` falls
   :header-rows: 1

   * - Condition
     - NMOS trees (bbc3f4d)
     - CMOS trees (ec0e770)
   * - tt, 1.8 V, 27 C
     - 1.55 ns
     - 0.71 ns
   * - ss_hot
     - 3.45 ns
     - 0.99 ns
   * - ss_cold
     - 11.37 ns
     - 1.11 ns
   * - ff_cold
     - 0.77 ns
     - 0.50 ns

The timed edge, ``divdel`` rising, comes 50 to 120 ps later than before at code 0, and the early
tree's step from code 0 to code 15 grew from 149 to 154 ps at tt, from 191 to 198 ps at ss_hot and
from 116 to 120 ps at ff_cold. The retime bench's window deck read ``din`` 4.5 ns after ``divdel``
but ended each probe 5 ns after the source edge, and at ss_cold ``divdel`` follows that edge by
527 ps, so each probe now runs 6 ns. With both changes the retime and model benches give the
ss_cold figures in the tables above.
