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

Trailing edge at ss and -40 C
   At ss, -40 C and 1.71 V (a crossing of the supply and temperature ranges outside the three
   sign-off corners) the NMOS tree raised its output to about 0.77 V within a few nanoseconds and
   then crept. The output inverter and its keeper took 8.3 ns after the input fell to switch, so
   ``divdel`` stayed high for about 13 ns of each 20 ns cycle and the calibration's code changes
   met it high. Each tree device now has a minimum PMOS beside it on the complementary select,
   which brings the trailing edge to 0.85 ns there. In a code-0 and code-15 transient of the DTC
   with the retime cell, the early tree's step grew from 149 to 154 ps at tt, from 191 to 198 ps at
   ss_hot and from 116 to 120 ps at ff_cold, and the code-0 delay by 50 to 120 ps.

DCO bench
---------

Edge scatter on the buffered output
   The DCO bench read two cycles on ``out`` after 5.2 cycles from a ``uic`` start, and took 4 to 5
   CPU minutes for each of its twelve supply and temperature points. At 50 time points a cycle the
   buffered edges are too fast to interpolate, so single periods on ``out`` scattered by 0.2% and
   the band overlap moved by up to 2 points from one band pair to the next. The period is now read
   on the ring node ``ring3``, whose single periods scatter by 0.02%, after one settling cycle from
   supply, enable, ring and band-plate voltages set at the start. ``out`` must still swing rail to
   rail in the measured cycle. Each point then takes about a third of the time points.

Band 7 read beside band 8
   With the lower and upper eight bands in one deck, the band 7 maximum read up to 600 ppm off,
   which biased the 7 to 8 overlap (the smallest at six of the twelve points) by up to 0.6 points.
   The two halves now run in decks of their own. Against runs with eight times finer steps over 14
   cycles the overlap now reads within 0.2 points.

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
   The retime bench held every code from 0 to one past the predicted second crossing for one
   divided cycle of 20 ns, with the divider, DTC and retime cell on transistors, and one corner
   took 23 to 30 CPU minutes. The sweep now holds only the codes on both sides of the two
   crossings, and re-reads the open span or all 32 codes where the readings leave the choice open.
   The two clock sources for ``clk`` and ``clk_b`` put breakpoints about 1 fs apart, which made the
   sweeps at N = 11 to 15 up to 2.3 times slower, so ``clk_b`` is now the complement of the one
   source through the same clock buffer. One corner takes 5 to 8 CPU minutes with the extracted
   cell. The chosen codes at tt and ss_hot are those of the full sweeps at every N.

Calibration bench under a broken helper
   With H2 clocked on the wrong edge, ``din`` falls far from where the helper deck places it, the
   first sweep at most moduli reads no crossing, and the bench fell back to one sweep of all 32
   codes. Each corner then took about 20 CPU minutes on one core, and those runs come last in
   sign-off. The DTC, helper-window, setup and launch runs now go side by side, and a long read is
   split into up to three sweeps in code order, each with its own reset and the same instances.

   The first sweep at each modulus was then planned from the readings at the modulus before it, so
   the nine first sweeps ran in turn and a corner took 13 to 24 minutes of wall time however many
   cores were free. The first sweeps are now planned from the opening runs alone and go side by
   side, longest first. A first sweep that reads no crossing waits for the others and searches
   around the fall found at the nearest modulus, and reads every code if that misses too. The
   plans stretch the tap delays by the sweeps' coarser time step (about 0.05% for each picosecond
   of step above 20 ps), fitted to the sweeps of the sign-off run at 039e035. Every chosen code
   stayed the same at tt, ss_hot and ff_cold, and a corner took 6 to 8 minutes of wall time on a
   loaded machine, 7 minutes at tt against 15 before. Under the H2 fault a corner took 6 to 7
   minutes.

Mid-rail read under a broken helper
   In the sign-off run at 29e0c37 the H2 clock-edge fault was not caught. At ss_hot the first
   sweep at N = 8 read ``din`` at 0.42 V, the bench stopped, and a corner without a figure is no
   catch. The logic reads ``din`` through a synchroniser, which resolves such a level either way.
   The bench now marks the read as undecided, reads every code at that N, applies the calibration
   rule with each undecided bit taken both ways and keeps the worst margin. Under the fault the
   retime bench (``signoff sim`` on a patched copy) gave 0.061 at tt, 0.087 at ss_hot and 0.004 at
   ff_cold, all under the 0.25 row, in 15 to 18 minutes of wall time and 1900 to 2270 ngspice CPU
   seconds a corner. The clean run at ss_hot read no undecided level and gave 0.446 at N = 16, as
   before.

Extracted retiming flop
   The drawn wiring adds about 2.3 fF to each master latch node and 5 to 7 fF to each local clock.
   The retiming flop then samples 263 ps before ``clk_b`` at ss_hot, beyond the 250 ps range of the
   retime bench's setup bisection, whose first extracted run failed. The range is now -50 to 450 ps.
   In the helper deck a ``divdel`` pulse of one DCO period gave the flop no second edge after a
   missed one, so the pulse is two periods long. The model bench read ``din`` 2.2 ns after
   ``divdel``, while it was still slewing at ss_hot, and found no transition. It now reads ``din``
   4.5 ns after ``divdel``, as the logic reads it late in the cycle.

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
   at a corner. The KLU solver gave 1.6 times. Device bypass, gear integration, ``trtol`` and
   ``itl4`` gave nothing. The step sits at the 25 ps limit of 50 points a DCO cycle, and the XSPICE
   bridges and ``d_cosim`` add about 38% more time points. The whole loop therefore stays a make
   target, and sign-off uses the two-run form.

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
   The settling run first went through the whole cold start (table writes, band search,
   calibration, phase walk and lock) over 400 reference cycles, and took 43 CPU minutes at tt,
   31 at ss_hot and 52 at ff_cold. It now starts from the preset band, fine word and DTC code with a
   phase error of four TDC steps, and ended 23 cycles after the lock flag rises. XSPICE's time-step
   control was relaxed to ``xtrtol=2`` in this run. The settling run then took 7 to 10 CPU minutes
   at tt and 24 at ff_cold. Holds of 5 to 10 cycles after the flag, read from the stored tt and
   ff_cold waveforms, gave the same settled codes and passed the lock check, so the run now ends
   8 cycles after the flag, which took a third off its CPU time (572 s at tt).

Loose tolerances in the ten-cycle run
   The ten-cycle run used ``reltol=5e-3`` with device bypass, because the operating point at
   default tolerances could not be found. With them the transistor DCO ran 0.08% slow at a fixed
   word and wandered by up to 0.8 MHz from cycle to cycle, which alone moved the step comparison by
   tens of percent. The loosened deck now only reaches 1 ps, writes its node voltages, and the run
   continues from them at default tolerances. The per-cycle frequency then follows the fine word
   times the DCO bench's gain within 0.01 MHz.

Model started at a predicted frequency
   The model of the step comparison started at the frequency that the DCO table predicts for the
   start word, 0.16 to 0.26 MHz away from what the transistor DCO held. Reworked on the first
   attempt's tt waves, this alone took the step error from 81.5% to 30.6%. The model now starts at
   the frequency the transistor DCO holds before the filter's first word reaches it, and uses the
   TDC thresholds measured at the corner.

Ten-cycle run started at code 0
   The ten-cycle run now starts from the block presets instead of the settled codes, and its
   open-loop run is made at DTC code 0. At ff_cold that edge reached the retiming flop about 150 ps
   before ``clk_b``, inside its setup region, so ``fb`` came 329 ps after ``clk_b`` instead of
   304 ps. The run then started 3.15 steps late instead of 4 and the step error rose to 33.9%. The
   ``clk_b`` to ``fb`` delay is now read only from an edge at least a fifth of a period clear of
   the sampling point. Otherwise a short loosened open-loop run at the code about half a period
   away gives it (303.8 ps against 304.2 ps at default tolerances).

Deck names in the loop bench
   Every loop deck was written as ``locked.sp``, because the deck writer reused its name argument
   as a loop variable, so a start deck and its main deck overwrote each other's logs. Each deck
   now carries its own name.

Step agreement, three attempts
   The first attempt gave 81.5% at tt, 23.0% at ss_hot and 35.6% at ff_cold. The second, with
   the ten-cycle run at default tolerances and the model started at the held frequency with the
   measured TDC thresholds, gave 20.21% at tt, 7.17% at ss_hot and 17.03% at ff_cold in the
   sign-off run with the extracted retime cell. The tt miss comes from one TDC reading. In the
   fourth cycle the transistor phase error was 0.32 steps and read +1, where the model's was
   0.09 steps and read 0. The TDC bench's 44-point sweep places that threshold only somewhere
   between +0.30 and +1.17 steps, so a finer sweep near zero, through the loop's own reference
   buffer and ``fb`` driver, was the planned next attempt.

   The third attempt came with the ten-cycle run started from the block presets beside the
   settling run, the ``clk_b`` to ``fb`` delay read at a code clear of the sampling point, and the
   DCO points read with the new start of the DCO bench, which move the preset word and the gain
   slightly. No setting of the comparison was changed. It gave 14.65% at tt, 19.98% at ss_hot
   and 10.18% at ff_cold, so the row is met at every corner, but at ss_hot only by 0.02 points.
   The finer TDC sweep was not built. The figure still turns on single TDC readings near a
   threshold, so it is the row with the least margin.

Ten-cycle runs started a DCO cycle apart
   With the whole logic in manual mode the DCO starts about 8 ns into the run, because
   ``dco_en`` comes from the CONTROL write and takes about 2.4 ns through its kit buffer. The
   divider's reset release at 25 ns then fell about 150 ps from a DCO edge, and in the first tt
   run the ten-cycle runs' divider started one DCO cycle earlier than in the open-loop run that
   placed the reference. Both runs started near -35 and -43 TDC steps instead of +4 and -4, the
   check failed them (``locked = 0``) and the step error read 68.1%. The bench top now releases
   the divider on the 16th rising DCO edge, so every run of the deck starts it on the same edge.

Step agreement, fourth attempt
   The comparison now takes half the difference of runs started at +4 and -4 TDC steps, over
   readings 1 to 10, with the logic's tracking gains and the model started at the placed step,
   never at a transistor reading. In the loop bench runs at tt and ss_hot it gave 2.79% and 2.67%.
   Reading 1 comes before the first correction reaches the DCO, so it mostly checks the
   placement of the start and holds about a third of the divisor's sum of squares at tt. The rule
   is applied as specified and was not tuned.

TDC_SCALE on a curved fine characteristic
   The local-gain rule assumes a period linear in the fine word. In the logic bench's test-case
   DCO the period runs about 1.5% below that line at mid-band, so at N = 8 its local gain is 11.2%
   above the rule's, and the cold start at N = 8 read TDC_SCALE 704 against 625, 12.6% against the
   case's 12% bound. The transistor DCO's period in band 14 at tt stays within 0.27% of a straight
   line, and with the fine points dropped the same cold starts read within 5%. The case stayed in
   as a miss until the fit below.

TDC_SCALE from a fitted local gain
   The 32-cycle verification count of a relock was first taken as the third point of the band. It
   is there in every relock, but in the model one count at N = 8 moved the fitted gain by 3.6%,
   and with the table 2% away from the DCO the fit was up to 36% off, because a uniform drift
   reads as a bow. The ramp now takes the word at which the loop has just locked, whose frequency
   is 64 N counts to within a fraction of an LSB, fits the period through it and the band ends as
   a quadratic in the word, and uses the slope there. The ramp runs only after a table counted in
   the same cold start, and the gains keep the rule. The cold starts at N = 8 and 16 now read
   TDC_SCALE 614 and 610 against 625. A new case, a cold start at N = 15, where the rule reads the
   gain 16% high, reads 625 where the rule gave 540.

Relock run past the bench time-out
   The first ``make loop-relock`` at tt was ended by the loop bench's 110-minute time-out at about
   8.9 us of its 9.5 us, because its deck took 6952 CPU seconds for 242,949 time points on a
   loaded machine. A copy of the same deck, run to its end without the time-out and read by the
   bench's own code, relocked. The loop bench's time-out is now 180 minutes. The next run of the
   target, on a fresh clone of 97c6226 beside other work, relocked in 179.7 minutes of wall time,
   so the time-out is now 240 minutes.

Settling-run code checked against the clock edge
   After the DTC trees gained their PMOS devices, the sign-off run at 039e035 stopped the
   settling run at ss_hot: the code that the calibration rule predicted, 4, placed the delayed
   divided edge 192 ps from a clk_b edge, and the bench required a fifth of a period (250 ps).
   The rule centres the edge between two crossings, which lie at the retiming flop's sampling
   point, 250 to 260 ps before each clk_b edge at ss_hot. Measured from the clk_b edges, a
   well-placed code can therefore come within about 170 ps at that corner. The check now measures
   from the sampling points, with the setup time from the corner's own helper timing run, and
   takes the launching clk_b edge as the first whose sampling point follows the delayed edge.

Sign-off runs
-------------

Out of memory with parallel simulations
   Once the loop, retime and model benches ran their independent simulations side by side, the
   first sign-off run started about 45 ngspice processes at once. Each holds 0.3 to 0.8 GB with the
   kit's models, and the kernel ended three of the loop's start runs, so every loop run failed. Every
   bench run but the loop's now holds one of 16 simulator slots, shared between processes through
   lock files, and the loop keeps its own limit of three a corner. The next run peaked at 18.2 GB of
   the machine's 23 GB.

Loop runs slowed by the others
   Sign-off starts every run at once, and with about 40 simulations on 8 cores the loop's chain of
   DCO points, open-loop run and ten-cycle run took 31 minutes of wall time at ff_cold for 35 CPU
   minutes of work. The other benches now run at a lower scheduling priority (nice 10), so the loop
   runs keep their cores and the others fill in the rest. The ff_cold loop run then took 19.5
   minutes for the same work, and the loop configuration's rows 28 minutes in all.

Ten-cycle run time
   Each ten-cycle run with the whole logic took 1121 to 1421 CPU seconds, and the two runs and
   their open-loop run made up 60% of a loop run's CPU time. XSPICE cuts trtol to 1 wherever an
   A device is present, so the runs now set ``xtrtol=7``. At tt each run took 571 to 584 CPU
   seconds against 1121 to 1129 at 29e0c37, and the loop run 2911 against 4145. The DCO read
   800.00 MHz against 800.05 at the same word before the filter acts, so the corrected word moved
   from 179 to 181. Both runs still pass the correction check, and ``step_error_pct`` went from
   2.79% to 7.00%. The transistor trajectories decay a little more slowly, by up to 0.35 TDC
   steps at readings 6 to 9, and most of the error comes from readings 8 to 10, where the model's
   half difference holds at 0.28 steps and the transistors' falls to -0.05. The figure is
   from the loop bench run by ``signoff sim`` at tt on the schematic blocks with the extracted
   retime cell.

Model run starved of cores
   In the sign-off run at 29e0c37 the loop configuration's runs took 83 minutes, and the model run
   at ss_hot timed out at 45 minutes. Its band-end run alone had waited 42 minutes. The loop runs
   (up to nine simulations at nice 0) took nearly every core, and the model, dco and retime runs
   at nice 10 shared what was left and one pool of 16 slots. The retime runs' sweeps kept that
   pool full, and a free slot went to whichever waiter polled first. Only the retime runs now give
   way, in a pool of ten slots of their own, the model, dco and divider runs share a pool of eight
   at the loop's priority, and waiters take slots in the order they asked. In the next run, on a
   machine that other work also loaded, the model runs' TDC sweeps still took 28 to 29 minutes of
   wall time, so the model bench's time-out is now 90 minutes. The retime runs start with the
   others but get their cores only once the loop runs end, about 50 minutes in, so their time-out
   is now 150 minutes.

Divider run beside sign-off
   The divider run with slips takes about two minutes alone, and ran beside sign-off because it
   holds no locked row. Once the loop bench ran two ten-cycle runs a corner, sign-off kept every
   simulator slot busy for longer, the divider run waited past its 30-minute time-out, and ``make
   test`` failed. It now runs beside pytest, before sign-off starts.

Retime bench
------------

Sweep time step
   The calibration sweeps and the launch run limited the time step to a thirtieth of the DCO
   period (83 ps at N = 8, 42 ps at N = 16), below the 50 steps a DCO cycle that the project's
   ngspice runs take at least. At that limit the trapezoidal step control took steps of 16 to
   29 ps through the ``divdel`` edge, and the delay through the DTC read long, by more the longer
   the code. The same N = 16 sweep run at 30, 50, 100 and 200 steps a cycle put code 14 at 2949,
   2931, 2918 and 2915 ps after its launching clock edge, and the N = 14 sweep put code 26 at
   4782, 4742, 4720 and 4713 ps. The divider output moved by less than 2 ps. At 200 steps code 14
   at N = 16 reaches ``divdel`` 177 ps before ``clk_b`` and ``din`` falls at 151 ps, so the 34 ps
   error at 30 steps put it past the fall. It read 0 instead of 1, and the calibrated code moved
   from 9 to 10.

   The retime bench was run by ``signoff sim`` at tt with the extracted cell on commit 5a8a1ca,
   with the step limit as the only change to the bench.

   .. list-table::
      :header-rows: 1

      * - Steps a DCO cycle
        - ``margin_ui``
        - Codes at N = 8 to 16
        - Codes read
        - ngspice CPU
      * - 30
        - 0.399 (N = 16)
        - 9 8 20 17 15 13 12 11 9
        - 43
        - 12.1 min
      * - 50
        - 0.426 (N = 13)
        - 9 8 20 17 15 13 12 11 10
        - 51
        - 18.5 min
      * - 100
        - 0.450 (N = 12)
        - 10 8 20 17 15 14 12 11 10
        - 53
        - 24.1 min

   ``dtc_step_min_ps`` read 146.0 ps in all three, because the tap sweep keeps its own 20 ps limit.
   The worst margin of 0.399 at 30 steps came from the step limit, not from the circuit. The
   sweeps and the launch run now take 50 steps a cycle. Their delays still read 17 to 28 ps long
   against 200 steps, about 0.02 of a period, and the codes at N = 8 and 13 differ from those at
   100 steps. That is small against the margin row, while 100 steps would cost twice the CPU
   time of 30. Part of the added time at 50 and 100 steps is one extra sweep, at N = 14 and 13,
   where ``din`` fell one code past the plan.
