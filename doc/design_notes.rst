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

Slip synchroniser at power-up
   The synchroniser is not reset, because its reset value would have to equal ``slip``. At ss_hot
   the first cycle after the first release came out one short. Keepers hold the synchroniser through
   every later reset, and the logic must not rely on the first divided cycles after power-up.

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
