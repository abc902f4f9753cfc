Characterisation
================

The Liberty and Verilog views are written in two stages. The characteriser
(``rdx12t/characterise.py``) writes ngspice decks around the netlist that
``signoff extract`` writes for each cell (``build/extracted/CELL.spice``, a
C-only extraction by Magic), runs them in batch mode and stores the
measurements as ``build/char/CORNER/CELL/SESSION/result.json``. The Liberty
writer (``rdx12t/liberty.py``) reads only those files, so a change to the
writer never re-runs a simulation. The Verilog writer (``rdx12t/verilog.py``)
reads only the typical Liberty.

Sessions
--------

A cell has one leakage session and, for each arc, one session for each edge
of the output. An arc is an input, an output and a state of the other inputs
in which the input moves the output. The side states range over the inputs
that the output's function names, and no others. An input that the function
does not name (CLR for the carry of rdx12t_faclr_1) adds no session and no
``when`` term, and is held by a voltage source at the level that the cell
states for it (``held_at`` of the pin in ``rdx12t/cells.py``, the level that
enables the cell's other outputs). A cell whose input lies outside a function
and states no level, or states one other than 0 or 1, stops the
characteriser. Every input of an arc session has a source, and the outputs
other than the arc's are unloaded. Every input of today's cells is named in
every function of its cell, so their sessions are those of a full walk of
the side states.

The arc sessions sweep the 25 points of the table, so the delay, transition
and energy tables of one output edge, and the input capacitance, come from
the same 25 transients. Each session pays the model loading once.

The sessions are make targets (``build/char/sessions.mk``, written by
``python -m rdx12t.characterise makefile``), so ``make -j`` runs them one a
core. Each session has its own folder, and its .spiceinit sets
``num_threads=1`` and loads the kit's OSDI models by their absolute paths.
The library has 53 sessions at each corner, 106 in all, of which
rdx12t_fa_1 has 37 and rdx12t_xor2_1 9 at each corner.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Models
     - the kit's cornerMOSlv.lib, cornerRES.lib and cornerCAP.lib, in the
       sections of the corner (mos_tt or mos_ss, res and cap typ or wcs)
   * - Input waveform
     - straight ramp from rail to rail lasting slew / 0.6, starting at 50 ps
   * - Window
     - ramp + 0.4 ns + 24 ns/pF x load
   * - Maximum time step
     - 5, 10, 20, 20 and 20 ps at the loads 0.001, 0.039, 0.108, 0.18 and
       0.3 pF
   * - Options
     - method=gear reltol=1e-4 chgtol=1e-17 abstol=1e-12 vntol=1e-6
   * - Delay
     - 50 % of the input to 50 % of the output
   * - Transition
     - 20 % to 80 % of the output swing
   * - Energy window
     - from the start of the input ramp to the stop time, which is doubled
       for a point that runs a second time
   * - Table index
     - input slew 0.0186, 0.174, 0.6408, 1.263 and 2.5074 ns; load 0.001,
       0.039, 0.108, 0.18 and 0.3 pF

The settings are the ``DECK`` constant at the top of
``rdx12t/characterise.py``, chosen by the study in Deck settings below.

A run that exits non-zero or prints a stop such as ``Timestep too small`` is
run once more, and a second failure stops the session with an error. A
stopped run is never read as a measurement. The measurement of a point is an
error if its waveform ends before the stop time or cannot be read, if the
output is more than 1 % of the supply away from its first rail when the input
edge starts, or if it does not pass its 20, 50 and 80 % levels after the edge
starts. A point whose output is more than 1 % of the supply away from its new
rail at the window's end runs once more, in a second ngspice run of the
session, with its stop time doubled, and only then is it an error. The
session's result lists each such point with its first and longer stop time
(``reruns``), and ``make budget-cells``, which .ci/run prints, counts them.
The energy and the input capacitance of such a point are integrated to its
doubled stop time, so they can differ a little from their neighbours'. In a
review probe of rdx12t_xor2_1 A-Y-rise-B0 at the slow corner with the window
cut to 0.4 ns + 12 ns/pF, 14 points ran a second time. Their delays and
transitions were those of the chosen deck to every printed digit, and their
energies 0.013 to 0.051 fJ higher. A session that fails leaves no result.json, and the Liberty
of its corner is not written.

Measurements
------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Measured as
   * - Input capacitance
     - charge from the input source over the whole window, divided by the
       supply voltage
   * - Internal energy
     - supply energy over the window, less the leakage of the state before the
       input's 50 % point and of the state after it, less the energy that the
       supply gave the load (load capacitance x output swing x supply voltage,
       on a rising output only), with the cell's other outputs open
   * - Leakage
     - power from every source at each input state, from an operating point

The energy of a falling output is charged to fall_power and can be negative
at small loads: while the input rises, the Miller charge pushes the output
above the supply, and current flows back into VDD. The sum of rise_power and
fall_power is the energy of a full output cycle beyond the load's C V², or on
input edges that also move another output, this output's share of it (see
Liberty below).

Liberty
-------

The Liberty follows the kit library's conventions (50 % delay, 20 to 80 %
slew, time in ns, capacitance in pF, leakage in pW, energy in pJ) on
5 x 5 tables at the points above, which are a subset of the kit's index, so
a project entry and a kit entry compare point for point. The tables match
ngspice at their points. Between the first two slews and loads (0.0186 to
0.174 ns, 0.001 to 0.039 pF) delay bends, so the delays that a timer
interpolates there for rdx12t_inv_1 and rdx12t_xor2_1 are shorter than the
cells' own, and a path of lightly loaded cells needs a margin of its own.

.. list-table::
   :header-rows: 1

   * - Liberty item
     - Written from
   * - cell_rise, rise_transition, cell_fall, fall_transition
     - the greatest entry at each point over the side states of the group
   * - rise_power, fall_power
     - each side state's energy less the share that the other outputs of
       its edge carry, in a group of the state's own
   * - capacitance, rise_capacitance, fall_capacitance
     - the mean over every point of the input's rising or falling arcs, with
       the least and greatest as the range
   * - cell_leakage_power, leakage_power
     - the mean of the input states, and each state with its ``when``
   * - area
     - cell width x 5.04 um
   * - max_transition, max_capacitance
     - 2.5074 ns and 0.3 pF, the table's ends

A unate arc has one timing group, with no ``when``, over all its sensitising
side states. An input that moves an output both ways (A to S of rdx12t_fa_1,
for example) has exactly two, one positive_unate and one negative_unate. The
``when`` of each is the sum of the side states of its sense, and ``sdf_cond``
says the same in SDF syntax.

.. list-table::
   :header-rows: 1

   * - Arc
     - timing_sense
     - when
     - sdf_cond
   * - A to S
     - positive_unate
     - !B&!CI | B&CI
     - (B == 1'b0 && CI == 1'b0) || (B == 1'b1 && CI == 1'b1)
   * - A to S
     - negative_unate
     - !B&CI | B&!CI
     - (B == 1'b0 && CI == 1'b1) || (B == 1'b1 && CI == 1'b0)

A delay of such a group is that of the slowest state that its ``when``
allows, as the arcs check of ``signoff run`` requires. OpenROAD 26Q2
(``read_liberty`` in ``openroad -exit -no_init -threads 1``) read a Liberty
written this way from synthetic measurements of rdx12t_xor2_1 and
rdx12t_fa_1 with no warning, and listed both conditions of each arc in
``report_lib_cell``. OpenSTA 3.1.0 wrote an SDF of one rdx12t_fa_1 from it,
with each ``sdf_cond`` as a COND, and read that SDF back with no warning.

Each side state of an arc has an internal_power group of its own, whose
``when`` is that state, so a power tool adds the energy of the state that the
cell is in. A unate arc with one side state has one group with no ``when``.
A group that held the mean of its states would miss each of them: on a
rising A at the typical corner, at 0.174 ns with 0.039 pF on each output,
the cell takes 10.44 fJ with B = 0 and CI = 1 and 12.33 fJ with B = 1 and
CI = 0 (the second simulation under Checks). OpenSTA 3.1.0
(``sta -no_init -threads 1``) read both Liberty files of 0eef15d with no
warning and reported the internal power of one rdx12t_fa_1 with its inputs at
a duty of 0.5.

An input edge that moves several outputs is measured once in a session of
each output, with the others open, so each of these sessions holds the energy
of the whole edge. In rdx12t_fa_1 such an edge is any input's while the other
two differ, and it moves CO and S. A power tool adds the groups of every
output that switches on the edge, here the CO group and the S group of the
edge's side state. For an edge that moves n outputs, the writer therefore
keeps each session's energy less (n − 1)/n of its energy at 0.001 pF, which
stands for the edge's energy with every output open, and the groups together
count that energy once. An edge that moves one output keeps its whole energy.

rdx12t_tap and rdx12t_fill_1 are in the Liberty with their area and leakage,
``dont_use`` and ``dont_touch``, and rdx12t_fill_1 is marked
``is_filler_cell``. They have no signal pin, so the logic and arcs checks of
``signoff run`` note them as cells with no output and no arc, and no bench
stands in for them. The Liberty writer writes the whole library or nothing.

Verilog
-------

Each model's function is the Liberty function as a continuous assignment. The
specify delay of each arc is the cell_rise and cell_fall entry at an input
slew of 0.174 ns and a load of 0.039 pF, written as (rise, fall) of the
output. ``tests/test_verilog.py`` compares one specify line with those two
entries of a Liberty written by hand.

A timing group with a ``when`` becomes a state-dependent path, such as
``if (((~B & ~CI) | (B & CI))) (A => S) = (rise, fall);``, so a split arc
has two paths whose conditions cover every state once. Icarus Verilog 13.0
(``iverilog -gspecify``) compiled the models written from the synthetic
Liberty above, and a testbench checked S and CO of rdx12t_fa_1 in all eight
input states.

A register's model stores D in a reg at both clock edges (``always
@(posedge CLK or negedge CLK)``) and drives Q from it. Its specify block has
one edge-sensitive path for each clock edge, ``(posedge CLK => (Q : D))``
and ``(negedge CLK => (Q : D))``, from that edge's timing group at the same
point as the other models, and a ``$setuphold`` for each clock edge and data
edge. Setup and hold are the constraint entries at a data and clock slew of
0.51636 ns, the middle of the 3 x 3 index, as the model's header says. The
writer reads only the statetable form above, and refuses a register whose
timing types or constraint groups do not match its two edges.

Deck settings
-------------

The combinational decks take the cheapest of several settings that kept every
point of a study within 0.5 % or 0.5 ps of a reference in delay and within
1 % or 1 ps in transition. ``study/char_settings.py`` (in ``make study``)
runs seven arc sessions at both corners: rdx12t_fa_1 A-S-rise-B0-CI0,
A-S-fall-B0-CI0 and CI-CO-rise-A1-B0, rdx12t_xor2_1 A-Y-rise-B0 and
A-Y-fall-B1, and both edges of rdx12t_inv_1. The reference runs at a 1 ps
maximum step with a window of the ramp + 2 ns + 40 ns/pF. The cost of a
setting is the count of time points that its sessions wrote, because CPU time
varies between runs. The study fails if the setting it chooses is not the
characteriser's ``DECK``. Its report is ``study/char_settings.txt``. The run
at commit 43f57d8, with 5 workers on an 8-core machine, gave these worst
differences over all 350 points of each setting.

.. list-table::
   :header-rows: 1

   * - Maximum step by load (ps)
     - Window after the ramp
     - Time points, share of the former
     - CPU, share of the former
     - Delay
     - Transition
     - Energy
     - Capacitance
     - Points past the bounds
   * - 5 at every load (the former deck)
     - 1 ns + 40 ns/pF
     - 544,383, 1
     - 133.3 s, 1
     - 0.18 %, 0.20 ps
     - 1.39 %, 0.48 ps
     - 0.078 fJ
     - 0.017 fF
     - 0
   * - 10 at every load
     - 0.4 ns + 24 ns/pF
     - 191,032, 0.35
     - 60.6 s, 0.45
     - 0.36 %, 0.30 ps
     - 2.23 %, 0.78 ps
     - 0.25 fJ
     - 0.043 fF
     - 0
   * - 5, 10, 20, 20, 20 (chosen)
     - 0.4 ns + 24 ns/pF
     - 136,597, 0.25
     - 43.6 s, 0.33
     - 0.18 %, 1.18 ps
     - 1.39 %, 0.84 ps
     - 0.25 fJ
     - 0.042 fF
     - 0
   * - 5, 10, 10, 20, 20
     - 0.4 ns + 24 ns/pF
     - 151,585, 0.28
     - 50.7 s, 0.38
     - 0.18 %, 1.18 ps
     - 1.39 %, 0.61 ps
     - 0.25 fJ
     - 0.042 fF
     - 0
   * - 10, 20, 20, 20, 20
     - 0.4 ns + 24 ns/pF
     - 114,827, 0.21
     - 42.4 s, 0.32
     - 0.36 %, 1.18 ps
     - 2.23 %, 2.14 ps
     - 0.25 fJ
     - 0.043 fF
     - 3, in transition

Each figure is the worst over the points in its own unit, so a delay's
worst in ps and its worst in % come from different points. Every delay worse
than 0.5 ps was within 0.5 % of the reference. The three points past the
bounds in the last setting lie at 0.039 pF, where it takes a 20 ps step, and
their falling transitions were 1.5 to 2.1 ps (1.03 to 1.29 %) longer than the
reference's. The reference wrote 3,019,756 time points in 616.8 CPU s. A
session's CPU time is not in proportion to its time points, because model
loading and the operating points cost the same at every setting, and it
varies between runs. In runs of the study that chose by CPU time, at commit
4ccf0ad and at 47c4df7 (with an earlier report untracked beside it), the
former deck took 130.1 s and 138.7 s and the chosen one 0.30 and 0.38 of it.

The latest output of the reference crossed its last slew threshold 3.14 ns
after the ramp and stayed within 1 % of the supply from 6.26 ns (rdx12t_xor2_1
A-Y-rise-B0 at the slow corner, 0.0186 ns and 0.3 pF). The shorter window is
1.21 times that need at its tightest point, and the reference window 2.24
times. The energy is integrated over the whole window, and the shorter one
gives internal energies up to 0.25 fJ lower than the reference, because the
stack nodes of the adder keep drawing current after its output has settled.
The largest relative difference, 26 %, is on an entry of 0.37 fJ
(rdx12t_fa_1 A-S-rise-B0-CI0, typical corner, 0.174 ns, 0.001 pF).
Capacitances moved by up to 0.042 fF. No point of the study ran a second
time.

Combinational budget
~~~~~~~~~~~~~~~~~~~~

The combinational stage of .ci/run, both corners on an 8-core machine,
before and after the change of deck:

.. list-table::
   :header-rows: 1

   * - Run of .ci/run on a clean clone
     - typ_1p20V_25C, wall and CPU
     - slow_1p08V_125C, wall and CPU
     - Both corners, CPU
   * - commit bf66f44, the former deck
     - 104.8 s, 780.3 s
     - 122.0 s, 888.1 s
     - 1668.4 s
   * - commit 47c4df7, the chosen deck
     - 42.5 s, 313.0 s
     - 36.3 s, 269.5 s
     - 582.5 s, 0.35 of the former

The CPU time is that of the make run, counted by ``scripts/timed``. In the
run at 47c4df7 the sessions counted 293.1 s and 250.8 s for themselves, and
no point ran a second time.

The projection below covers every combinational cell of the plan at two
corners, from each session's CPU time in the run at 47c4df7. A planned cell
takes the mean session time of the drawn cell most like it, with a margin:
rdx12t_inv_4, rdx12t_buf_4 and rdx12t_xnor2_1 that of rdx12t_xor2_1
(2.48 s and 1.89 s at the two corners), and rdx12t_maj3_1 and rdx12t_faclr_1
that of rdx12t_fa_1 (7.25 s and 6.25 s), rdx12t_faclr_1 scaled by its 30
transistors over 28. The make run's overhead is added as the ratio of the
stage's CPU to the sessions' in that run, 1.07.

.. list-table::
   :header-rows: 1

   * - Cells
     - Sessions a corner
     - CPU, typical and slow
   * - drawn: inv_1, tiehi, tielo, xor2_1, fa_1, tap, fill_1
     - 53
     - 293.1 s, 250.8 s, as measured
   * - rdx12t_inv_4, rdx12t_buf_4
     - 6
     - 14.9 s, 11.3 s
   * - rdx12t_xnor2_1
     - 9
     - 22.3 s, 17.0 s
   * - rdx12t_maj3_1
     - 13
     - 94.3 s, 81.3 s
   * - rdx12t_faclr_1
     - 45
     - 349.6 s, 301.5 s
   * - all, with the make run's overhead
     - 126
     - 829 s, 709 s

The whole stage projects to about 25.6 CPU minutes at two corners, under
the 32 that the plan's budget gives it. On the two cores of the budget that
is about 13 minutes of wall time. rdx12t_faclr_1's sum rises through two
pMOS in series, so some of its slow-corner points at the largest loads are
expected to run a second time, which the projection does not count.

Registers
---------

The register stage (``rdx12t/register.py``) characterises a register clocked
on one edge or on both. A setup or hold search chooses each transient from
the result of the last, so the stage drives ngspice as a shared library
(``libngspice.so.0``, loaded through ctypes by ``rdx12t/ngshared.py``): a
session loads the extracted netlist and the kit's models once, then runs its
transients one by one and reads their vectors directly. ngspice can be started
only once in a process, so each session is a process and a make target, and
its .spiceinit settings (``num_threads=1``, the OSDI models by absolute path)
are given as commands. Every transient is logged in the session's
``ngspice.log``.

A register has one leakage session and, for each active clock edge, a
clock-to-Q session for each edge of Q and a setup and a hold session for
each edge of the data. sg13g2_dfrbpq_1, clocked on the rising edge, has 7
sessions a corner.

.. list-table::
   :header-rows: 1

   * - Session
     - Table
     - Points
   * - CLK-Q-EDGE-rise, CLK-Q-EDGE-fall
     - cell_rise or cell_fall, the transition and the internal energy, by
       clock slew and load
     - 5 x 5, the combinational index
   * - setup-EDGE-Drise, setup-EDGE-Dfall, hold-EDGE-Drise, hold-EDGE-Dfall
     - rise_constraint or fall_constraint of setup_EDGE or hold_EDGE, by data
       slew (index_1) and clock slew (index_2)
     - 3 x 3, slews 0.0186, 0.51636 and 2.5074 ns, a subset of the kit's
       constraint index
   * - leakage
     - leakage by state of clock, data and Q, and the capacitance of each pin
       held inactive
     - 8 states

Stimulus
~~~~~~~~

Each transient starts with a loading edge, the last active edge before the
tested one, which stores the old level of D in Q. A register clocked on one
edge gets its idle edge 0.5 ns after the loading edge. Both only set the
state, so they take the fastest slew (0.0186 ns) whatever the point. D moves
to the new level, at the earliest 1 ns after the loading ramp ends, and then
the tested edge comes. All edges are straight ramps of slew / 0.6. The times
follow from each point's slews and load: after the loading ramp and after the
tested ramp, Q is given 1 ns + 25 ns/pF x load to settle, and the window ends
that long after the last ramp. In a clock-to-Q table the data ends its ramp
1 ns before the tested clock ramp starts, and no clock edge starts during the
data ramp or the 0.2 ns after it. A transient lasts 3.2 ns at 0.0186 ns and
0.001 pF and 21.3 ns at 2.5074 ns and 0.3 pF, of which 1.1 and 12.7 ns follow
the start of the tested edge.

A clock-to-Q or constraint session first runs a history: from the clock level
at which its transients start, the clock makes two edges with D at the old
level, each followed by 1 ns + 25 ns/pF x 0.001 pF. The history's last node
voltages are the ``.nodeset`` of the session's circuit (``held.cir``), so the
operating point of every later transient has each latch at the old level and
the floating inner nodes of the clocked keepers at their DC levels, as in a
register whose data has stayed at the old level across earlier clock edges and
whose clock has then stopped for long. An operating point without it can leave
the capturing latch at the new level, so that the loading edge moves it and
its keeper meets the tested edge as if the data had just changed, which needs
less setup. Q must end the history within 1 % of the supply of the old level,
and start every later transient there, or the session ends with an error. The
history costs one transient a session.

A transient is read in Python from its vectors, with every crossing bounded
in time:

- Q must lie within 1 % of the supply of the old level when the tested clock
  ramp starts, or the point is an error.
- Q's 50 % crossing is searched for only after the clock's own 50 % crossing
  at the tested edge, so a Q that moved before it is a missed capture and
  never a negative delay.
- A clock-to-Q point must also cross 20 % and 80 % and end within 1 % of the
  new level without crossing back. A point that does not runs once more with
  twice the settle time, and then it is an error; the session counts such
  points as ``longer_windows``. A point that fails is never written as a
  measurement.
- A transient that ngspice stops, that prints an error or that ends before
  its stop time is run once more, and a second failure ends the session with
  an error. The search never reads it as a failed capture. Where ngspice
  calls its own exit or the process dies, no command can follow in that
  process, so the session ends with status 3 and ``python -m rdx12t.register
  run`` starts it once more in a new process.
- Each transient's ``alter`` lines are written to the session's log before
  it runs, so the history can be run again from the log and deck.cir, and any
  trial from the log and held.cir.

Setup and hold
~~~~~~~~~~~~~~

A trial passes when Q takes the new level with a clock-to-Q of at most 1.10
times the clock-to-Q of the same point at ample margin, ends within 1 % of
the new level and does not cross back. The ample-margin transient runs first
at every grid point and must pass the clock-to-Q checks. The load is
0.001 pF, the least of the table, because the least clock-to-Q gives the
tightest bound. Setup is the time from the data's 50 % point to the clock's,
the data moving from the old level to the new. Hold is the time from the
clock's 50 % point to the data's return to the old level, after the new
level was set up with ample margin. The session's data edge is the
constrained one, so hold-rise-Drise captures 0 and returns D to 1.

Each search starts from a bracket of 25 ps either side of a first guess. The
first guess of the first column (the fastest clock) is 100 ps for setup and
0 for hold at the fastest data, then the bound of the point before, then a
line through the last two bounds. A later column takes the bound of its left
neighbour moved by the shift between the two columns in the first row. Both
ends are tried. While they agree, the bracket doubles on the side where the
bound must lie, at most 8 times; then it halves until it is 1 ps wide, and
the passing end is the bound. A bracket whose low end passes while its high
end fails, and one that never disagrees, end the session with an error.

Measurements and Liberty
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Quantity
     - Measured as
   * - Clock capacitance
     - charge from the clock source over each edge after the loading one,
       up to the next event, divided by the supply voltage
   * - Data capacitance
     - charge from the data source over its ramp and 0.2 ns after it, with
       the clock still at the level before the tested edge (a single-edge
       register's master is then transparent, which gives its larger figure)
   * - Internal energy
     - supply energy from the tested clock edge to the window's end, less the
       energy that the supply gave the load on a rising Q, less the leakage
       of the state after the edge over the same time
   * - Leakage
     - a transient sets the state, and an operating point started from that
       transient's last node voltages (``.nodeset``) gives the power of
       every source
   * - Held pin capacitance
     - charge of the pin's edge away from its level and back, with Q at 0

Leakage is not read from the transient itself. In a trial of the stage
before its first commit, the power read over the last 1 ns of a 5 ns settle
after the state was set gave 1.9 to 13.8 nW at the typical corner, against
0.42 to 0.54 nW at the operating point, because nodes behind off switches
were still settling: the supply current of one state fell from 12.6 nA 4 ns
after the data edge to 0.70 nA 200 ns later, against 0.40 nA at the
operating point.

``rdx12t/regliberty.py`` writes the register's Liberty from these files, with
an ``ff`` group (``clocked_on``, ``next_state`` and the held pins' ``clear``),
a non_unate rising_edge or falling_edge timing group on Q for each active
edge, setup_rising and hold_rising (or _falling) groups on D with 3 x 3
tables, and one internal_power group from the clock to Q. A pin held
inactive, such as RESET_B, gets its capacitance and no arc.

A register clocked on both edges (rdx12t_detff6_1) gets a statetable in
place of the ``ff`` group, and Q takes its function from the internal node:

.. code-block:: text

   statetable ("CLK D", "IQ") {
     table : "R L : - : L, R H : - : H, F L : - : L, F H : - : H,
              L - : - : N, H - : - : N";
   }

The edge rows come first because ``signoff`` takes the first row that fits,
and the hold rows name both inputs, because a row written ``~R ~F -`` draws
OpenSTA warning 1301. ``ff`` with ``clocked_on_also`` is not used, since
``signoff`` reads it as an unknown function and would then simulate no
constraint. Q has one timing group of each type, rising_edge and
falling_edge, and D has setup_rising, hold_rising, setup_falling and
hold_falling. The internal_power group from the clock takes the mean of the
two edges' energies, since one group serves both. Such a register has 13
sessions a corner, and its loading edge is the other clock edge, so it has
no idle edge. The rdx12t Liberty takes its register cells from these
sessions through the same writer, so one library holds every cell.

Three parts of a register's Liberty are not characterised yet, and each is a
row of signoff/pending: the arcs of a pin held inactive (clear, recovery,
removal and its pulse width), the clock's min_pulse_width, and the internal
power of clock edges that leave Q where it is and of data edges, which no
group gives.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Maximum time step
     - 20 ps, in every transient
   * - Options
     - method=gear reltol=1e-4 chgtol=1e-17 abstol=1e-12 vntol=1e-6
   * - Settle after a clock ramp
     - 1 ns + 25 ns/pF x load
   * - Ample margin
     - 1 ns between the data ramp and the clock ramp
   * - Loading and idle edges
     - 0.0186 ns slew; the idle edge of a single-edge register 0.5 ns after
       the loading ramp
   * - History
     - two clock edges of 0.0186 ns slew with D at the old level, each
       followed by 1 ns + 25 ns/pF x 0.001 pF; its last node voltages are the
       ``.nodeset`` of every later transient
   * - Data slew of the clock-to-Q tables
     - 0.0186 ns
   * - Criterion
     - clock-to-Q at most 1.10 times its ample-margin value, at 0.001 pF
   * - Search
     - 25 ps either side of the first guess, up to 8 doublings, 1 ps
       resolution

These settings are constants at the top of ``rdx12t/register.py``.

The kit's register
~~~~~~~~~~~~~~~~~~

The stage is proven on the kit's sg13g2_dfrbpq_1, which no one here drew.
``make kitref`` extracts it with ``signoff extract signoff/kitref.toml``,
characterises it at both corners with RESET_B held at the supply, and writes
``build/kitref/kitref_CORNER.lib``, which is not committed. ``make check``
judges it with ``signoff run signoff/kitref.toml``, a configuration of kind
models that compares the Liberty with fresh ngspice runs of the kit's
extracted layout and with the kit's own tables. RESET_B's clear, recovery,
removal and pulse-width arcs are not characterised, so the liberty check notes
the RESET_B to Q arc as left out, and signoff/pending lists it
(plan:arcs:sg13g2_dfrbpq_1_reset).

In the run of .ci/run on a clean clone at commit c3c529d, ``signoff run
signoff/kitref.toml`` ended in SIGNOFF PASS at both corners: liberty 14 of 14
items, reference 2 of 2, logic 2 of 2 and arcs 38 of 38. Its report.json puts
the delay and slew tables 0.96 % (typical) and 0.70 % (slow) from its own
ngspice runs at the median of 100 entries. It noted that the constraints lie
23 % from the kit's tables at the median and does not judge them, and that it
compares setup, hold, capacitance, leakage and energy only roughly; the second
simulations under Checks below cover the register's rise energy and setup.
In that clone ``signoff`` found no locked files beside the project, so its lock
check was not applicable there.

The project's figures beside the kit's Liberty, at the points that both
indexes hold (``study/kitref_compare.py`` run on the Liberty that ``make kitref`` wrote at commit b7086f9), differ as
below. A difference is project minus kit, and the largest is the largest in
magnitude.

.. list-table::
   :header-rows: 1

   * - Table
     - typ_1p20V_25C median
     - typ_1p20V_25C largest
     - slow_1p08V_125C median
     - slow_1p08V_125C largest
   * - CLK to Q cell_rise, 25 points
     - -24.3 ps (-4.0 %)
     - -32.3 ps at 0.174 ns, 0.3 pF
     - -34.3 ps (-3.7 %)
     - -44.8 ps at 0.174 ns, 0.3 pF
   * - CLK to Q cell_fall
     - -8.1 ps (-1.5 %)
     - -17.3 ps at 0.174 ns, 0.3 pF
     - -9.2 ps (-1.3 %)
     - -23.8 ps at 0.174 ns, 0.3 pF
   * - CLK to Q rise_transition
     - -2.1 ps (-0.5 %)
     - -7.8 ps at 2.5074 ns, 0.3 pF
     - -1.9 ps (-0.3 %)
     - -7.2 ps at 2.5074 ns, 0.3 pF
   * - CLK to Q fall_transition
     - -2.3 ps (-0.7 %)
     - -8.8 ps at 1.263 ns, 0.3 pF
     - -3.7 ps (-0.6 %)
     - -9.0 ps at 2.5074 ns, 0.3 pF
   * - setup_rising, D rising, 9 points
     - +58.6 ps
     - +139.0 ps at 2.5074 ns data, 0.0186 ns clock
     - +89.3 ps
     - +195.4 ps at 2.5074 ns data, 0.0186 ns clock
   * - setup_rising, D falling
     - +41.3 ps
     - +102.6 ps at 2.5074 ns data, 0.0186 ns clock
     - +61.8 ps
     - +160.8 ps at 2.5074 ns data, 0.0186 ns clock
   * - hold_rising, D rising
     - +24.4 ps
     - +51.4 ps at 2.5074 ns data, 0.0186 ns clock
     - +70.5 ps
     - +105.6 ps at 2.5074 ns data, 0.0186 ns clock
   * - hold_rising, D falling
     - -7.9 ps
     - +54.9 ps at 2.5074 ns data, 0.0186 ns clock
     - -22.7 ps
     - -101.8 ps at 2.5074 ns data, 2.5074 ns clock

At the fastest point (0.0186 ns data and clock slew) the project's setup is
171.1 ps (D rising) and 148.4 ps (D falling) at the typical corner against
the kit's 112.5 ps, and 289.1 and 245.3 ps at the slow corner against 190.7
and 178.5 ps. The pin capacitances are 3.32 fF (CLK), 2.00 fF (D) and
5.73 fF (RESET_B) at the typical corner against the kit's 2.77, 1.42 and
5.09 fF, the mean leakage 487.6 pW against 510.5 pW, and the clock-to-Q
energy at 0.0186 ns and 0.001 pF 22.3 fJ (Q rising) and 23.9 fJ (Q falling)
against 25.1 and 26.0 fJ.

The project's clock-to-Q is faster than the kit's tables at every point, by
8 to 34 ps at the median, while the transitions agree within 4 ps at the
median. The kit's tables are not its extracted cell: ``signoff run`` finds the
project's tables within 1 % of its own ngspice runs at the median. The setup
times are 20 to 195 ps larger than the kit's. The criterion of the kit's
characterisation is not known here, and a looser one than the 10 % growth of
clock-to-Q used here would give smaller setup times. The
arcs check of ``signoff run`` works the cell at the project's setup and hold
and disturbs it 30 % short of them, and both held at the point that it
simulated.

Budget
~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure, sg13g2_dfrbpq_1
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - Sessions
     - 7
     - 7
   * - Transients
     - 461
     - 471
   * - Simulated time, time points
     - 3070 ns, 340,331
     - 3121 ns, 319,988
   * - CPU time of the sessions
     - 239.6 s
     - 224.6 s
   * - Leakage, clock-to-Q, setup and hold sessions
     - 7.0 s, 14.8 s each, 50.8 s each on average
     - 8.3 s, 14.2 s each, 47.0 s each on average
   * - Transients a search
     - 9 to 15, mean 11.2
     - 9 to 15, mean 11.4

The figures come from the run of .ci/run on a clean clone at commit 2137354
on an 8-core machine, where the stage took 78.6 s of wall time and 469.9 s of
CPU time for both corners. That CPU time, counted by scripts/timed over the
make run, agrees within 1.3 % with the 464.2 s that the sessions counted for
themselves. No transient was run twice and no window was doubled.

A register clocked on one edge has 7 sessions a corner and one clocked on
both 13. Taken at the kit register's mean session times, the kit register and
rdx12t_dff_1 cost about 232 CPU s a corner each and rdx12t_detff6_1 and
rdx12t_detff3_1 about 456 s each, so the four take about 45.9 CPU minutes
over both corners, against the 24 that the plan's budget gives them. That is
about 23 minutes of wall time on two cores. The projection assumes that a DET
register's transient costs as much as the kit register's, which its similar
size makes likely but no run has shown. rdx12t_detff6_1 has since run. In
the run of .ci/run on a clean clone at commit 25867ef its 13 sessions took
914 and 938 transients and 471.0 and 333.1 CPU s at the typical and slow
corners, against the 456 s projected, with 9 to 15 transients a search (mean
11.2 and 11.5) and no rerun. The kit register took 213.8 and 193.8 CPU s in
the same run. With rdx12t_dff_1 costing as much as the kit register and
rdx12t_detff3_1 as much as rdx12t_detff6_1, the four registers project to
about 40 CPU minutes over both corners, and the pending row
plan:budget:register_characterisation stays.

Accuracy
--------

The accuracy of the combinational decks is in Deck settings.

``study/register_accuracy.py`` (in ``make study``) runs the register stage's
transients for the kit's sg13g2_dfrbpq_1 at the smallest and the largest point
of each table kind, at both corners, once with the chosen settings and once
as a reference with a 1 ps maximum step and a settle time of 3 ns + 50 ns/pF,
which gives windows of 3.1 to 22.2 ns after the tested edge against 1.1 to
12.7 ns. Each setup and hold search starts from the stage's first guess in
both runs, so both bisect on the same grid. At the largest hold point (data
and clock slew 2.5074 ns) ngspice stopped the 1 ps reference with 'Timestep
too small' at the tested clock edge, at both corners and for both data edges,
and in a trial also a 0.5 ps one, so the study runs those four references at
2 ps. The run at commit d8c6138 took 1202 CPU s and gave these differences,
chosen minus reference.

.. list-table::
   :header-rows: 1

   * - Table
     - Point
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - clock-to-Q delay, Q rising and falling
     - 0.0186 ns, 0.001 pF
     - 0.08 and 0.11 ps
     - 0.14 and 0.18 ps
   * - clock-to-Q delay
     - 2.5074 ns, 0.3 pF
     - -0.02 and -0.06 ps
     - 0.01 and 0.06 ps
   * - Q transition, rising and falling
     - 0.0186 ns, 0.001 pF
     - 0.27 ps (1.57 %) and 0.14 ps (0.98 %)
     - 0.39 ps (1.47 %) and 0.25 ps (1.06 %)
   * - Q transition
     - 2.5074 ns, 0.3 pF
     - 0.08 and 0.12 ps
     - 0.06 and 0.10 ps
   * - setup, D rising and falling
     - 0.0186 ns data and clock
     - 0 and 0 ps
     - 0 and 0 ps
   * - setup
     - 2.5074 ns data and clock
     - 0 and 0 ps
     - 0.78 and 0.78 ps
   * - hold, D rising and falling
     - 0.0186 ns data and clock
     - 0 and 0 ps
     - 0 and 0 ps
   * - hold, against a 2 ps reference
     - 2.5074 ns data and clock
     - 0 and -0.78 ps
     - -0.78 and -0.78 ps

The search's grid is 0.78 ps at its end, so a difference of 0 means that both
runs ended in the same step, not that they agree exactly. The largest
differences are 0.18 ps (0.08 %) in delay, 0.39 ps (1.47 %) in transition, at
the 17 to 27 ps edges of the smallest point, and one grid step in setup and
hold. Every reference took 2.6 to 70.2 CPU s against 0.9 to 10.5 s for the
chosen settings.

Checks
------

The arcs check of ``signoff run`` simulates the delay and slew tables at grid
points and bends, the pin capacitance, the leakage states and the sum of rise
and fall energy of each arc again, and its liberty check reads the Liberty in
OpenSTA and Yosys and compares it with the other views. The project writes no
second check of those. The check does not simulate the tie cells, which have
no arc, or rise_power apart from fall_power, so ``tests/test_second_sim.py``
runs decks written apart from the characteriser: the leakage of rdx12t_tiehi
and rdx12t_tielo at the typical corner, against cell_leakage_power within 5 %,
and the inverter's rise energy at 18.6 ps and 1 fF, against rise_power within
5 % and at least 50 % away from fall_power. For rdx12t_fa_1 it runs an input
edge that moves CO and S (each input, both directions and both side states, at
both corners) at four table points: 0.0186 ns with 0.001 pF on each output,
0.174 ns with 0.039 pF on each and with 0.18 pF on S, and 0.6408 ns with
0.108 pF on each. It compares the cell's energy with the sum of the CO group
and the S group whose ``when`` holds, within 5 %, and runs one more edge with
0.108 pF on S. Its window ends 3 ns plus 40 ns/pF of the greater load after
the ramp, and a case fails where the supply current still moving in the
window's last ns would shift the leakage by 1 % of the energy. A probe that
called the test's bench for all 96 cases on the Liberty of 0eef15d put the sums
within 1.0 % of the cell at the typical corner and 2.2 % at the slow one. For
B falling with A = 1 and CI = 0 at 0.174 ns and 0.039 pF, the sum is 29.74 fJ
against the cell's 29.69 fJ (typical) and 23.92 fJ against 23.81 fJ (slow).
For the register stage it runs the kit register's
clock-to-Q energy with Q rising at 18.6 ps and 1 fF, at a 1 ps step and with
edge times of its own, against rise_power of the kit register's typical
Liberty within 3 % and at least 5 % away from fall_power, which is 7 % above
rise_power there. The arcs check simulates setup and hold at one grid point
(0.51636 ns data slew, 0.0186 ns clock slew), where the rising and falling
data edges' setups lie 3 ps apart, so a swap of the two would pass it. The
same test file therefore runs the kit register at 0.0186 ns and 0.001 pF with
a deck of its own: D rising captures 2 ps above setup_rising's rise_constraint
with a clock-to-Q within 10 % of its value at 1.5 ns of margin, and at the
fall_constraint, 23 ps shorter, it does not. The second simulations of the
dual-edge register's setup after a held level are in :doc:`detff`,
Verification.
