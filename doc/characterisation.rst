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
in which the input moves the output. The arc sessions sweep the 25 points of
the table, so the delay, transition and energy tables of one output edge, and
the input capacitance, come from the same 25 transients. Each session pays
the model loading once.

The sessions are make targets (``build/char/sessions.mk``, written by
``python -m rdx12t.characterise makefile``), so ``make -j`` runs them one a
core. Each session has its own folder, and its .spiceinit sets
``num_threads=1`` and loads the kit's OSDI models by their absolute paths.
The library has 53 sessions at each corner, 106 in all, of which
rdx12t_fa_1 has 37 and rdx12t_xor2_1 9 at each corner. In a run of .ci/run on
a clean clone at commit 8a88034 on an 8-core machine, with one other
single-threaded job running, the typical corner took
188 s of wall time and 1321 s of CPU time and the slow corner 164 s and
1234 s, with extraction of the seven cells before them 2.6 s and 15.4 s. A
session of rdx12t_fa_1 takes about 30 s of CPU time, and its sessions are
about 90 % of the whole, so on the two cores of the CI budget both corners
take about 21 minutes.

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
     - ramp + 1 ns + 40 ns/pF x load
   * - Maximum time step
     - 5 ps, in every transient
   * - Options
     - method=gear reltol=1e-4 chgtol=1e-17 abstol=1e-12 vntol=1e-6
   * - Delay
     - 50 % of the input to 50 % of the output
   * - Transition
     - 20 % to 80 % of the output swing
   * - Table index
     - input slew 0.0186, 0.174, 0.6408, 1.263 and 2.5074 ns; load 0.001,
       0.039, 0.108, 0.18 and 0.3 pF

All settings are constants at the top of ``rdx12t/characterise.py``.

A run that exits non-zero or prints a stop such as ``Timestep too small`` is
run once more, and a second failure
stops the session with an error. A stopped run is never read as a
measurement. The measurement of a point is an error if its waveform ends
before the stop time or cannot be read, if the output is more than 1 % of
the supply away from its first rail when the input edge starts or from the
other rail at the end of the window, or if it does not pass its 20, 50 and
80 % levels after the edge starts. A session that fails leaves no result.json, and
the Liberty of its corner is not written.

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
       on a rising output only)
   * - Leakage
     - power from every source at each input state, from an operating point

The energy of a falling output is charged to fall_power and can be negative
at small loads: while the input rises, the Miller charge pushes the output
above the supply, and current flows back into VDD. The sum of rise_power and
fall_power is the energy of a full output cycle beyond the load's C V².

Liberty
-------

The Liberty follows the kit library's conventions (50 % delay, 20 to 80 %
slew, time in ns, capacitance in pF, leakage in pW, energy in pJ) on
5 x 5 tables at the points above, which are a subset of the kit's index, so
a project entry and a kit entry compare point for point.

.. list-table::
   :header-rows: 1

   * - Liberty item
     - Written from
   * - cell_rise, rise_transition, cell_fall, fall_transition
     - the greatest entry at each point over the side states of the group
   * - rise_power, fall_power
     - the mean over the side states of the group
   * - capacitance, rise_capacitance, fall_capacitance
     - the mean over every point of the input's rising or falling arcs, with
       the least and greatest as the range
   * - cell_leakage_power, leakage_power
     - the mean of the input states, and each state with its ``when``
   * - area
     - cell width x 5.04 um
   * - max_transition, max_capacitance
     - 2.5074 ns and 0.3 pF, the table's ends

A unate arc has one timing group and one internal_power group, with no
``when``, over all its sensitising side states. An input that moves an output
both ways (A to S of rdx12t_fa_1, for example) has exactly two of each, one
positive_unate and one negative_unate. The ``when`` of each is the sum of the
side states of its sense, and ``sdf_cond`` says the same in SDF syntax.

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

Accuracy
--------

``study/char_step.py`` (in ``make study``) runs the inverter's arc sessions
at the 5 ps maximum step and at 1 ps, at both corners. Its run at the commit
that added it gave these worst differences over the 25 points.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay
     - Transition
     - Energy
     - CPU time, 5 ps and 1 ps
   * - typ_1p20V_25C
     - 0.18 %, 0.15 ps
     - 1.28 %, 0.28 ps
     - 0.93 %, 0.021 fJ
     - 6.5 s and 27.1 s
   * - slow_1p08V_125C
     - 0.14 %, 0.20 ps
     - 1.15 %, 0.34 ps
     - 0.55 %, 0.016 fJ
     - 6.2 s and 27.2 s

Checks
------

The arcs check of ``signoff run`` simulates the delay and slew tables at
grid points and bends, the pin capacitance, the leakage states and the sum of
rise and fall energy of each arc again, and its liberty check reads the
Liberty in OpenSTA and Yosys and compares it with the other views. The
project writes no second check of those. The check does not simulate the tie
cells, which have no arc, or rise_power apart from fall_power, so
``tests/test_second_sim.py`` runs two decks written apart from the
characteriser: the leakage of rdx12t_tiehi and rdx12t_tielo at the typical
corner, against cell_leakage_power within 5 %, and the inverter's rise energy
at 18.6 ps and 1 fF, against rise_power within 5 % and at least 50 % away
from fall_power.
