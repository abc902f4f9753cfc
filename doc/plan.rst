Parts not built yet
===================

The parts below are planned and not built. Each is a row of signoff/pending.
The rules here come from the reviews of the plan (the cases in
:doc:`design_review`) and bind the issues that build the parts.

Fold options
------------

Cells of more than about 12 transistors fold their devices into two rows in
each well half, so that they take fewer columns than an unfolded layout. The
mirror adder does not fold on Metal1 alone. Every routable arrangement with
one poly column a gate needs three Metal1 tracks between the two nMOS rows,
which leaves 0.15 um for each row against the 0.30 um of a contacted row
(:doc:`cells`, Folding). A folded cell may therefore also use the following,
in this order of preference:

#. a poly cut between the two rows of a well half, so that one column carries
   a different gate in each row
#. poly as a short vertical wire between the rows, where it carries a gate's
   own net
#. Metal2 inside the cell, under the rules of the table below

.. list-table::
   :header-rows: 1
   :widths: 30 40 50

   * - Inner Metal2
     - Rule
     - Reason
   * - Direction
     - vertical only, on the site-centre tracks (x = 0.24 + 0.48 k)
     - the tracks of the router and of the macro's trunks
   * - Ends
     - at least 0.43 um inside the top and bottom edges
     - the rail's 0.22 um and the 0.21 um of M2.b, because the supply grid's
       Via1 stacks leave Metal2 pads up to the rail's edge on any track under
       a strap
   * - Pin tracks
     - never over a track that a pin of the cell needs for its Via1 landing
     - every pin keeps its Metal2 access
   * - LEF
     - under OBS
     - the router and the tiler treat the track as taken over the cell

This manual lists the Metal2 tracks that each folded cell takes, and the
routed block must still route with no violation. A cell that cannot fold with
any of the three stays unfolded, and signoff/pending keeps its row with the
reason. rdx12t_fa_1 is drawn unfolded, and none of the three has been tried
on it yet.

Accumulator macro
-----------------

rdx12t_acc8 adds on every clock edge, rising and falling: ACC takes
ACC + IN + CI modulo 256, and CO is the carry out of bit 7. A synchronous
clear sets ACC to 0 at any edge with CLR high, whatever IN and CI are.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Description
   * - CLK
     - input
     - 1
     - half-rate clock, both edges active
   * - CLR
     - input
     - 1
     - synchronous clear, active high, sampled on both edges
   * - IN
     - input
     - 8
     - addend
   * - CI
     - input
     - 1
     - carry into bit 0
   * - ACC
     - output
     - 8
     - register outputs
   * - CO
     - output
     - 1
     - carry out of bit 7
   * - VDD, VSS
     - supply
     - 1
     - one pin each, joined inside the macro

Without CLR the registers power up at any value, and the gate-level model
starts at X and never leaves it. The clear lies in every slice, and the
schematic, the Verilog model and the area bench include it (the kit's
reference accumulator gets the same clear). The Verilog test of the macro
starts from X and clears through CLR before its first sum.

Adder with the clear
~~~~~~~~~~~~~~~~~~~~

rdx12t_faclr_1 is a variant of rdx12t_fa_1 with the clear drawn into its sum,
in build step 4. The sum's output stage is NOR(!S, CLR) on the mirror adder's
inner !S node in place of the output inverter, which costs two transistors
more, 30 in all. A NOR2 cell beside rdx12t_fa_1 would need !S, which
rdx12t_fa_1 does not offer as a pin. This settles the choice of gate that row
16 of :doc:`design_review` left open.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - A, B, CI
     - input
     - addends and carry in
   * - CLR
     - input
     - clear, active high
   * - S
     - output
     - (A ^ B ^ CI) & !CLR
   * - CO
     - output
     - majority of A, B and CI, as in rdx12t_fa_1

CO's function does not name CLR. The cell states CLR = 0, the level that
enables the sum, and CO's arc sessions hold CLR at that level. The cell takes
45 sessions a corner: 22 arcs with two output edges each, and leakage.

Only one such row cell fits under the 500 junctions of the abutment check of
``signoff run``. 15 row cells give 465 junctions and 16 give 528.

Slices and tiling
~~~~~~~~~~~~~~~~~

Each slice is one row, with its cells in this order:

.. list-table::
   :header-rows: 1

   * - Cell
     - Role in slice i
   * - rdx12t_fill_1
     - row end
   * - rdx12t_faclr_1
     - sum of bit i with the clear, into the register's D; its CO is left
       unconnected
   * - rdx12t_maj3_1
     - carry into slice i + 1
   * - rdx12t_tap
     - well and substrate ties, within LU.a of every device of the slice
   * - rdx12t_detff6_1
     - register of bit i
   * - rdx12t_fill_1
     - row end

The tiler draws the slice nets horizontally on Metal3, from Via1 and Via2
stacks on the cells' Metal1 pins: Q to the A inputs of rdx12t_faclr_1 and
rdx12t_maj3_1, IN to the B inputs, S to D, and the incoming carry to both CI
pins. Even and odd slices are mirror drawings of one another, so the carry
always runs upward and joins the next slice's carry wire at the row boundary.

CLK, CLR, VDD and VSS run as vertical Metal2 trunks through all rows, so that
one pin of each reaches all eight slices and every rail of a supply is joined
by metal. The tiler checks that each of the four is one connected piece. Each
trunk runs on a site-centre track that no cell of any slice uses for Metal2,
and the tiler checks that too. The macro LEF holds Metal2 and Metal3 under its
pins and OBS.

With eight rows, both outer rails of the macro are VSS, and the tiler cuts
them back to the macro's boundary. The macro is placed only on a VSS row
boundary. A row cell's VDD rail reaches 0.22 um past its edge and would short
to the macro's cut-back VSS rail on a VDD boundary. The macro LEF and this
manual state the restriction.

The fill cells and the tap take 2.40 um of each row. The area bound of 0.80
of the kit's DET accumulator, 1,597 um2 over 8 bits, allows 159.7 um2 or
31.69 um of row per bit, so the slice's logic (rdx12t_faclr_1, rdx12t_maj3_1
and rdx12t_detff6_1) has 61 sites (29.28 um). The first review's estimate of
29.5 um at the kit's densities, before the clear, does not fit, and the folded
cells must beat the kit's densities.

DET gap bench
-------------

The det_gap figure, detgap.ratio, is worked out at each clock edge on its own:
at the rising edge, the absolute difference of tplh and tphl of detff6_1 over
that of detff3_1, both with the rising edge's delays only, and the same at the
falling edge. The bench prints the larger of the two as detgap.ratio and both
edge ratios beside it. Averaged or mixed edges can cancel, so a register that
fails at each edge alone could pass.

Characterisation budget
-----------------------

CI must end within 60 minutes on a machine of two cores. Stages that do not
run in parallel are counted at their wall time, and the total is held to
about 105 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Item
     - CPU minutes
     - Longest single run
   * - Installs (Python packages, apt)
     - 1
     - 1 min
   * - Generators, LEF, extraction, tiler
     - 2
     - 1 min
   * - Combinational characterisation, two corners
     - 32
     - 1 min
   * - Register characterisation (three registers and the kit's), two
       corners
     - 24
     - 4 min
   * - Routed block and the kit's reference accumulators
     - 6
     - 3 min
   * - Macro benches (area, DET gap, clock power)
     - 10
     - 5 min
   * - ``signoff run``, with the macro's add sequence at two corners and the
       faults
     - 28
     - 10 min
   * - Project tests
     - 2
     - 1 min
   * - CI in all
     - 105
     -

The combinational stage's deck settings and its measured CPU time are in
:doc:`characterisation` (Deck settings).

The register stage runs at a 20 ps maximum step with chgtol 1e-17 and a
window for each point, not at the 1 ps step first budgeted
(``study/register_step_cost/run.py``, in ``make study``, measured 3.9 CPU s
for a 5 ns transient of the extracted sg13g2_dfrbpq_1 at 1 ps). Its CPU time
for the kit's register, as measured in CI, and the projection for the planned
registers are in :doc:`characterisation` (Budget). The projection is over the
24 CPU minutes that the table gives three registers and the kit's at two
corners, so signoff/pending keeps the row
plan:budget:register_characterisation.
