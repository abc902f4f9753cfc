Cells
=====

The first cells of the library are the gate column cells rdx12t_inv_1,
rdx12t_tiehi and rdx12t_tielo, the exclusive OR rdx12t_xor2_1, the full adder
rdx12t_fa_1, the dual-edge register rdx12t_detff6_1 (see :doc:`detff`), the
tie cell rdx12t_tap and the filler rdx12t_fill_1. Each has a generator in
``rdx12t/cells.py`` (``rdx12t/xor2.py`` for rdx12t_xor2_1,
``rdx12t/adder.py`` for rdx12t_fa_1 and ``rdx12t/detff_unfolded.py`` for
rdx12t_detff6_1), a schematic
``cells/CELL.spice`` written as a transistor netlist and never derived from
the layout, a LEF macro in ``lef/rdx12t.lef`` written
from its GDS by ``rdx12t/lef.py``, and a Verilog model in ``verilog/CELL.v``.
The models of rdx12t_tap and rdx12t_fill_1 are empty modules, so that a
netlist that places them still simulates. The Liberty at both corners and the
specify delays of the Verilog models come from the characteriser (see
Characterisation).

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Transistors
     - Width
     - Area, um2
     - Kit cell, area um2
   * - rdx12t_inv_1
     - Y = !A
     - nMOS 0.74 um, pMOS 1.12 um
     - 2 sites, 0.96 um
     - 4.8384
     - sg13g2_inv_1, 5.4432
   * - rdx12t_tiehi
     - L_HI = 1
     - nMOS 0.74 um, pMOS 1.12 um
     - 2 sites, 0.96 um
     - 4.8384
     - sg13g2_tiehi, 7.2576
   * - rdx12t_tielo
     - L_LO = 0
     - nMOS 0.74 um, pMOS 1.12 um
     - 2 sites, 0.96 um
     - 4.8384
     - sg13g2_tielo, 7.2576
   * - rdx12t_xor2_1
     - Y = A ^ B
     - 10: nMOS 1.19 um, pMOS 1.78 um
     - 7 sites, 3.36 um
     - 16.934
     - sg13g2_xor2_1, 14.5152
   * - rdx12t_fa_1
     - S = A ^ B ^ CI, CO = majority of A, B and CI
     - 28: nMOS 0.74 um, pMOS 1.12 um
     - 17 sites, 8.16 um
     - 41.126
     - none; six kit cells of 48.951 um2 (see below)
   * - rdx12t_detff6_1
     - Q = D at each clock edge, rising and falling
     - 30: nMOS 0.15 to 0.80 um, pMOS 0.15 to 1.20 um
     - 23 sites, 11.04 um
     - 55.642
     - none; sg13g2_dfrbpq_1, a single-edge register, 48.989 (:doc:`detff`)
   * - rdx12t_tap
     - NWell tie to VDD, substrate tie to VSS
     - none
     - 3 sites, 1.44 um
     - 7.2576
     - none; the kit's cells tie their own wells
   * - rdx12t_fill_1
     - filler
     - none
     - 1 site, 0.48 um
     - 2.4192
     - sg13g2_fill_1, 1.8144

The areas of rdx12t cells are the CELL.area_um2 figures of ``signoff run
signoff/rdx12t.toml``, and the kit's are width times height from the SIZE lines
of the kit's sg13g2_stdcell.lef. All devices are sg13_lv_nmos and
sg13_lv_pmos at L = 0.13 um.

Timing and power
----------------

The table compares each logic cell with its kit counterpart at an input slew
of 0.174 ns and a load of 0.039 pF. The rdx12t figures are the entries of
lib/rdx12t_CORNER.lib as written by ``make`` at the commit that added this
table (the characterisation of the extracted netlists in ngspice), and the
kit's are the entries of its sg13g2_stdcell_CORNER.lib at the same point.
``study/kit_compare.py`` printed both.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell
     - Area, um2
     - Input capacitance, fF
     - Delay rise / fall, ps
     - Leakage, pW
   * - typ_1p20V_25C
     - rdx12t_inv_1
     - 4.8384
     - 3.66
     - 193.5 / 173.7
     - 58.0
   * - typ_1p20V_25C
     - sg13g2_inv_1
     - 5.4432
     - 2.87
     - 211.2 / 196.2
     - 63.0
   * - typ_1p20V_25C
     - rdx12t_tiehi
     - 4.8384
     -
     -
     - 15.6
   * - typ_1p20V_25C
     - sg13g2_tiehi
     - 7.2576
     -
     -
     - 58.1
   * - typ_1p20V_25C
     - rdx12t_tielo
     - 4.8384
     -
     -
     - 20.5
   * - typ_1p20V_25C
     - sg13g2_tielo
     - 7.2576
     -
     -
     - 57.8
   * - slow_1p08V_125C
     - rdx12t_inv_1
     - 4.8384
     - 3.54
     - 264.3 / 239.3
     - 303.5
   * - slow_1p08V_125C
     - sg13g2_inv_1
     - 5.4432
     - 2.70
     - 286.2 / 268.3
     - 306.5

The inverter has the same device widths as the kit's (nMOS 0.74 um, pMOS
1.12 um in the kit's CDL) but a 0.79 fF larger input capacitance. The
extracted netlist gives pin A wiring capacitance of 0.11 fF to VDD, 0.28 fF to
VSS and 0.30 fF to Y, and the last counts twice in the charge over a full
swing, about 1 fF in all. How the kit's figure was measured is not known
here. The delay at this point is 8 % (rise) and 11 % (fall)
shorter than the kit's at the typical corner. The tie cells leak less than the
kit's, whose leakage at the slow corner is 14.3 pW (sg13g2_tiehi) and 12.6 pW
(sg13g2_tielo) against 5.2 pW and 4.0 pW here.

Kit references for the adder cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

rdx12t_xor2_1 is compared with sg13g2_xor2_1, and rdx12t_fa_1 with a one-bit
full adder built from kit cells, because the kit has no full adder cell.
``study/kit_compare.py`` synthesises ``study/kit_adder/fa.v`` with Yosys
(``study/kit_adder/synth.tcl``: ``synth``, then ``abc`` on the kit's typical
Liberty with every cell that the kit marks dont_use left out) and times the
netlist, ``study/kit_adder/fa_kit.v``, in OpenSTA under OpenROAD
(``study/kit_adder/time.tcl``). Each input has a slew of 0.174 ns and each
output a load of 0.039 pF. No wire load is set, so an internal net carries
only the capacitance of the pins that it drives. The input capacitance of a
port is the sum of the Liberty capacitance of the kit pins on it, and the
delay from an input to an output is the later of the rising and falling
arrival. The script checks that the netlist is a full adder in all eight
input states before it reports it.

Yosys 0.69 used sg13g2_a21oi_1, sg13g2_a22oi_1, sg13g2_inv_1, sg13g2_nand3_1
and two sg13g2_nor2_1, 48.951 um2 in all. Input a drives sg13g2_nor2_1 B,
sg13g2_a21oi_1 A2 and sg13g2_nand3_1 B, whose typical capacitances (2.919,
3.049 and 3.009 fF) add up to the 8.98 fF in the table. The tables below are
the output of ``study/kit_compare.py`` at commit d51e603, whose lib/ holds the
characterisation of that commit. The worst delay of rdx12t_fa_1 is taken over
both ``when`` groups of each arc and both edges.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell
     - Area, um2
     - Input capacitance A / B / CI, fF
     - Worst delay to S from A / B / CI, ps
     - Worst delay to CO from A / B / CI, ps
   * - typ_1p20V_25C
     - rdx12t_fa_1
     - 41.1264
     - 12.80 / 11.97 / 8.59
     - 366.3 / 366.0 / 358.7
     - 298.1 / 292.2 / 288.5
   * - typ_1p20V_25C
     - kit adder
     - 48.9510
     - 8.98 / 8.72 / 8.93
     - 741.8 / 704.4 / 738.2
     - 402.6 / 365.2 / 399.0
   * - slow_1p08V_125C
     - rdx12t_fa_1
     - 41.1264
     - 12.36 / 11.59 / 8.33
     - 547.0 / 553.0 / 534.1
     - 446.3 / 440.2 / 427.1
   * - slow_1p08V_125C
     - kit adder
     - 48.9510
     - 8.41 / 8.21 / 8.38
     - 1171.1 / 1117.3 / 1163.0
     - 605.2 / 551.4 / 597.1

rdx12t_fa_1 is 16 % smaller than the kit adder and its sum is about twice as
fast at this point. Both reach S through three stages, but the kit netlist
computes S from its co output, so the 0.039 pF on CO delays S as well, while
the mirror adder buffers both outputs. The A and B inputs of rdx12t_fa_1 each
drive eight gates, so they load 12.8 and 12.0 fF against 9.0 and 8.7 fF.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell
     - Area, um2
     - Input capacitance A / B, fF
     - Leakage, pW
   * - typ_1p20V_25C
     - rdx12t_xor2_1
     - 16.9344
     - 7.12 / 7.52
     - 296.1
   * - typ_1p20V_25C
     - sg13g2_xor2_1
     - 14.5152
     - 5.75 / 5.14
     - 184.8
   * - slow_1p08V_125C
     - rdx12t_xor2_1
     - 16.9344
     - 6.85 / 7.24
     - 1619.4
   * - slow_1p08V_125C
     - sg13g2_xor2_1
     - 14.5152
     - 5.31 / 4.84
     - 861.6

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell
     - Arc
     - Sense
     - when
     - Delay rise / fall, ps
   * - typ_1p20V_25C
     - rdx12t_xor2_1
     - A to Y
     - positive_unate
     - !B
     - 255.4 / 179.8
   * - typ_1p20V_25C
     - rdx12t_xor2_1
     - A to Y
     - negative_unate
     - B
     - 229.3 / 180.1
   * - typ_1p20V_25C
     - rdx12t_xor2_1
     - B to Y
     - positive_unate
     - !A
     - 244.9 / 179.8
   * - typ_1p20V_25C
     - rdx12t_xor2_1
     - B to Y
     - negative_unate
     - A
     - 235.8 / 178.2
   * - typ_1p20V_25C
     - sg13g2_xor2_1
     - A to X
     - positive_unate
     - !B
     - 356.6 / 236.1
   * - typ_1p20V_25C
     - sg13g2_xor2_1
     - A to X
     - non_unate
     - none
     - 343.0 / 275.8
   * - typ_1p20V_25C
     - sg13g2_xor2_1
     - A to X
     - negative_unate
     - B
     - 343.0 / 275.8
   * - typ_1p20V_25C
     - sg13g2_xor2_1
     - B to X
     - positive_unate
     - !A
     - 347.8 / 233.3
   * - typ_1p20V_25C
     - sg13g2_xor2_1
     - B to X
     - non_unate
     - none
     - 334.2 / 281.4
   * - typ_1p20V_25C
     - sg13g2_xor2_1
     - B to X
     - negative_unate
     - A
     - 334.2 / 281.4
   * - slow_1p08V_125C
     - rdx12t_xor2_1
     - A to Y
     - positive_unate
     - !B
     - 382.1 / 266.8
   * - slow_1p08V_125C
     - rdx12t_xor2_1
     - A to Y
     - negative_unate
     - B
     - 328.3 / 252.9
   * - slow_1p08V_125C
     - rdx12t_xor2_1
     - B to Y
     - positive_unate
     - !A
     - 368.6 / 260.9
   * - slow_1p08V_125C
     - rdx12t_xor2_1
     - B to Y
     - negative_unate
     - A
     - 337.9 / 256.4
   * - slow_1p08V_125C
     - sg13g2_xor2_1
     - A to X
     - positive_unate
     - !B
     - 537.5 / 355.9
   * - slow_1p08V_125C
     - sg13g2_xor2_1
     - A to X
     - non_unate
     - none
     - 507.0 / 409.0
   * - slow_1p08V_125C
     - sg13g2_xor2_1
     - A to X
     - negative_unate
     - B
     - 507.0 / 409.0
   * - slow_1p08V_125C
     - sg13g2_xor2_1
     - B to X
     - positive_unate
     - !A
     - 526.3 / 347.6
   * - slow_1p08V_125C
     - sg13g2_xor2_1
     - B to X
     - non_unate
     - none
     - 495.0 / 406.9
   * - slow_1p08V_125C
     - sg13g2_xor2_1
     - B to X
     - negative_unate
     - A
     - 495.0 / 406.9

rdx12t_xor2_1 is 17 % larger than sg13g2_xor2_1 in area, and its devices are
wider, so its inputs load 1.4 to 2.4 fF more and it leaks 1.6 times as much at
the typical corner and 1.9 times at the slow corner. Its delays at this point
are 25 to 32 % shorter. The kit's Liberty gives each arc a third group,
non_unate with no ``when``, beside the two split ones; rdx12t's Liberty has only
the two split groups.

Pins
----

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Direction
     - Metal2 access (x, um)
     - Antenna area in the LEF, um2
   * - rdx12t_inv_1
     - A
     - input
     - 0.24, tracks 1.68 to 2.94 um
     - gate 0.2418
   * - rdx12t_inv_1
     - Y
     - output
     - 0.72, tracks 0.84 to 4.20 um
     - diffusion 0.6324
   * - rdx12t_tiehi
     - L_HI
     - output
     - 0.24 on track 2.52 um, 0.72 on tracks 2.52 to 4.20 um
     - diffusion 0.3808
   * - rdx12t_tielo
     - L_LO
     - output
     - 0.24 on track 2.10 um, 0.72 on tracks 0.84 to 2.10 um
     - diffusion 0.2516
   * - rdx12t_xor2_1
     - A
     - input
     - 1.20 and 1.68 on track 1.68 um
     - gate 0.7722
   * - rdx12t_xor2_1
     - B
     - input
     - 0.72 and 1.20 on track 4.20 um
     - gate 0.7722
   * - rdx12t_xor2_1
     - Y
     - output
     - 1.68 and 2.16 on track 1.26 um
     - diffusion 1.1286
   * - rdx12t_fa_1
     - A
     - input
     - 1.68 to 6.96 on track 2.10 um
     - gate 0.9672
   * - rdx12t_fa_1
     - B
     - input
     - 1.20 to 6.48 on track 2.52 um
     - gate 0.9672
   * - rdx12t_fa_1
     - CI
     - input
     - 2.16 to 6.00 on track 2.94 um
     - gate 0.7254
   * - rdx12t_fa_1
     - CO
     - output
     - 0.24 on tracks 0.84 to 4.20 um, 0.72 on track 2.10 um
     - diffusion 0.7161
   * - rdx12t_fa_1
     - S
     - output
     - 7.92 on tracks 0.84 to 4.20 um, 7.44 on track 2.94 um
     - diffusion 0.7161

Every cell has VDD and VSS on its rails.

A row cell stops its NWell and pSD at its side edges and has no ties, so on
its own, outside a row, it breaks NW.c, pSD.c, LU.a and LU.b (the kit's
``run_drc.py`` on rdx12t_inv_1 alone, in ``make probe``, found NW.c 3,
pSD.c 3, LU.a 1 and LU.b 1). In a row that starts and ends with rdx12t_tap
it is clean. ``signoff run`` places each row cell between taps for its drc
check, and abuts every pair of row cells in every flip for its abutment check.

The lvs check of ``signoff run`` does not judge a tap's ties in its own cell;
its routed check will, through each transistor's body, once the routed block
exists. Until then, the kit's LU.a and LU.b checks in ``study/row_ends.py``,
which found no violation, show that the deck takes rdx12t_tap's diffusions
for an NWell tie and a substrate tie. The LEF writer takes each pin's
metal from the label on Metal1.pin and puts all other metal under OBS. It
computes the antenna areas from the layout (gate area of the poly and diffusion
area reached through the pin's contacts), and tests/test_lef.py compares the
inverter's with (0.74 + 1.12) x 0.13 um2 and (0.74 + 1.12) x 0.34 um2.

Gate column
-----------

The three logic cells share one gate column. A single poly gate crosses the
nMOS and the pMOS. Each source is an L-shaped diffusion: the channel's source
side, 0.23 um wide (Act.c), runs as a neck beside the poly end cap to a row of
two contacts next to the rail, and a Metal1 tab joins the contacts to the rail.
The drains have a column of contacts 0.11 um (Cnt.f) from the gate, under a
Metal1 strip on the site centre x = 0.72 um. Two contact columns and the gate
need 0.81 um of diffusion, which does not fit between the 0.105 um keep-outs of
a two-site cell, so the strap saves a site.

rdx12t_inv_1 joins both drains on Y and takes A through a poly contact at
y = 2.31 um. rdx12t_tiehi ties the nMOS drain to the gate, so the
diode-connected nMOS holds the gate low and the pMOS drives L_HI. rdx12t_tielo
is the mirror: the diode-connected pMOS holds the gate high and the nMOS
drives L_LO. No gate of the tie cells connects to a pin or a rail.

Exclusive OR
------------

rdx12t_xor2_1 is a NOR2 whose output, net nor, drives the third input of an
AOI21, so Y = !(A & B | nor). Every nMOS is 1.19 um and every pMOS 1.78 um
wide. The AOI21 pulls Y through two devices in series in both directions, so
each device is about 1.6 times the inverter's, and a series pair then drives
about 80 % as hard as rdx12t_inv_1 both ways (0.595 um against 0.74 um, and
0.89 um against 1.12 um) at the inverter's pMOS to nMOS ratio of 1.5. The
pMOS is the widest that fits below the VDD strap, as in the gate column, and
the nMOS the widest that leaves the A pads on track 1.68 um. The NOR2 has the same widths, so that
each strip is one rectangle of diffusion.

One nMOS strip and one pMOS strip share five straight poly gates, in the order
B, A, nor, A, B. The first two belong to the NOR2 and the last three to the
AOI21, whose pMOS stack is drawn with the nor device next to VDD. With that
order both networks share all their diffusion. The columns, from left to
right, are as follows.

.. list-table::
   :header-rows: 1

   * - x, um
     - Column
     - nMOS
     - pMOS
   * - 0.255
     - contacts
     - VSS
     - nor
   * - 0.51
     - gate B
     - NOR2, to VSS
     - NOR2, in series
   * - 0.765
     - contacts
     - nor
     - none (between the series pMOS)
   * - 1.02
     - gate A
     - NOR2, to VSS
     - NOR2, in series
   * - 1.275
     - contacts
     - VSS
     - VDD, through the strap
   * - 1.53
     - gate nor
     - AOI21, Y to VSS
     - AOI21, VDD to aoi_p
   * - 1.785
     - contacts
     - Y
     - aoi_p
   * - 2.04
     - gate A
     - AOI21, in series
     - AOI21, aoi_p to Y
   * - 2.295
     - contacts
     - none (between the series nMOS)
     - Y
   * - 2.55
     - gate B
     - AOI21, in series
     - AOI21, Y to aoi_p
   * - 2.805
     - contacts
     - VSS
     - aoi_p

The nMOS needs no contact at 2.295 um and the pMOS none at 0.765 um, but the
two gaps differ, so with straight gates every gap keeps the 0.38 um of two
Cnt.f spaces and a contact. The diffusion is then 2.85 um long, against the
2.67 um that six sites leave between the 0.105 um keep-outs, so the cell is
seven sites wide and 0.30 um of the last site is unused. An order with the
nor gate anywhere but in the middle breaks one of the strips and needs eight
sites.

All wiring is Metal1 and poly.

- nor runs on a wire at y = 2.16 um from the pMOS column at 0.255 um, over the
  nMOS drain strip at 0.765 um, to a poly pad on the nor gate. That pad sits
  one poly space (Gat.b) above the A pads.
- The A pads sit on the two A gates at y = 1.68 um, shifted 0.085 um toward
  the nor gate, so that the nor strip and the Y strip pass them at M1.b. The
  pin is the wire between the pads, 0.21 um high on track 1.68 um.
- Y is a bar on track 1.26 um over the nMOS, from the drain column at
  1.785 um to a strip at 2.295 um that climbs to the pMOS drain contacts.
- A wire at y = 3.95 to 4.11 um joins the two aoi_p columns over the Y
  contacts, which stop one M1.b below it.
- The pMOS source between the A and nor gates runs up as a neck to a row of two
  contacts under the VDD rail, as in the gate column, so that the B wire can
  pass between the pMOS and the rail.
- B has a pad above the pMOS on each B gate, at y = 4.53 um, joined by a wire
  at 4.29 to 4.45 um that keeps M1.b below the strap's Metal1 tab. Two
  landings hang from it onto track 4.20 um.
- The nMOS sources at 0.255, 1.275 and 2.805 um have Metal1 strips to the VSS
  rail. The A wire keeps M1.b above the one at 1.275 um.

``signoff run signoff/rdx12t.toml --only drc,lvs,abutment,original,lef`` at
the commit that added this section found no drc violation with the cell
between taps, matched 10 devices and 5 ports in lvs, found no violation on
105 side-by-side junctions in 13 rows in the abutment check of the library,
found the cell different from all 168 kit cells, and passed the lef items of
the cell (size, pins and cover).

Full adder
----------

rdx12t_fa_1 is the 28-transistor mirror adder. Its carry stage pulls node x
to !CO, the sum stage pulls node y to !S from x and the three inputs, and two
inverters drive CO and S. Each pull-up network has the same series and
parallel form as its pull-down, with pMOS for nMOS. Every nMOS is 0.74 um and
every pMOS 1.12 um wide, so both output inverters equal rdx12t_inv_1, and the
longest stacks, the three series devices of the sum stage, have the same
widths.

One nMOS strip and one pMOS strip share 14 straight poly gates, with one
diffusion break between the carry and the sum stage. Both strips take the
gates in the same order and share every node they can.

.. list-table::
   :header-rows: 1

   * - Part
     - Gates, left to right
     - nMOS nodes between them
   * - carry stage and CO inverter
     - x, B, A, CI, A, B
     - CO, VSS, n2, x, n1, VSS, n1
   * - sum stage and S inverter
     - A, B, CI, x, CI, B, A, y
     - VSS, n3, VSS, n3, y, n4, n5, VSS, S

The pMOS nodes are the same with VDD for VSS and p1 to p5 for n1 to n5. The
nodes n2, n4 and n5 lie between two series devices and need no contact, and
the two gates beside them sit 0.305 um apart, far enough for their poly pads
on neighbouring tracks to keep Gat.b corner to corner. The pMOS strip ends
0.30 um below the top edge (pSD.i), because a cell alone in a row has no pSD
above it.

All wiring is Metal1 and poly. The band between the strips holds six
horizontal tracks, and no Metal1 wire crosses another.

.. list-table::
   :header-rows: 1

   * - Track, um
     - Nets
   * - 1.26
     - nMOS nodes: x to the pad on the first x gate, n1, n3, and y to the pad
       on the y gate
   * - 1.68
     - x, from the first x gate to the x gate of the sum stage
   * - 2.10, 2.52, 2.94
     - A, B and CI, each a pin 0.21 um high with a pad on every gate of its net
   * - 3.36
     - pMOS nodes, as on track 1.26 um

The gate nets need no vertical Metal1, because the poly of each gate carries
its net between the tracks, and x and y reach their pMOS nodes through the
poly of the gates they drive. CO and S leave at the two ends, as vertical
strips on the site centres x = 0.24 and 7.92 um, and each has a stub on a
gate track to the next site centre. The pads on the first and last gate sit
0.10 um inward of the gate, and the end contacts 0.045 um farther out, so
that the pads keep M1.b to the output strips. The cell is 17 sites wide.

``signoff run signoff/rdx12t.toml`` at commit d51e603 found no drc violation
with the cell between taps, matched 28 devices in lvs, found no abutment
violation, found the cell different from every kit cell, and passed its lef,
logic, liberty and arcs items.

Folding
~~~~~~~

The plan folds cells of more than about 12 transistors into two device rows
in each well half, to save columns. rdx12t_fa_1 is not folded, and
signoff/pending holds the fold. ``study/fa_fold.py`` searched every
arrangement of the carry and sum networks, with the output inverters on
either side, into an outer and an inner nMOS row, with one poly column a gate
through all four rows and pMOS rows that mirror the nMOS rows. For each
arrangement it counted the Metal1 tracks of the three channels, between the
nMOS rows, between the inner rows and between the pMOS rows, over every
choice of channel for each net, for one layer with no doglegs and with poly
joining neighbouring columns of one gate. The run at commit d51e603 found
8,160 arrangements with one gate a column, of which 1,048 route at all. The
best needs 3 tracks in each channel and spans 11 columns, against the 14
gates and one break of the unfolded layout.

Three tracks do not fit between the nMOS rows. The nMOS half has 1.64 um
between the poly end clearance at y = 0.27 um and NW.d at 1.91 um. Three
tracks between two rows take 1.34 um of it (Cnt.c, M1.b, three wires of M1.a
with two M1.b spaces, M1.b and Cnt.c), which leaves 0.15 um for each row,
where a row with contacts needs 0.30 um (Cnt.a and twice Cnt.c). Two tracks
would leave 0.32 um. The study did not try poly cuts between the rows,
Metal2 in the cell or another adder circuit.

Generator paths
---------------

Every cell of this release is drawn with klayout.db, through the canvas of
``rdx12t/canvas.py``, with rule values from the rule table of the kit's KLayout
DRC deck. The two earlier paths were tried first and fell short, as below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Path
     - Why the earlier paths fell short
   * - rdx12t_inv_1
     - klayout.db
     - c4m-flexcell's inverter breaks 11 rules with 0.44 um rails and is
       3 sites wide; PDKMaster's circuit layouter draws the transistors and
       contacts but not the template's wells or the source strap
   * - rdx12t_tiehi, rdx12t_tielo
     - klayout.db
     - c4m-flexcell's one_x1 and zero_x1 break 13 rules with 0.44 um rails and
       are 3 sites wide; they are gate column cells like the inverter
   * - rdx12t_xor2_1
     - klayout.db
     - c4m-flexcell's xor2_x0 is not built with 1.12 um rails and, with
       0.44 um rails, is 8 sites wide with twelve 0.78 um devices and breaks
       12 rules; PDKMaster's circuit layouter was not tried on it
   * - rdx12t_fa_1
     - klayout.db
     - c4m-flexcell has no full adder generator; PDKMaster's circuit layouter
       was not tried on it, because it would draw only the transistors and
       contacts of a layout whose wiring is the hard part
   * - rdx12t_detff6_1
     - klayout.db
     - c4m-flexcell has a single-edge register (``_DFF`` in its factory) but
       no dual-edge one, and its cells keep one device row a well half on the
       canvas whose 0.44 um rails break the rules above; PDKMaster's circuit
       layouter was not tried on it
   * - rdx12t_tap
     - klayout.db
     - c4m-flexcell's well ties lie under the rails and break LU.a and pSD.c
       with 0.44 um rails; the template needs both ties in one cell
   * - rdx12t_fill_1
     - klayout.db
     - c4m-flexcell's fill breaks pSD.k on its own (a pSD strip of
       0.48 x 0.31 um), and the template needs NWell and pSD at its own edge

The probes are ``study/flexcell_probe.py`` and ``study/pdkmaster_probe.py``,
run by ``make probe``. Both run the kit's ``run_drc.py`` with ``--no_density``
and otherwise its defaults, on each cell alone.

c4m-flexcell
~~~~~~~~~~~~

The flexcell probe builds flexcell's fill, well tie, inverter, tie-high
(one_x1), tie-low (zero_x1) and exclusive OR (xor2_x0) on a c4m-flexcell
canvas with cell_height 5.04 um, a 0.48 um grid, well_edge_height 2.22 um and
nmos_min_w and pmos_min_w of 0.78 um, once with 1.12 um rails and once with
0.44 um rails.

.. list-table::
   :header-rows: 1

   * - flexcell cell
     - Width
     - 1.12 um rails
     - 0.44 um rails
   * - fill
     - 1 site
     - pSD.k 1
     - pSD.k 1
   * - tie
     - 1 site
     - Act.d 2
     - Act.d 2, LU.a 1, pSD.c 2
   * - tie_diff_w2
     - 2 sites
     - clean
     - clean
   * - tie_poly
     - 1 site
     - Act.d 2
     - Act.d 2, LU.a 1, pSD.c 2
   * - inv_x1
     - 3 sites
     - clean
     - 24 markers of 11 rules: Cnt.f 2, CntB.a 4, CntB.a1 2, CntB.b2 2,
       CntB.d 4, CntB.h1 2, CntB.j 2, Gat.c 2, LU.a 1, M1.c1 2, pSD.i 1
   * - one_x1
     - 3 sites
     - clean
     - 24 markers of 13 rules: Cnt.f 1, Cnt.j 1, CntB.a 4, CntB.a1 2,
       CntB.b2 4, CntB.d 2, CntB.f 1, CntB.h1 2, CntB.j 1, Gat.c 2, LU.a 1,
       M1.c1 2, pSD.i 1
   * - zero_x1
     - 3 sites
     - clean
     - 24 markers of the same 13 rules as one_x1
   * - xor2_x0
     - 8 sites
     - not built
     - 73 markers of 12 rules: Cnt.d 2, Cnt.f 4, Cnt.j 10, CntB.a 8,
       CntB.a1 4, CntB.b2 14, CntB.f 4, CntB.h1 4, Gat.c 12, LU.a 1,
       M1.c1 4, pSD.i 6

This repeats the earlier finding: flexcell's inverter at 5.04 um is clean with
1.12 um rails and breaks CntB, Cnt.f, Gat.c, pSD.i, M1.c1 and LU.a with 0.44 um
rails. flexcell draws its source and drain contacts flush with the inner edge
of the rail and keeps its tie rows at y = 0.105 to 0.405 um and 4.635 to
4.935 um, so with narrow rails the transistor diffusion runs into the tie rows,
and the pMOS pSD covers the NWell tie, which then ties nothing (LU.a). Its
rails lie inside the cell, from the edge inward, not centred on the edge, and
the inverter's VDD and VSS pins reach the top and bottom edges. With 1.12 um
rails the ties fit under the rails, which a tapless template does not want,
and the inverter's devices grow to 1.02 and 1.62 um.

With 1.12 um rails flexcell's layouter stops on xor2_x0 with "Not enough
height for fitting one row". With 0.44 um rails it draws twelve devices of
0.78 um in 8 sites, where rdx12t_xor2_1 has ten in 7, and breaks the
inverter's contact bar, end cap and pSD rules and also Cnt.d and Cnt.j. The
xor2_x0 figures come from a run of ``study/flexcell_probe.py`` alone, at the
commit that added them. ``study/pdkmaster_probe.py`` and
``study/row_ends.py`` were not run again then.

PDKMaster's circuit layouter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The PDKMaster probe draws rdx12t_inv_1 with PDKMaster's circuit layouter
alone: the MOSFET instances and the contact rows and columns are placed by the
layouter, and the rails, the template's NWell and pSD, the boundary, the source
necks and the pins are added as plain rectangles. The layouter drew the
transistors (diffusion, gate and end caps), and for the pMOS its own pSD and
NWell. It chose and centred the contacts of a diffusion region, with their
Metal1. It has one source and drain width for both sides, so it cannot draw
the L-shaped source, and the probe adds the necks as plain rectangles. Its own
transistor string with a contact column on each side is 0.81 um of diffusion,
which in a two-site cell leaves 0.075 um to the edge and gives Act.b where two
copies abut. The automatic NWell and pSD around the pMOS reach 0.18 um and
0.05 um past the cell's side edges, against a template whose wells stop at the
edges, and the layouter has no setting to keep them inside. The cell alone had
no violation but LU.a and LU.b, as expected of a tapless cell. Everything that
makes the template (rails, wells, straps, pins) was drawn as rectangles
rather than by the layouter, so klayout.db draws the whole cell.

The probe also printed the PDKMaster technology's NWell enclosure of an NWell
tie, 0.03 um (Activ min_well_enclosure_same_type), where the kit's deck has
0.24 um (NW.e). The generators take every rule value from the kit's deck.
