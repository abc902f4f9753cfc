Template
========

Every cell of rdx12t is drawn on one 12-track template. Its figures are
defined once, in ``rdx12t/template.py``, and the generators, the LEF writer
and the tests read them from there. Rule names are those of the SG13G2 layout
rules as the kit's KLayout deck reports them, and the generators take rule
values from that deck's rule table.

.. figure:: images/rdx12t_inv_1.png
   :width: 160px

   rdx12t_inv_1, two sites wide, drawn by ``make picture``.

.. list-table::
   :header-rows: 1
   :widths: 30 40 50

   * - Item
     - Value
     - Reason
   * - Cell height
     - 5.04 um, 12 Metal1 tracks of 0.42 um
     -
   * - Site
     - rdx12t_site, 0.48 x 5.04 um, CLASS CORE, SYMMETRY Y
     - the kit's site width, so Metal2 keeps the kit's pitch
   * - Cell width
     - a whole number of sites
     -
   * - Rails
     - VSS on the bottom edge and VDD on the top edge, Metal1, 0.44 um wide,
       centred on the edge
     - rows share their rails, 0.22 um in each row
   * - Metal1 pin tracks
     - horizontal, y = 0.84 to 4.20 um in steps of 0.42 um (tracks 2 to 10)
     - tracks 1 and 11 lie within M1.b of a rail
   * - Metal2 access
     - vertical, x = 0.24 + 0.48 k, the site centres
     - every signal pin offers a Via1 landing, with V1.c and V1.c1, on at
       least one such track, and on two where the cell has two sites for
       each signal pin
   * - Metal2 and above in row cells
     - none, except the inner Metal2 of a folded cell (:doc:`plan`, Fold
       options)
     - every Metal2 track over an unfolded row cell stays free for the router
       and the tiler
   * - NWell and pSD edge
     - y = 2.22 um in every cell
     - see below
   * - NWell past the top edge
     - 0.31 um
     - the NWells of rows flipped about a shared VDD rail overlap
   * - pSD
     - from the edge to the top edge, over the whole width
     - pSD of neighbouring cells merges, so pSD.c holds at the side edges
   * - Diffusion keep-out
     - 0.105 um inside every edge (half of Act.b), and pMOS diffusion
       0.18 um below the top edge (pSD.c)
     - cells abut in every flip; a row at the top of a block has no pSD
       above it
   * - Signal Metal1 keep-out
     - 0.09 um inside the side edges (half of M1.b), and at most 0.30 um wide
     - wider metal would need the 0.22 um of M1.e from its neighbours
   * - Pin keep-out
     - no signal pin or wire of a row cell reaches the top or bottom edge
     - cells in stacked rows never touch through a pin
   * - Row ends
     - rdx12t_fill_1 or rdx12t_tap as the endcap, within the tap reach of the
       nearest tap
     - diffusion near a cell's side edge needs the NWell and pSD of a
       neighbour (NW.c, pSD.c)
   * - Tap pitch
     - one rdx12t_tap in every row at most 36.00 um (75 sites) from the next,
       centre to centre
     - see below
   * - Devices
     - sg13_lv_nmos and sg13_lv_pmos, L = 0.13 um, widths on the 5 nm grid
     -

NWell and pSD edge
------------------

The edge lies 2.22 um above the bottom edge. In a gate column (a gate with its
source strapped to the rail and its drain contacts beside it) the nMOS channel
can then run from 0.655 um, above its source strap, to 1.91 um, 0.31 um (NW.d)
below the edge, which allows an nMOS of up to 1.255 um. The pMOS channel runs
from 2.53 um, 0.31 um (NW.c) above the edge, to 4.31 um, which allows up to
1.78 um. The ratio of 1.42 is close to the pMOS to nMOS width ratio of about
1.5 that gives equal rise and fall drive at L = 0.13 um (1.12 um against
0.74 um in rdx12t_inv_1). A centred edge at 2.52 um would give the nMOS
1.555 um and the pMOS only 1.48 um.

The same edge runs through every cell, including rdx12t_tap and
rdx12t_fill_1, so cells abut in any order.

Tap pitch
---------

Rule LU.a allows at most 20 um from any part of P+ diffusion in NWell to an
NWell tie, and LU.b the same from N+ diffusion in PWell to a substrate tie.
rdx12t_tap holds both ties, each 0.64 um wide and centred in the cell. With
taps at most P = 36.00 um apart, centre to centre, the farthest device lies
midway between two taps, at P / 2 - 0.64 / 2 = 18.00 - 0.32 = 17.68 um from
the nearer tie. That leaves 2.32 um of the rule for a tap that the placer
moves by a few sites. The pitch is 75 sites, and ``rdx12t.template.TAP_PITCH``
is the one constant that the tiler and OpenROAD's tapcell read.

OpenROAD's tapcell places its taps in a checkerboard: in the inner rows they
lie twice its ``-distance`` apart, with alternate rows offset by
``-distance``. The routed block therefore runs tapcell with ``-distance``
TAP_PITCH / 2 = 18 um, which keeps the template's pitch within every row. With
``-distance 36`` the inner rows had taps 72 um apart, and the kit's DRC,
LU.a and LU.b included, still passed in the architecture review's run,
because rows flipped about a shared rail share their NWell or substrate. The
template does not count on that sharing.

A row ends in rdx12t_fill_1 or rdx12t_tap, whose NWell and pSD cover the
last cell's diffusion. ``study/row_ends.py`` (in ``make probe``) draws two
rows flipped about their VSS rail, each fill_1, inv_1, tap, tielo, tiehi,
fill_1, and the kit's ``run_drc.py`` found no violation.

rdx12t_tap
----------

The tap is three sites wide. Its substrate tie sits on a pSD island whose
lower edge keeps 0.155 um (half of pSD.b) above the cell edge, so that the
islands of taps in rows flipped about a shared VSS rail stay apart. Its NWell
tie sits in a closed hole in the pSD, 0.31 um (pSD.a) below the top edge. A
hole open to the top edge left pSD slivers (pSD.a, pSD.b) against taps placed
one or more sites to the side in the row above, in the abutment check of
``signoff run``.
