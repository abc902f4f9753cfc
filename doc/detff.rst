Dual-edge register
==================

rdx12t_detff6_1 is the library's dual-edge triggered register. Q takes the
value of D at every clock edge, rising and falling, and holds it until the
next edge. The circuit is DET6 of "A Comparative Analysis of Dual Edge
Triggered Flip-Flops" (Section 3 and Figure 6): two latches that are open on
opposite clock levels feed a multiplexer of complementary transmission gates,
which passes the latch that holds. The paper's figures are for a 0.35 um
process at 3.3 V and serve here as context only. The cell has 30 transistors,
all sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um, and its schematic is
``cells/rdx12t_detff6_1.spice``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - clock, both edges active
   * - D
     - input
     - data
   * - Q
     - output
     - D at the last clock edge
   * - VDD, VSS
     - supply
     -

Operation
---------

The first clock inverter makes ckb = !CLK, and the second makes ck = CLK
from ckb. The data input inverter drives dn = !D into both latches. Latch r
is open while CLK is low: its transmission gate passes dn to its storage node
ar, and its inverter drives br = !ar. At the rising edge the gate closes and
the latch holds through its keeper. Latch f is the same with the clock
inverted, so it is open while CLK is high and holds from the falling edge.
The multiplexer connects br to x while CLK is high and bf to x while CLK is
low, so Q always follows the latch that holds. The output buffer drives
xn = !x and Q = !xn, which gives Q = D.

Hold follows the clock slew. A latch closes only when ck has passed
VDD less the pMOS threshold and ckb has fallen below the nMOS threshold,
and between the two the pMOS halves
of a latch gate and of the multiplexer are on together, longer as the clock
edge slows. The Liberty gives hold_rising on D falling as +170 ps at a clock
slew of 0.51636 ns and a data slew of 0.0186 ns at the typical corner (the
kit's own Liberty gives +70 ps for sg13g2_dfrbpq_1 there). At a 2.5074 ns
clock slew hold_rising on D falling and hold_falling on D rising reach +458
and +469 ps at the typical corner and +628 and +648 ps at the slow corner.
The least clock-to-Q at that clock slew, 713 and 1056 ps, still exceeds them,
so one register can feed another on the same clock.

The keepers are clocked. The series pair of each keeper half has one device
on ck or ckb, which is off while its latch is open, so the keeper fights the
transmission gate only while ckb has switched and ck has not yet followed. In
that overlap one half of the gate and the keeper half of the same type are
both on. The write test below measures how long a latch must stay open to
take new data against its keeper.

At each edge the multiplexer device that ckb drives switches one inverter
delay before the device that ck drives. At the rising edge x can rise through
XMP12 as soon as ckb falls, while a falling x must wait for ck to rise and
turn on XMN12, because XMP13 still passes bf. The falling edge is the mirror
image. Q therefore rises early and falls late at the rising edge, and falls
early and rises late at the falling edge, and tplh - tphl has opposite signs
at the two edges. The p/n ratio of the output stages moves both edges' gaps
the same way, so sizing can centre them but not remove them. Only a shorter
ckb-to-ck delay narrows them.

Devices
-------

The widths were chosen in two stages. ``study/detff_sizing.py`` chose them on
the schematic (candidate driven_lean, see Sizing), and
``study/detff_layout_sizing.py`` then widened the second clock inverter, the
multiplexer and the output buffer on the extracted layout (candidate
second_mux_buffer_p068, see Sizing on the extracted layout). Every nMOS bulk
is on VSS and every pMOS bulk on VDD.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Width, um
     - Drain, gate, source
     - Role
   * - XMN1
     - nMOS
     - 0.42
     - ckb, CLK, VSS
     - first clock inverter
   * - XMP1
     - pMOS
     - 0.64
     - ckb, CLK, VDD
     - first clock inverter
   * - XMN2
     - nMOS
     - 0.80
     - ck, ckb, VSS
     - second clock inverter
   * - XMP2
     - pMOS
     - 1.20
     - ck, ckb, VDD
     - second clock inverter
   * - XMN3
     - nMOS
     - 0.42
     - dn, D, VSS
     - data input inverter
   * - XMP3
     - pMOS
     - 0.64
     - dn, D, VDD
     - data input inverter
   * - XMN4
     - nMOS
     - 0.15
     - ar, ckb, dn
     - latch r transmission gate
   * - XMP4
     - pMOS
     - 0.22
     - ar, ck, dn
     - latch r transmission gate
   * - XMN5
     - nMOS
     - 0.42
     - br, ar, VSS
     - latch r inverter
   * - XMP5
     - pMOS
     - 0.64
     - br, ar, VDD
     - latch r inverter
   * - XMN6
     - nMOS
     - 0.15
     - ar, ck, knr
     - latch r keeper, clocked device
   * - XMN7
     - nMOS
     - 0.15
     - knr, br, VSS
     - latch r keeper, data device
   * - XMP6
     - pMOS
     - 0.15
     - ar, ckb, kpr
     - latch r keeper, clocked device
   * - XMP7
     - pMOS
     - 0.15
     - kpr, br, VDD
     - latch r keeper, data device
   * - XMN8
     - nMOS
     - 0.15
     - af, ck, dn
     - latch f transmission gate
   * - XMP8
     - pMOS
     - 0.22
     - af, ckb, dn
     - latch f transmission gate
   * - XMN9
     - nMOS
     - 0.42
     - bf, af, VSS
     - latch f inverter
   * - XMP9
     - pMOS
     - 0.64
     - bf, af, VDD
     - latch f inverter
   * - XMN10
     - nMOS
     - 0.15
     - af, ckb, knf
     - latch f keeper, clocked device
   * - XMN11
     - nMOS
     - 0.15
     - knf, bf, VSS
     - latch f keeper, data device
   * - XMP10
     - pMOS
     - 0.15
     - af, ck, kpf
     - latch f keeper, clocked device
   * - XMP11
     - pMOS
     - 0.15
     - kpf, bf, VDD
     - latch f keeper, data device
   * - XMN12
     - nMOS
     - 0.42
     - x, ck, br
     - multiplexer, latch r while CLK is high
   * - XMP12
     - pMOS
     - 0.64
     - x, ckb, br
     - multiplexer, latch r while CLK is high
   * - XMN13
     - nMOS
     - 0.42
     - x, ckb, bf
     - multiplexer, latch f while CLK is low
   * - XMP13
     - pMOS
     - 0.64
     - x, ck, bf
     - multiplexer, latch f while CLK is low
   * - XMN14
     - nMOS
     - 0.60
     - xn, x, VSS
     - output buffer
   * - XMP14
     - pMOS
     - 0.68
     - xn, x, VDD
     - output buffer
   * - XMN15
     - nMOS
     - 0.74
     - Q, xn, VSS
     - output driver
   * - XMP15
     - pMOS
     - 1.20
     - Q, xn, VDD
     - output driver

Sizing
------

``study/detff_sizing.py`` writes a variant of the schematic for each
candidate into ``build/study/detff_sizing/`` and measures it in ngspice in
batch mode at typ_1p20V_25C and slow_1p08V_125C, with the kit's models of
each corner (``rdx12t/corners.py``). A candidate changes the widths of some
device groups of the first guess, the widths that the schematic held before
the study (every device at 0.42 or 0.64 um, the keepers at 0.30 um and the
driver at 0.74 and 1.12 um). The script keeps the first guess as constants
and takes only the devices and their nets from the schematic, so it gives
the same candidates whatever widths the schematic holds. It keeps every nMOS
at or under 0.42 um and every pMOS at or under 0.64 um, the rows of a folded
layout, except the output driver (0.84 and 1.28 um). Every deck runs with ``.option
method=gear reltol=1e-4 chgtol=1e-17`` and a maximum step of 5 ps, one thread
a run and at most two runs at a time. The figures below come from its run at
commit 6d23342 on an uncommitted tree (the schematic was not yet committed),
as written to ``study/detff_sizing.txt``.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - Clock-to-Q
     - 50 % of CLK to 50 % of Q at each clock edge and Q edge, with a clock
       and data slew of 0.174 ns (a ramp of slew / 0.6) and a load of
       0.039 pF, the point of the Verilog models' specify delays. Q must move
       after the clock's 50 % point and settle, or the run is an error.
   * - Setup and hold
     - bisection to 2 ps on the data-to-clock time, where clock-to-Q grows
       by 10 % over its value at ample margin, for each clock edge and data
       edge, with the searches of ``rdx12t/register.py``
   * - Write
     - the shortest clock pulse (low for latch r, high for latch f, with
       0.0186 ns edges) after which the latch holds data that waited at D
       when it opened, at the slow corner
   * - Clock pin capacitance
     - charge from the clock source over an edge, over VDD, mean of four
       edges with D held at 0 and at 1
   * - Energy per clock edge
     - supply energy over the 1.5 ns after an edge with D held, less the
       leakage read over its last 0.2 ns, mean over the same four edges
   * - Effective clock capacitance
     - pin capacitance plus twice the energy per edge over VDD squared, the
       clock energy of one period from the clock source and the supply
   * - D pin capacitance
     - charge from the data source over an edge with CLK low, over VDD, the
       larger of D rising and falling

In the write test, Q comes from the other latch between the two edges and
from the written latch after the closing edge. A latch that has not taken
the data pulls Q back to its old level. A pulse can also fail without Q
moving at all, when the clock inverters do not pass it to the multiplexer.
The study records which of the two happened at the widest failing pulse.

The rule picks the candidate of least setup plus clock-to-Q at the slow
corner, each the worse of its two data or Q edges, taken at the worse clock
edge. A candidate must meet every bound of the table below. Candidates within
1 % of the least setup plus clock-to-Q count as equally fast, because the
searches resolve 2 ps, and of these the least effective clock capacitance at
the typical corner wins. The study exits non-zero if the rule picks another
candidate than the one that the script's ``CHOSEN`` names.

.. list-table::
   :header-rows: 1

   * - Bound
     - Value
     - Reason
   * - Write pulse of each latch at the slow corner
     - at most 0.8 of the worst clock-to-Q there
     - no half period can be shorter than clock-to-Q plus setup
   * - abs(tplh - tphl) at each edge and corner
     - 40 ps
     - half the first guess's worst gap (81 ps). The det_gap bench compares
       this gap, edge by edge, with rdx12t_detff3_1
   * - Q rise and fall transitions at each corner
     - within 10 % of rdx12t_inv_1's at the same slew and load
     - the output drives like the library's inverter
   * - Effective clock capacitance at the typical corner
     - 10.2 fF
     - the DET6 sketch of :doc:`design_review`, row 3

The run measured 25 candidates in 4002 ngspice runs and 3246 CPU s. The
winner and the first guess compare as follows (times in ps, capacitance in
fF, energy in fJ).

.. list-table::
   :header-rows: 1

   * - Circuit
     - Corner
     - tplh / tphl, rising edge
     - tplh / tphl, falling edge
     - Setup rising / falling edge
     - Hold rising / falling edge
     - Write latch r / f
     - Cclk
     - Energy per edge
     - Ceff
     - CD
   * - first guess
     - typ_1p20V_25C
     - 334 / 342
     - 372 / 316
     - 83 / 92
     - 9 / 27
     -
     - 2.13
     - 8.28
     - 13.64
     - 2.13
   * - first guess
     - slow_1p08V_125C
     - 495 / 516
     - 553 / 472
     - 123 / 136
     - 12 / 30
     - 141 / 121
     - 2.02
     - 6.49
     - 13.15
     - 2.02
   * - chosen
     - typ_1p20V_25C
     - 308 / 322
     - 328 / 307
     - 69 / 94
     - -6 / 14
     -
     - 2.13
     - 5.17
     - 9.31
     - 2.13
   * - chosen
     - slow_1p08V_125C
     - 462 / 492
     - 493 / 467
     - 105 / 142
     - -11 / 16
     - 116 / 126
     - 2.02
     - 4.05
     - 8.96
     - 2.02

At the slow corner the chosen widths cut setup plus clock-to-Q from 689 to
635 ps and the worst clock-to-Q from 553 to 493 ps. The worst gap falls from +81
to -31 ps (-21 and +81 ps against -31 and +26 ps), and the effective clock capacitance falls by
32 % at the typical corner. The first guess fails the gap and clock bounds.
The reasons for each group of widths follow, with the figures of the slow
corner unless a corner is named. The second stage later widened the second
clock inverter, the multiplexer and the output buffer on the extracted
layout, so the paragraphs on those three give the first stage's reasons
only.

Keepers (XMN6, XMN7, XMP6, XMP7 and their latch f twins), 0.15 um
  The keeper only holds a node that nothing else drives, so it is drawn at
  the least width. At 0.15 um (keeper_015) setup plus clock-to-Q is 673 ps
  against 689 ps at the first guess's 0.30 um, and the effective clock
  capacitance 12.88 against 13.64 fF at the typical corner, because the
  clocked devices load ck and ckb. A strong keeper of 0.42 and 0.64 um
  (keeper_042) takes 710 ps, and latch r then needs a 158 ps pulse, with Q
  falling back (the latch, not the clock, limits). The held state was not
  tested against noise or leakage.

Latch transmission gates (XMN4, XMP4, XMN8, XMP8), 0.15 and 0.22 um
  Both gates are clocked, so each step down saves clock energy. From 0.30 /
  0.45 to 0.20 / 0.30 and 0.15 / 0.22 um (pass_030, pass_020, pass_015) the
  effective clock capacitance falls from 12.09 to 11.44 and 11.10 fF at the
  typical corner while setup plus clock-to-Q stays between 664 and 667 ps.
  The narrowest gate lengthens the falling edge's setup from 130 to 142 ps
  and makes latch f the limit of its write pulse (132 ps), well inside the
  bound.

Multiplexer (XMN12, XMP12, XMN13, XMP13), 0.22 and 0.32 um
  Narrower multiplexer gates unload ck and ckb and x. At 0.22 / 0.32 um
  (mux_022) the effective clock capacitance is 10.10 fF at the typical
  corner, against 11.44 fF at 0.42 / 0.64 um (pass_020), and setup plus
  clock-to-Q improves from 664 to 657 ps.

Output buffer pMOS (XMP14), 0.45 um
  The weaker pMOS slows xn rising, that is Q falling, and centres the two
  edges' gaps. With XMP14 at 0.64 um (mux_022) the gaps are +15 and +65 ps,
  at 0.45 um (buffer_p045) -17 and +37 ps, at 0.38 um -33 and +22 ps and at
  0.30 um -60 and -3 ps, which fails the bound. XMN14 was not varied. It
  stays at its 0.42 um limit because it pulls xn down for Q rising, which is
  already the later Q edge at the falling clock edge.

Output driver (XMN15, XMP15), 0.74 and 1.20 um
  The nMOS matches rdx12t_inv_1. The pMOS at 1.20 um (driver_p120) speeds Q
  rising, so setup plus clock-to-Q falls from 642 to 632 ps and the gaps
  become -29 and +24 ps. Q rises in 241 ps against the inverter's 252 ps
  (155 against 166 ps at the typical corner), within the 10 % of the drive
  bound. The largest driver, 0.84 and 1.28 um, rises in 147 ps at the
  typical corner and no longer drives like the inverter.

Second clock inverter (XMN2, XMP2), 0.36 and 0.55 um
  This inverter sets the ckb-to-ck delay, and ck carries six clocked gates.
  At 0.36 / 0.55 um (driven_clock_second_036) the effective clock
  capacitance is 9.65 fF against 10.10 fF, for 634 against 632 ps. At 0.30 /
  0.45 um (clock_second_030) the falling edge's gap grows to +45 ps and fails
  the bound.

The chosen candidate, driven_lean, combines the narrowest transmission gates
with the smaller second clock inverter on top of the driver. It takes 635 ps,
within 1 % of the fastest candidate (driven_latch_inverter_n030, 631 ps), and
has the least effective clock capacitance of those within the band, 9.31 fF
at the typical corner against 10.10 fF for the fastest. That leaves 0.9 fF
under the clock bound for the wiring that layout adds to ck and ckb.

Widths that stay at the first guess:

* The first clock inverter (XMN1, XMP1) stays at 0.42 and 0.64 um. At 0.30 /
  0.45 um (clock_first_030) the clock pin capacitance falls from 2.13 to
  1.51 fF at the typical corner, but setup plus clock-to-Q grows from 642 to
  655 ps, and at 0.36 / 0.55 um with the chosen widths (driven_leanest) it
  reaches 640 ps, outside the band.
* The data input inverter (XMN3, XMP3) stays at 0.42 and 0.64 um. At 0.30 /
  0.45 um (input_030) the D pin capacitance falls from 2.13 to 1.51 fF at the
  typical corner, but setup grows by 16 and 21 ps and setup plus clock-to-Q
  reaches 662 ps.
* The latch inverters (XMN5, XMP5, XMN9, XMP9) stay at 0.42 and 0.64 um. An
  nMOS of 0.30 um (driven_latch_inverter_n030) is the fastest candidate but
  saves no clock energy, and it widens the rising edge's gap to -38 ps.

The write figures show the keepers' effect. With the chosen widths latch r
takes new data in a 116 ps pulse, limited by the clock inverters, and
latch f in 126 ps, limited by the latch, both far inside 0.8 of the 493 ps
clock-to-Q.

The ckb-to-ck delay is what remains of the gaps, about 30 ps at each edge at
the slow corner. A clock generator with matched ck and ckb delays could
narrow them at the cost of devices and clock energy. It was not tried, and
the given topology meets its bounds.

Checking the layout
-------------------

``study/detff_sizing.py --netlist build/extracted/rdx12t_detff6_1.spice``
runs the same measurements on another netlist with the same ports, beside the
chosen widths on the schematic, at both corners. It compares the total nMOS
and pMOS widths of the two, applies the bounds of the rule to the netlist and
writes ``build/study/detff_sizing/netlist_report.txt``. It exits non-zero if
a run fails, the total widths differ by more than 0.5 % or the netlist misses
a bound.

The check compares with the first stage's widths, so on the committed cell,
which holds the second stage's widths (5.56 um of nMOS and 7.96 um of pMOS
against 4.54 and 6.44 um), it exits non-zero by design. The second stage
checks the widths of each of its own extractions instead. The first run of
the check, at commit 6d23342 on an uncommitted tree, took the Magic
extraction of the unfolded layout with the first stage's widths (sha256
e22f2826eaae). It missed the gap and clock bounds, with the figures that the
first row of ``study/detff_layout_sizing.txt`` gives for the same widths:
a worst clock-to-Q of 716 ps at the slow corner against 493 ps on the
schematic, gaps of -78 and +86 ps, and an effective clock capacitance of
20.61 fF at the typical corner against 9.31 fF, 2.2 times as much. The
capacitors of that extraction (build/study/detff_layout/driven_lean, written
by the second stage) add up to 5.80 fF on ck and 5.44 fF on ckb, nets that
drive 1.21 um and 2.12 um of gate, and to 4.27 fF on dn and 2.85 fF on x. The
widths were chosen without wiring, so a second stage sizes them again on the
extracted layout.

Sizing on the extracted layout
------------------------------

The unfolded layout places one nMOS row under one pMOS row, and the ck, ckb,
dn and x wires run across the 23-site cell. A second stage,
``study/detff_layout_sizing.py`` (run at commit 6d23342 on an uncommitted
tree, report in ``study/detff_layout_sizing.txt``), draws each candidate with
the layout generator, extracts it with ``signoff extract`` and measures the
extracted netlist with the first stage's decks at both corners. The fold
limits of the first stage do not apply to the unfolded layout, and a width
that the generator refuses is out. Extracted, the first stage's widths
(driven_lean) reach 463 and 716 ps worst clock-to-Q at the typical and slow
corners, and their gaps of -78 and +86 ps at the slow corner fail the 40 ps
bound. The wiring raises the effective clock capacitance from 9.31 to
20.61 fF, so no extracted candidate comes near the 10.2 fF bound. The second
stage therefore sets that bound aside and picks, among candidates that meet
every other bound of the first stage, the least product of the worst
clock-to-Q at the slow corner and the effective clock capacitance at the
typical corner. Of 11 candidates it picks second_mux_buffer_p068, which takes
421 and 634 ps with gaps of -29 and +34 ps at the slow corner and 23.73 fF.

Second clock inverter (XMN2, XMP2), 0.80 and 1.20 um
  ck lags ckb by this inverter's delay, and that lag sets both gaps. At 0.80 /
  1.20 um alone (clock_second_080) the gaps at the slow corner shrink from
  -78 and +86 ps to -18 and +27 ps, the only single change that meets the
  bound. At 1.00 / 1.50 um the generator refuses the layout, because a poly
  contact comes within Cnt.e of the diffusion.

Multiplexer (XMN12, XMP12, XMN13, XMP13), 0.42 and 0.64 um
  The wider gates drive the x wire. With the second clock inverter
  (second_080_mux_042) the slow corner's worst clock-to-Q falls from 679 to
  644 ps, but the rising edge's gap reaches -42 ps.

Output buffer (XMN14, XMP14), 0.60 and 0.68 um
  The pMOS centres the two edges' gaps. With the buffer at 0.60 / 0.68 um the
  gaps are -29 and +34 ps at the slow corner, at 0.42 / 0.45 um
  (second_080_mux_042) -42 and +25 ps, and at 0.60 / 0.90 um
  (second_mux_buffer_p090) -7 and +54 ps. No candidate changed XMN14 alone,
  so its own share of the change is not known.

The first clock inverter stays at 0.42 and 0.64 um. At 0.80 / 1.20 um
(clock_first_080) it leaves both gaps as they are and adds 2.3 fF. At 0.60 /
0.90 um beside the second (second_080_first_060) the product is 15381
against 15036 ps fF for the winner. The four wider groups together (wide) are
the fastest, at 578 ps, but the falling edge's gap is +58 ps at the slow
corner and the effective clock capacitance is 26.08 fF. No candidate was run
through the DRC deck in the study; the chosen widths pass it in ``signoff
run`` (see Layout).

Layout
------

``rdx12t/detff_unfolded.py`` draws the cell with klayout.db in one nMOS row
under one pMOS row, 23 sites (11.04 um) wide, 55.642 um2. Both rows hold 15
gate columns, one a device, in the same order, and every column carries an
nMOS and a pMOS. Nine columns carry one gate through both rows (CLK, ckb, D,
br, ar, af, bf, x and xn). The six transmission-gate and keeper columns whose
nMOS and pMOS take opposite clock phases have their poly cut between the
rows, and each part is contacted on its own Metal1 track. The four diffusion
breaks each hold a poly jumper (ck, dn, x and dn), a short poly wire that
carries a net under the Metal1 tracks between the rows. All wiring is
Metal1 and poly, on nine horizontal tracks from y = 0.91 um at a 0.37 um
pitch, and the cell takes no Metal2 track. Each of CLK, D and Q offers two
Via1 landings on site-centre tracks (CLK at x = 0.72 and 1.20 um, D at 2.16
and 2.64 um, Q at the right edge). The CLK and D bars lie on the band's own
tracks, at y = 2.02 and 2.76 um, between the template's pin tracks at
0.42 um steps. The router reached them in the routed block, but the template
rule is not met, and tests/test_template.py lists the cell as a miss (pending
row plan:template:rdx12t_detff6_1_pins). With the CLK and D tracks moved to
the pin tracks at 2.10 and 2.94 um and the tracks above them packed at the
least pitch, the ninth track lies at 3.985 um, where its poly contacts come
within Cnt.e of the pMOS diffusion (the generator refused it at 4.05 um).
Other track assignments and a short Metal1 stub from each bar up to a pin
track were not tried.

.. list-table::
   :header-rows: 1

   * - Row
     - Order, left to right (``|net|`` is a break with a jumper, ``*`` a node with no contact)
   * - nMOS
     - ckb MN1 VSS MN2 ck \|ck\| VSS MN3 dn \|dn\| dn MN4 ar MN6 knr* MN7 VSS MN5 br
       MN12 x \|x\| x MN13 bf MN9 VSS MN11 knf* MN10 af MN8 dn \|dn\| xn MN14 VSS
       MN15 Q
   * - pMOS
     - the same, with MP for MN, VDD for VSS and kpr, kpf for knr, knf

The plan folds cells of more than about 12 transistors into two device rows
in each well half. This cell is not folded. The unfolded arrangement takes
15 gate columns and four breaks in each row. No folded arrangement was drawn,
so its column count is not known, and signoff/pending holds the fold as
plan:layout:rdx12t_detff6_1_fold. The cost of the unfolded layout shows in
the extraction: ck, ckb, dn and x run across the cell, the effective clock
capacitance of the first stage's widths grows 2.2 times against the
schematic (typical corner), and the widths had to be raised again in the
second sizing stage.

``signoff run signoff/rdx12t.toml`` (see Verification) found no DRC
violation with the cell between taps, matched its 30 devices in lvs, found
no abutment violation and found it different from every kit cell.

Timing
------

The Liberty of both corners comes from the register stage of
:doc:`characterisation` on the extracted netlist. The table gives its
clock-to-Q entries at a clock slew of 0.174 ns and a load of 0.039 pF, the
point of the Verilog model's specify delays, from the Liberty committed at
25867ef, which the rebuilt check of the run of .ci/run on a clean clone at
that commit found equal to the one it built. tplh is Q rising and tphl Q
falling.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock edge
     - tplh, ps
     - tphl, ps
     - tplh - tphl, ps
   * - typ_1p20V_25C
     - rising
     - 386.8
     - 399.4
     - -12.6
   * - typ_1p20V_25C
     - falling
     - 421.4
     - 392.4
     - +29.0
   * - slow_1p08V_125C
     - rising
     - 585.0
     - 613.8
     - -28.8
   * - slow_1p08V_125C
     - falling
     - 633.7
     - 599.8
     - +33.9

The second sizing stage measured the same widths on the same kind of
extraction with decks of its own, apart from the characteriser. Its tplh and
tphl, rising edge first, are 387, 399, 421 and 392 ps at the typical corner
and 585, 614, 634 and 600 ps at the slow corner, each within 1 ps of the
table above.

The same Liberty beside the kit's sg13g2_dfrbpq_1, at the same points, as
printed by ``study/register_compare.py`` at commit 0772324 from lib/, from the kit register's
Liberty written by the same register stage on its extracted layout
(``make kitref``) and from the kit's own Liberty (typical corner; setup and
hold at a data and clock slew of 0.51636 ns, in ps):

.. list-table::
   :header-rows: 1

   * - Figure
     - rdx12t_detff6_1
     - sg13g2_dfrbpq_1, same stage
     - sg13g2_dfrbpq_1, kit Liberty
   * - Area, um2
     - 55.6
     - 49.0
     - 49.0
   * - CLK capacitance, fF
     - 2.6
     - 3.3
     - 2.8
   * - D capacitance, fF
     - 2.5
     - 2.0
     - 1.4
   * - CLK rise to Q rise / fall
     - 386.8 / 399.4
     - 301.9 / 293.9
     - 328.6 / 306.8
   * - CLK fall to Q rise / fall
     - 421.4 / 392.4
     -
     -
   * - Setup, rising edge, D rise / fall
     - 167.2 / 68.0
     - 240.6 / 209.4
     - 185.9 / 168.1
   * - Hold, rising edge, D rise / fall
     - -124.2 / 22.7
     - -114.8 / -109.4
     - -140.1 / -94.2
   * - Setup, falling edge, D rise / fall
     - 25.8 / 220.3
     -
     -
   * - Hold, falling edge, D rise / fall
     - 53.9 / -155.5
     -
     -

The register takes data at both edges, so at the same data rate its clock
runs at half the frequency of the kit register's. Its clock-to-Q is 28 to
40 % longer than the kit register's by the same stage, Q rising against Q
rising and Q falling against Q falling at either edge, and its area 13 %
larger. The unfolded layout's width and wiring account for most of both.

Verification
------------

``signoff run signoff/rdx12t.toml`` passes every check on rdx12t_detff6_1:
drc, lvs, abutment, original, lef, pex, liberty, logic, arcs and rebuilt, and
the routed block uses four of them, clocked from the block's ``clk`` port
(:doc:`block`). Its arcs check simulates the constraints: at one grid point
of each setup and hold table, at both clock edges and both corners, the cell
works at the Liberty's bound and is disturbed 30 % short of it.
``tests/test_second_sim.py`` runs two setups again with decks of its own, at
0.0186 ns slews and 0.001 pF, after D has held the old level from power-up
and the clock has made an edge 2 ns before the loading edge. Each must keep
clock-to-Q within 1.10 times its value at 1 ns of margin at the table's
setup, and exceed that 3 ps short of it.

.. list-table::
   :header-rows: 1

   * - Table
     - Corner
     - Setup, ps
     - Clock-to-Q with 1 ns of margin / at the setup / 3 ps short, ps
   * - setup_falling, D rising
     - slow_1p08V_125C
     - 57.8
     - 404.9 / 443.4 / 448.0
   * - setup_rising, D falling
     - typ_1p20V_25C
     - 78.1
     - 239.0 / 261.2 / 265.1

Three planted faults (``tests/faults/``, each a [[fault]] of
signoff/rdx12t.toml) must each turn a passing item into a failing one:

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Fails
   * - D and CLK swapped
     - the schematic and the layout generator, so the two still agree
     - logic:rdx12t_detff6_1
   * - pMOS of the output transmission gate of latch r cut
     - the layout generator leaves out the gate poly of XMP12
     - lvs:rdx12t_detff6_1
   * - one CLK to Q arc's timing_type flipped to falling_edge
     - the Liberty writer, rerun from the stored measurements with no
       simulation
     - liberty:rdx12t_detff6_1
