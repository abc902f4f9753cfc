Parts not built yet
===================

The parts below are planned and not built. Each is a row of signoff/pending.
The rules here come from a second review of the plan (the cases in
:doc:`design_review`, rows 11 to 14) and bind the issues that build the parts.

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
starts at X and never leaves it. The clear's gate lies in every slice, and
the schematic, the Verilog model and the area bench include it (the kit's
reference accumulator gets the same clear). The Verilog test of the macro
starts from X and clears through CLR before its first sum.

The clear's gate is a library cell, because no planned cell computes
S AND NOT CLR short of a maj3_1 with a tie in every slice. The cheapest is a
NOR2 output stage on the adder's inverted sum, D = NOR(!S, CLR), about two
transistors more than the adder's output inverter, drawn in build step 4 as a
variant of rdx12t_fa_1 or as rdx12t_nor2_1. Only one such row cell fits
under the 500 junctions of the abutment check of ``signoff run``: 15 row
cells give 465 and 16 give 528.

Slice nets run horizontally on Metal3, from Via2 stacks on the cells' pins.
CLK, CLR, VDD and VSS run as vertical Metal2 trunks through all rows, so that
one pin of each reaches all eight slices and every rail of a supply is joined
by metal. The tiler checks that each of the four is one connected piece. Row
cells draw no Metal2 (see :doc:`template`), so every Metal2 track over a cell
is free for a trunk. The macro LEF holds Metal2 and Metal3 under its pins and
OBS. The tiler cuts the outer VSS rails back to the macro's boundary, so that
the macro can sit on a row boundary of either supply.

A slice row ends in rdx12t_fill_1 at both sides, with one rdx12t_tap between
maj3_1 and detff6_1, 2.40 um of row in all. The area bound of 0.80 of the
kit's DET accumulator, 1,597 um2 over 8 bits, allows 159.7 um2 or 31.69 um of
row per bit, so the slice's logic (adder with the clear, maj3_1 and
detff6_1) has 61 sites (29.28 um). The first review's estimate of 29.5 um at
the kit's densities, before the clear, does not fit: the folded cells must
beat the kit's densities.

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

The register stage runs at a 20 ps maximum step with chgtol 1e-17 and a
window for each point, not at the 1 ps step first budgeted
(``study/register_step_cost/run.py``, in ``make study``, measured 3.9 CPU s
for a 5 ns transient of the extracted sg13g2_dfrbpq_1 at 1 ps). Its CPU time
for the kit's register, as measured in CI, and the projection for the planned
registers are in :doc:`characterisation` (Budget). The projection is over the
24 CPU minutes that the plan gives three registers and the kit's at two
corners, so signoff/pending keeps the row
plan:budget:register_characterisation.
