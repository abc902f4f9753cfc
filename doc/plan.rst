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
the schematic, the Verilog model and the area bench include it. The Verilog
test of the macro starts from X and clears through CLR before its first sum.

Slice nets run horizontally on Metal3, from Via2 stacks on the cells' pins.
CLK, VDD and VSS run as vertical Metal2 trunks through all rows, so that one
CLK pin reaches all eight registers and every rail of a supply is joined by
metal. Row cells draw no Metal2 (see :doc:`template`), so every Metal2 track
over a cell is free for a trunk. The macro LEF holds Metal2 and Metal3 under
its pins and OBS.

DET gap bench
-------------

The det_gap figure, detgap.ratio, is worked out at each clock edge on its own:
at the rising edge the ratio of detff6_1's |tplh - tphl| to detff3_1's, both
with the rising edge's delays only, and the same at the falling edge. The
bench prints the larger of the two as detgap.ratio and both edge ratios beside
it. Averaged or mixed edges can cancel, so a register that fails at each edge
alone could pass.

Characterisation budget
-----------------------

The register constraints are searched at a maximum step of 1 ps, where no
probe run stopped. ``study/register_step_cost/run.py`` measured a 5 ns
transient of the kit's sg13g2_dfrbpq_1, extracted, at the typical corner, at
3.9 CPU s on average at 1 ps (nine runs, 3.3 to 4.8 s) and 0.7 CPU s at 10 ps.
At 1 ps, 8 tables of 9 points with 5 halvings each are 360 transients, about
23 CPU minutes per register and corner, and about 93 CPU minutes for two DET
registers at two corners, more than the 40 CPU minutes of the whole
characterisation stage. The characteriser must be budgeted from a measured
register table at 1 ps and cut its simulated time (for example, each search
starting from a saved settled state with a short window) until CI fits, and
every deck sets PDK=ihp-sg13g2 for the kit's .spiceinit, which finds its
model plugins through that variable.
