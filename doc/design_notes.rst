Design notes
============

Each note records a design failure met while the first cut was built, with its cause and the fix
that was kept. Figures come from schematic simulations at the corner named.

DTC
---

Tree load on the taps
   With the taps wired straight into the NMOS mux trees, each tap saw a load that depended on which
   tree branches conducted for the code, and the steps ran from 152 to 221 ps at tt. The line
   inverters were made three times wider and the tree transistors minimum size, which gave 146 to
   158 ps.

Rising edge through an NMOS tree
   With the taps on the buffer outputs, the tree output rose only to 0.93 V, a threshold with body
   effect below the supply, and the code-0 delay was 1.15 ns. The taps were moved to the inverted
   midpoints of the buffers so that the trees pass a falling edge, which cut the delay to 0.57 ns.

Tree output set by leakage
   The idle level of a tree output was set by subthreshold leakage, so a 1 GOhm leak moved the
   code-30 delay by 30 ps and the operating point converged slowly. A weak keeper now holds each
   tree output.

Retime cell
-----------

Fixed delay too short
   Four inverters at l = 0.35 um gave a window of 117 ps at tt, less than one DTC step, because H1's
   clock-to-output delay used most of the fixed delay. At l = 0.5 um the window is 381 ps at tt,
   288 ps at ff_cold and 503 ps at ss_hot.

Floating helper rails
   With ``helper_en`` low the rails behind the header transistors floated near 1 V and 0.4 V, and
   each operating point needed gmin stepping. An NMOS now grounds each idle rail.

Retiming flop and H1 held a level between the rails
   The first retiming flop and H1 were C2MOS master-slave flops with no keepers. A ``divdel`` edge on
   the sampling point left the master between the rails and the slave passed that level on, so
   ``fb`` stayed between the rails for up to half a period. Both are now static master-slave flops
   whose latches close through clocked feedback inverters, so the ``fb`` delay grows only with the
   logarithm of the distance from the sampling point. H1 is an exact copy, and ``h1q`` carries dummy
   gates and a MIM capacitor equal to the ``fb`` load. H2 is static too, because it holds ``din`` for a
   whole reference cycle.

Regeneration too slow at ss_hot
   The first static master had a regular-threshold latch with the PMOS twice the NMOS and the clock
   devices at the latch nodes. The ``fb`` delay grew by 30 to 39 ps for each factor e closer to the
   sampling point at ss_hot, against a budget of 30 ps, because at mid rail the PMOS adds more
   capacitance than gain and the stacked feedback has half the gain of an inverter. The latch now
   uses low-threshold NMOS, PMOS of the NMOS width, and wide clock devices at the rail side of the
   feedback stacks, which leaves only the data devices on the latch nodes. The time constant is
   25.2 ps at ss_hot.

Time constant read too close to the sampling point
   The time constant was first taken from the ``fb`` delay 0.01 ps and 1 ps from the sampling point
   at 800 MHz. The master opens again when ``clk_b`` falls half a period later, and at default
   tolerance the simulator's timing noise is about 0.02 ps, so both flatten the curve and the
   estimate read low. The helper deck runs the clock at 400 MHz with ``reltol=1e-4`` and fits the
   slope of the delay against the logarithm of the distance from 0.1 to 3 ps.

Helper power-down moved fb
   With the static flops, switching the helpers off moved ``fb`` by 11.5 ps at ss_hot against a
   budget of 10 ps, and the ``din`` window was 202 ps against 1.2 steps (241 ps). H1 and the first
   fixed-delay stage loaded ``clk_b``, the shared ``clk_n`` and ``divdel`` with gates whose capacitance
   changes when their rail is grounded. Each flop now has its own clock inverters on the always-on
   supply and the first fixed-delay stage is always on, so the load is the same whatever
   ``helper_en`` is. The fixed-delay stages went from l = 0.5 to 0.6 um. The window is now 339, 389
   and 266 ps at tt, ss_hot and ff_cold, and the shift 0.1 ps or less.

Calibration bench run time
   The retime bench holds each code for one divided cycle of 20 ns with the divider, DTC and retime
   cell on transistors. Every device is evaluated at every time point, and the idle DTC costs more
   per point than the divider, so a code costs 6 to 9 s of CPU time. The sweep stops one code after
   the predicted second falling crossing, falls back to all 32 codes where the readings show no
   second crossing, uses KLU and bypass (checked against default options at tt and ss_hot: edges
   moved under 1 ps and ``din`` was unchanged), and limits the step to a thirtieth of the DCO period.
   One corner or sample still takes 23 to 30 CPU minutes, against a budget of 3. This is open.

Divider
-------

Leakage of standard PMOS in TSPC stages
   Standard PMOS leaks 0.47 nA at ss_hot and 13 nA at ff and 125 C, enough to flip a held dynamic
   node of a slow stage within nanoseconds. Every PMOS of the divider is now the high-threshold
   device, and the full-rate stages were widened to win back the drive.

Slip request sampled on the wrong edge
   The synchroniser first sampled the slip request on the fall of the first cell's output, 0.4 ns
   (tt) to 0.7 ns (ss_hot) before the down slip acts, which left no margin. Its last two stages now
   sample at the end of the output pulse, so the request is steady across both slip instants.

Slip synchroniser without a reset
   The synchroniser (q1 to q3) is clocked by m1 and by the end of the output pulse, and neither
   toggles in reset. It left reset in whatever state it powered up in, so q2 and q3 could differ at
   release and add a slip in the first output cycle (one short cycle was seen at ss_hot). Its clocks
   now come through a mux that selects the divider input while ``rst`` is high, so the three flops
   run at the clock rate in reset, q2 and q3 both take the level of ``slip``, and no slip acts at
   release.

TDC
---

Sampling window too narrow
   The sampling latches were first open from the fourth to the sixth stop stage, 80 to 130 ps. The
   pulse lost its swing in the clock drivers and peaked at 0.7 to 1.4 V, so the latches never
   wrote. The window now opens on the first stop stage and closes on the eighth, and an inverter in
   the reference path puts the driver delay back so that code 8 stays at zero error.

NMOS write against a keeper
   Writing the storage node high through a single-phase NMOS against an always-on keeper stalled at
   0.55 V. A clocked PMOS pull-up now writes the high level, and the feedback inverter is switched
   off while sampling.

Slow latch writes at ss_hot
   With minimum regular-threshold NMOS a write took about 100 ps at ss_hot, so a reading depended on
   the previous state and the code stepped back. The input and clocked NMOS are now low-threshold
   devices of 0.84 um.

Odd and even bits sample at different moments
   Rising taps are written by the NMOS path and falling taps by the PMOS path, which close at
   different moments. A lag near one step gave missing codes, so it was set near two steps. The code
   then carries bubbles and must be decoded by counting ones, and at ss_hot the code widths
   alternate between about 21 and 56 ps. This is still open.

Counter
-------

Bus drive from a TSPC node
   Driving each ``cnt`` bit and its wire straight from a TSPC output through two series PMOS left
   ``cnt0`` at 1.0 V at tt and 1.25 GHz. Bit 0 now keeps its value on an unloaded node behind an
   inverter that drives the bus, and bits 1 to 3 have a low-threshold pull-up.

Held count lost to leakage
   At ff and 125 C an off PMOS at l = 0.15 um leaked about 0.8 nA into a floating node, and the held
   count lost bits within 1.5 us. Those PMOS are now drawn at l = 0.25 and 0.35 um, which cuts the
   leakage 200 to 300 times, except in bits 0 and 1, where the longer channel broke the count at
   ff_cold and 1.9 GHz.

Charge sharing when the clock stops
   With the data transistor next to the storage node, the stack shared charge into it when the
   clock stopped and the held count decayed within 0.3 us at ss_hot. The clocked devices were moved
   next to the storage node and the rail.

Bias
----

Headroom of the reference mirror
   The reference PMOS of W = 4 um and L = 0.5 um needs about 1.6 V of gate drive at 100 uA, which
   left a first core with a triode NMOS. The core now runs 25 uA a branch with wider PMOS, and
   ``vbp`` comes from its own diode.

Output buffer
-------------

Final stage too small
   A final PMOS of 48 um gave a 142 ps rise at tt into 0.5 pF. It is now 78 um, which gives 96 ps.

Logic
-----

Double clock edges from the input bridge
   With separate low and high thresholds, the ``adc_bridge`` passed an unknown state on each clock
   edge, and Icarus counted 0 to x and x to 1 as two rising edges, so the filter sometimes updated
   twice in one cycle. The bridges now use one threshold at half the supply.

Half-cycle path too long
   The first filter did the ones count, multiply, add, round and clamp between the falling and the
   rising edge and failed by 16 ns at ss_100C_1v60. Gain multiples are now formed in advance from the
   static inputs, a word is formed for each of the 17 possible ones counts, and the count selects
   one. The integral step is selected in the half cycle and added a cycle later.

Loop gains set for the open-loop crossover
   Normalised gains of 0.25 and 1/64 were chosen for a 2 MHz bandwidth, but 2 MHz was their open-loop
   crossover. With one cycle of latency the closed-loop bandwidth was 3.4 to 5.5 MHz with more than
   2 dB of peaking in the model. The filter now runs in two gears: acquisition at 3/2 of KP and twice
   KI, tracking at GAIN_P = 40 and GAIN_I = 24, which give 1.9 to 2.8 MHz and at most 1.66 dB.

Phase walk stopped on a saturated flip
   Near half a reference period the TDC flips from late-saturated to early-saturated with no
   unsaturated code between. The walk took that as the zero crossing and stopped about 400 TDC steps
   off, the relock timeout fired and a full recount followed (520 cycles at ff_cold, N = 16 to 8). A
   saturated flip before any toggle has arrived now lets the walk go on.

Gains from the reset TDC scale
   After the cold-start ramp the tracking gains still came from the reset TDC_SCALE for 32 cycles.
   Lock is no longer declared while the gain engine is busy.

Band chosen by absolute distance
   Band choice compared the count distance from each band's middle, not the share of its range, and at
   ss_hot with a table 2% fast it took a band at 90% of its range. It now compares shares.

Loop run
--------

Supply network ringing
   A bare 1 nH package inductance against the on-chip decoupling rang near 700 MHz with a Q of about
   9, and ngspice cut its time step fourfold to follow it. The package model now carries a 20 Ohm
   damping resistor across each inductance, for skin effect, and the decoupling a 0.2 Ohm series
   resistance. The time-point count then came within 30% of a run with ideal supplies.

Ground node named gnd
   The chip's return node was first called ``gnd``, which ngspice takes as the global ground, so
   the shared return path was shorted out. It is now ``vss_chip``.

Fine word undefined before the first reference edge
   The filter's fine word is a register, so until the first reference edge it left the bridges at
   half the supply and the DCO ran at another frequency. The DCO phase at the divider's release then
   depended on the reference phase, and the open-loop run no longer predicted the closed run: the
   first reading was 30 steps early instead of 4 steps late. The loop-run top now drives the preset
   fine word while ``rst_n`` is low.

Start-up edges taken as divided edges
   At ss_hot the divider and the retime flop give an edge in the first 3 ns, before the reset from
   the logic takes hold. The open-loop run took that edge as the first ``fb`` edge, so the closed
   run started 150 TDC steps late instead of four. It still locked, but the lock plot's edge
   pairing failed and the bench exited without figures. Edges before the reset release are now
   ignored, and a failure to draw the plot no longer costs a figure.

Loop run time
   The closed run of 2.07 us takes 119,000 time points and 503,000 iterations, about 40 CPU minutes
   at a corner, twice the 20-minute budget. The KLU solver gave 1.6 times and looser tolerances
   (``reltol=5e-3``, ``abstol=1e-10``, ``vntol=1e-5``) 1.3 times. Device bypass, gear integration,
   ``trtol`` and ``itl4`` gave nothing. The step sits at the 25 ps limit of 50 points a DCO cycle,
   and the XSPICE bridges and ``d_cosim`` add about 38% more time points. This is still open.

Time reversal in the co-simulation
   Icarus under ``d_cosim`` cannot step back when ngspice rejects a time step, and logs a time
   reversal each time. An input then reaches the logic up to about 15 ps late. The settling run
   logs about a dozen such lines and the bench first booked that as a failed run. The bench now counts
   them and accepts them, because every logic input is sampled far from its edges. Delays inside the
   Icarus image (``#`` delays) made the reversals frequent, so every delay now sits in the bridges.

Wide ports under d_cosim
   Icarus under ``d_cosim`` stalled at the first output change when a port was wider than 32 bits,
   and two Icarus images in one ngspice run failed. The settling-run top has two input and two
   output ports of at most 32 bits, and holds the behavioural divider in the same image as the
   logic.

Settling run time
   The settling run (behavioural DCO and divider, every other block on transistors, the logic through
   ``d_cosim``) took 43 CPU minutes at tt, 31 at ss_hot and 52 at ff_cold, about 222,000 time points
   for 5.8 us at tt. The transistor
   blocks that remain are clocked at 800 MHz, so the time points per nanosecond hardly fall, and the
   device count falls by only about a fifth. The two-run form therefore takes about an hour a corner
   against the budget of 15 minutes. This is open.
