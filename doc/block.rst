Routed block
============

The routed block proves that the row cells place and route in a real block.
OpenROAD places and routes a gate-level netlist of the library's cells from
the library's own LEF, Liberty and GDS, and ``signoff run`` holds the block's
GDS to the kit's DRC deck and to LVS through the [routed] entry of
signoff/rdx12t.toml.

.. figure:: images/rdx12t_block.png
   :width: 640px

   The routed block, drawn by ``make block-picture`` from the GDS of the run
   below.

Flow
----

The block is built by a Tcl flow of the project's for OpenROAD, not by
OpenROAD-flow-scripts. The flow scripts' placement and clock-tree steps always
call repair_design and clock_tree_synthesis, and both stop when the Liberty
holds no buffer. The library has no buffer until rdx12t_buf_4 is drawn, so the
project runs its own steps with no synthesis, no repair_design and no
clock-tree synthesis. The platform files keep the file names of an
OpenROAD-flow-scripts platform (make_tracks.tcl, tapcell.tcl, pdn.tcl), which
were written for this library after reading the interface of the kit's
platform in $FLOW_HOME/platforms/ihp-sg13g2. Nothing is copied from it.

``make block`` runs five steps, each in its own OpenROAD or Python process:

.. list-table::
   :header-rows: 1
   :widths: 12 40 20

   * - Step
     - Work
     - Writes
   * - floorplan
     - reads the kit's technology LEF, lef/rdx12t_site.lef, lef/rdx12t.lef,
       the Liberty of both corners and the netlist; sizes the core and builds
       the rows, tracks, taps and supply grid
     - 1_floorplan.odb
   * - place
     - global placement without pins, pin placement, global placement,
       detailed placement, fill with rdx12t_fill_1
     - 2_place.odb
   * - route
     - global and detailed routing on Metal2 to Metal4; fails if the detailed
       router leaves any violation
     - 3_route.odb, route_drc.rpt
   * - finish
     - checks the placement, writes the block and reports its area
     - 4_final.odb, 4_final.def, 4_final.v
   * - stream
     - writes the DEF as GDS with KLayout, taking every placed cell from
       build/gds
     - 4_final.gds

All files go to build/block, and each step's log to build/block/logs.
``rdx12t/flowstep.py`` runs a step in a stage folder and moves its outputs
into build/block only when the tool exits with status 0, its log holds no
``[ERROR`` line and every named output was written. Before a step runs, its
own outputs and those of every later step are removed, so a failed step
leaves no database behind for the next step or for ``signoff run``. A failed
step prints its name, the reason and the last 20 lines of its log. The flow
reads the committed views in lef/ and lib/, as a user's flow would, and the
cells' GDS from build/gds. The platform finds lef/ and lib/ from its own
folder, so a block in another folder can source platform/rdx12t/config.tcl.

Platform
--------

platform/rdx12t/library.tcl holds the template's figures and the corner
names. ``python -m rdx12t.platform`` writes it from ``rdx12t/template.py``
and the locked corners, and signoff's rebuilt check compares the committed
file with the one that ``make`` builds. ``make views`` copies both generated
platform files over the committed ones.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Item
     - Setting
     - Source
   * - Site and rows
     - rdx12t_site, rows alternating N and FS
     - template
   * - Metal1, Metal2 tracks
     - y = 0.42 k um and x = 0.24 + 0.48 k um, on both layers
     - template (TRACK_PITCH, M2_OFFSET, M2_PITCH)
   * - Metal3, Metal5 tracks
     - horizontal at the kit's pitch of 0.42 um from 0
     - technology LEF
   * - Metal4 tracks
     - vertical at the kit's pitch of 0.48 um, from 0.24 um
     - technology LEF pitch, template offset
   * - Taps
     - rdx12t_tap as tap and as endcap at both ends of every row,
       ``tapcell -distance 18``
     - template (TAP_PITCH / 2)
   * - Filler
     - rdx12t_fill_1
     - template
   * - Supply rails
     - Metal1 followpins, 0.44 um wide, on every row edge
     - template (RAIL_WIDTH)
   * - Supply grid
     - Metal4 straps 0.84 um wide every 24 um, Metal5 straps 0.84 um wide
       every 20.16 um, joined down to the rails; VDD and VSS pins on Metal5
     - platform
   * - Signal routing
     - Metal2 to Metal4; pins on Metal2 at the top and bottom edges and on
       Metal3 at the sides
     - platform

Metal4 lies on the site centres like Metal2, where the kit's technology LEF
puts its tracks at 0, so that a Via3 can stack over a Metal2 track.

OpenROAD's tapcell places taps in a checkerboard, so its ``-distance`` is
half of the template's in-row pitch (see :doc:`template`). In the block below
the largest distance between neighbouring tap centres in one row is
36.00 um, exactly the pitch. The platform sets no wire resistance
or capacitance for parasitic estimates yet, because no step of the flow
uses them before repair_design and clock-tree synthesis are taken up.

Netlist
-------

block/rdx12t_block.v is written by ``block/netlist.py``, and the rebuilt check
compares it with the copy that ``make`` writes. It holds a chain of
64 rdx12t_inv_1 from input ``a`` to output ``chain``, 16 more rdx12t_inv_1
that the 32nd chain node drives (outputs ``fan0`` to ``fan15``), and
rdx12t_tiehi and rdx12t_tielo each driving the inputs of two inverters
(outputs ``hi0``, ``hi1``, ``lo0``, ``lo1``). A 4-bit ripple-carry adder of
rdx12t_fa_1 adds inputs ``x0`` to ``x3``, ``y0`` to ``y3`` and ``cin`` into
``sum0`` to ``sum3`` and ``cout``, and a chain of three rdx12t_xor2_1 gives
the parity of the sum on ``parity``. Four rdx12t_detff6_1 take ``sum0`` to
``sum3`` at both edges of input ``clk`` and drive ``q0`` to ``q3``, so the
register's clock comes straight from a block port, with no buffer and no
clock tree. The flow adds the taps and the filler, so the block holds every
row cell of the library. Every later cell is added to this netlist.

block/rdx12t_block.sdc defines a 10 ns clock on port ``clk`` and times the
other inputs and every output against it. block/config.tcl holds the floorplan and the
placement and routing settings. The floorplan step sizes the core from the
netlist's cell area at a utilisation of 0.45 before taps and an aspect ratio
of 1.5, rounded up to whole sites and rows, so the core grows as cells are
added. The core lies 10 sites and 1 row from the die edge, which leaves room
for the pins and keeps the Metal2 tracks on site centres.

Floorplan and results
---------------------

The figures are those of ``make block`` in the run of .ci/run on a clean
clone at commit 25867ef, printed by ``python -m rdx12t.blockreport`` into
build/block/report.json. The flow uses one thread and no random seed, and the
development machine's run of the same commit gave the same figures.

.. list-table::
   :header-rows: 1
   :widths: 40 40

   * - Figure
     - Value
   * - Die
     - 63.84 x 45.36 um, origin at (0, 0)
   * - Core
     - 54.24 x 35.28 um, 113 sites by 7 rows, at (4.80, 5.04) um, which is
       10 sites and 1 row from the die origin
   * - Instances
     - 84 rdx12t_inv_1, 1 rdx12t_tiehi, 1 rdx12t_tielo, 4 rdx12t_fa_1,
       3 rdx12t_xor2_1, 4 rdx12t_detff6_1, 25 rdx12t_tap (14 at row ends),
       363 rdx12t_fill_1; 485 in all
   * - Utilisation
     - 54.11 % (853.98 um² of logic and 181.44 um² of taps in 1913.59 um²)
   * - Signal nets and pins
     - 112 nets, 44 signal pins, VDD and VSS
   * - Wire length
     - 692.36 um (435.44 um on Metal2, 256.92 um on Metal3)
   * - Vias
     - 295 (212 Via1, 83 Via2)
   * - Router violations
     - 0 after the detailed router's last iteration
   * - ``make block`` time
     - 9.3 s wall and 9.2 s CPU

The block report reads the wire length and vias from the DEF and the
violations from the router's report. tests/test_platform.py compares the wire
length and vias with the detailed router's own log and the utilisation with
OpenROAD's ``report_design_area``.

``signoff run`` passed its routed check on this block: every row cell is used
as now drawn, LVS matched 434 devices, and the kit's KLayout DRC deck found no
violation. The block's timing, antennas and density are not checked there,
and the project does not check them either: the block has no buffer and no
clock tree yet, and its registers' clock comes straight from the port.
