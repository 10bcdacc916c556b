Retime cell layout
==================

The retime cell (``retime_cell`` in ``spice/retime_cell.spice``) is drawn by ``layout/retime_cell.py``
with KLayout's Python module, and ``make layout`` writes ``build/layout/retime_cell.gds``. The GDS is
never committed. The script reads the device sizes and nets from the schematic, places every
device as a single finger with the schematic's width and length, and draws the wiring from
tables of tracks that are part of the script.

.. figure:: retime_layout.png

   The retime cell as drawn (diffusion, poly, metal 1 to 4 and the MIM cap). The lower row holds
   the retiming flop and H1, the upper row the mux, the divdel buffer, the fixed delay and H2.

Floorplan
---------

The cell is 46.5 um wide and 12.8 um high, two rows that share the vdd rail and the n-well
between them. In each row the nmos devices line up along the vss rail and the pmos devices along
the vdd rail, with their gate contacts between the two. Series stacks share their diffusion.
Horizontal met2 tracks run over the devices and met1 drops reach them from each contact and gate.
Where an nmos and a pmos of two different nets share a column both ways round, the net gets one
track for its nmos and one for its pmos, joined by a met3 jumper. This is the case for the local
clocks of each flop, for ``sel`` and ``sel_b``, and for ``ck2`` and ``ck2_n``.

The lower row holds the retiming flop left of the cell's axis and H1 to its right. The upper row
holds the last mux stage, the divdel buffer and the select inverter above the retiming flop, and
the helper-enable inverter, the fixed delay, H2's clock inverters, H2 and the ``din`` clamp above
H1. The fixed delay and H2 are thereby kept away from the retiming flop's clock. H1's dummy loads
(``xh1loadn``, ``xh1loadp`` and the 1.9 um by 1.9 um MIM cap) sit at the right end of the lower
row.

Substrate taps under every vss rail and n-well taps under the vdd rail tie the wells inside the
cell, so the cell has one ground. The two vss rails are joined on met2 at the left edge.

Matching
--------

H1 is drawn as the mirror image of the retiming flop about the axis, with its clock inverters,
rail header, latches, output stage, tracks and jumpers. ``clk_b`` enters on met3 at the axis from
the lower edge and ``divdel`` on met3 at the axis from the buffer above, and each spreads along
its met2 track to mirrored columns. Both flops therefore see the same length of wire, on the same
layers and through the same vias, from both nets. The flops differ only beyond their output
stages. The retiming flop's header gate is tied to vss, H1's is driven by ``helper_b`` with
``xh1drain`` beside it, and ``fb`` leaves the cell while ``h1q`` carries the dummy loads.

Ports
-----

.. list-table:: Labels in the top cell
   :header-rows: 1

   * - Net
     - Layer
     - Place
   * - ``vss``, ``vdd``
     - met1
     - Rails, left end
   * - ``clk_b``
     - met3
     - Lower edge, on the axis
   * - ``early``, ``late``, ``sel``, ``helper_en``, ``din``
     - met2
     - Tracks of the upper row
   * - ``fb``
     - met2
     - Track of the lower row
   * - ``divdel``, ``h1q``
     - met2
     - Tracks of the lower row, labelled so that benches can probe them on the extracted cell

Verification
------------

``signoff run signoff/retime_cell.toml`` checks the cell on its own as an analog block. It finds
no error in the kit's KLayout deck (``sky130A_mr.drc``) or in Magic's full rules, LVS matches the
schematic, and the area is 593.6 um². The helper bench (``benches/retime_helper.sp``) runs on the
netlist that Magic extracts (capacitance only), with the two wire estimates that left the cell
(10 fF on ``fb`` and 15 fF on ``din``) beside the instance.

.. list-table:: Helper bench, schematic and extracted cell
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - H1 offset, schematic (ps)
     - 0.01
     - 0.08
     - 0.01
   * - H1 offset, extracted (ps)
     - 0.05
     - 0.07
     - 0.01
   * - Time constant, schematic (ps)
     - 19.5
     - 25.6
     - 13.7
   * - Time constant, extracted (ps)
     - 29.7
     - 41.5
     - 22.4
   * - Setup, schematic (ps)
     - 99
     - 176
     - 64
   * - Setup, extracted (ps)
     - 139
     - 241
     - 89
   * - Clock to ``fb``, schematic (ps)
     - 274
     - 378
     - 212
   * - Clock to ``fb``, extracted (ps)
     - 407
     - 562
     - 311

The H1 offset must be at most 20 ps at every corner. The extracted rows come from the sign-off
run and the schematic rows from ``signoff sim signoff/retime_cell.toml helper --schematic``. The
extracted wiring adds about 2.3 fF to each master latch node and 5 to 7 fF to each local clock,
and the time constant and the clock-to-output delay grow with it.

``tests/faults/layout_h1_clock_via.patch`` leaves out the vias that land H1's pmos clock pieces on
their track, and LVS must fail with it.
