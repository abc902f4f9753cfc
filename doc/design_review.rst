Design review
=============

The table holds every finding of the design review of the rdx12t plan, with
the case that fails, its severity, the fix or the reason for none, and the
test or run that covers it. Where the part is not built yet, the last column
names the issue that builds it, and signoff/pending holds the part. Issues are
named by their titles.

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 10 30 30

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The carry cannot join by abutment in flipped rows
     - A carry stub at a cell's top edge meets the flipped row's stub of the
       other net, so c1 shorts to c2 and no CI gets c1. Any pin at a top or
       bottom edge can short to a cell in the next row of a routed block.
     - blocks the mission
     - Row cells keep every signal pin and wire off their top and bottom
       edges (template, Pin keep-out). The tiler draws the slice nets itself,
       in mirror drawings for even and odd slices, and the carry joins at the
       row boundary.
     - tests/test_template.py, test_no_pin_or_wire_reaches_top_or_bottom and
       test_lef_macro_follows_template, on every row cell. The tiler and its
       carry fault: the accumulator macro, after build step 4 (no issue
       filed yet).
   * - 2
     - The routed block cannot be built from the step-1 cells
     - OpenROAD's resizer stops with RSZ-0022 without a buffer, and a
       one-site gap leaves NWells 0.48 um apart, under NW.b.
     - blocks the first gate
     - rdx12t_fill_1 is drawn in step 1, with NWell and pSD over its whole
       width at the template's edge. The block flow runs no synthesis,
       repair_design or clock-tree synthesis until rdx12t_buf_4 exists.
     - rdx12t_fill_1 passes drc and abutment in ``signoff run``, which abuts
       it with every row cell. The block flow (:doc:`block`) runs none of the
       three steps, and signoff's routed check passes on the block with 177
       fill_1 in its rows.
   * - 3
     - The P_clk formula is about 95 % low with pin capacitance
     - A DET6 sketch drew an effective 10.2 fF of clock capacitance with D
       held, against a pin capacitance of 0.45 fF.
     - breaks a requirement
     - C_ff,clk and C_ff,data are effective capacitances from the charge per
       period, C_clk is the extracted clock net, and the gated point runs
       with IN = 0 and CI = 0.
     - Not built yet: the clock power benches, after the accumulator macro.
       Pending rows rdx12t:spec:clock_power_formula and plan:study:clock_power.
   * - 4
     - clocked_on_also switches off the DET checks of ``signoff``
     - A flipped timing_type is caught only where the two edges' delays
       differ by over 5 % or 2 ps.
     - breaks a requirement
     - The register's storage is a statetable with R and F rows ahead of the
       level rows.
     - "detff6_1: the DET6 register with dual-edge Liberty arcs, signed off
       and routed", with its timing_type fault.
   * - 5
     - Characterisation does not fit its stage
     - About 270 CPU minutes for 40 arcs at three corners with 7 x 7 tables,
       and ngspice 45 runs two threads unless told otherwise.
     - breaks the 60-minute CI bar
     - One thread a run, one session a table, seeded searches, 5 x 5 and
       3 x 3 tables, and no fast corner in CI.
     - rdx12t/characterise.py: one session for each arc and output edge,
       run by make -j, 7 sessions a corner for the first cells. .ci/run
       prints each corner's stage time. Register tables: one session a
       table in rdx12t/register.py, 3 x 3 setup and hold tables, each search
       started from the bounds found before it; .ci/run prints the register
       stage's CPU time and transients per corner.
   * - 6
     - The macro's default logic walk times out
     - 300 vectors of 6 ns on a 900-transistor accumulator take about
       30 minutes a corner.
     - blocks the mission
     - The macro's [[cell]] entry carries its own add sequence of about 40
       vectors.
     - Not built yet: the accumulator macro.
   * - 7
     - Planted faults repeat the whole work on one core each
     - A fault with fails = "logic" re-runs every cell's logic and both
       macro walks.
     - breaks the 60-minute CI bar
     - Each fault names its item, and the Liberty writer reads stored
       measurements, so its patch re-runs no simulation.
     - No fault is planted yet; each fault of the plan is a pending row
       (plan:fault:...) until the part that it tests is built.
   * - 8
     - One tap at a row end breaks LU.a in the macro
     - A slice about 29.5 um wide puts its farthest pMOS about 28.5 um from
       a tap at the row end.
     - breaks a requirement
     - A tap in every slice between maj3_1 and detff6_1. The template fixes
       the tap pitch at 36.00 um, so no device lies more than 17.68 um from
       a tie.
     - tests/test_template.py, test_tap_pitch_meets_latchup_reach, against
       LU.a and LU.b of the kit's deck, and
       test_tap_pitch_one_site_past_the_reach_fails. The tiler's own check:
       the accumulator macro.
   * - 9
     - The budget fails on two cores
     - The stages add up to 58 of 60 minutes on 8 cores before installs.
     - breaks a requirement
     - The budget is in CPU minutes with the longest single run, and CI
       prints each stage's CPU and wall time.
     - .ci/run prints the stages through scripts/timed, whose CPU count is
       compared with a busy loop of known length in tests/test_timed.py.
   * - 10
     - A repeating-clock bench can stop in ngspice
     - A register toggling over two 40 ns periods stopped with 'Timestep too
       small' in 3 of 12 runs at a 10 ps step and in none at 1 ps.
     - breaks a requirement
     - Every deck states its maximum step. A run that stops is run once more
       and then fails the stage, and is never a measurement.
     - tests/test_characterise.py, a stand-in ngspice that stops or exits 1
       is run twice and fails the session; tests/test_measure.py, logs with
       'Timestep too small' and truncated waveforms. The register stage:
       tests/test_register.py, a stand-in shared ngspice that prints a stop
       is run twice and raises, a stop in a setup search is an error and not
       a failed capture. No register transient of the kit's sg13g2_dfrbpq_1
       stopped in the runs of ``make kitref`` (20 ps maximum step).

Second review
-------------

A second review of the plan, by reading, gave the cases below. Rows 11 to 13
held by reading or by a short run. Row 14 was measured here and holds with a
larger figure than the review's. The rules of each fix are in :doc:`plan`.

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 10 30 30

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The accumulator cannot be brought to a known value in simulation
     - With no reset, the gate-level model starts at X, and X + IN + CI stays
       X. study/acc_x_start.v, a behavioural model in Icarus Verilog 13,
       showed ACC = X after each of eight edges, with IN = ~ACC and CI = 1
       and then with IN = 1. Hardware that reads ACC first can clear it with
       IN = ~ACC and CI = 1, but no simulation shows that.
     - breaks a requirement
     - A synchronous clear port CLR, with its gate in every slice, and a
       Verilog test that starts from X and clears through CLR.
     - Not built yet: the accumulator macro. Pending row
       plan:macro:rdx12t_acc8_clear.
   * - 12
     - The slice wiring of the plan cannot join CLK, the supplies or the nets
       along a row
     - Only the carry crosses between slices, so CLK stays in eight pieces
       and the rails of a supply are not joined, while the LEF offers one pin
       each. Q and S run along the row, but the planned Metal2 tracks on the
       site centres are vertical.
     - blocks the mission
     - Slice nets on horizontal Metal3, CLK, VDD and VSS on vertical Metal2
       trunks through all rows. Each trunk runs on a site-centre track that
       no cell of any slice uses for Metal2; only a folded cell may draw
       inner Metal2.
     - tests/test_template.py, test_row_cells_leave_metal2_and_above_free, on
       every row cell. The tiler: not built yet, pending row
       plan:macro:rdx12t_acc8_wiring.
   * - 13
     - det_gap can cancel opposite gaps of the two clock edges
     - With tplh 100 ps and tphl 120 ps at the rising edge and 120 ps and
       100 ps at the falling edge, against 150 ps and 120 ps for detff3_1,
       averaging over the edges gives 0 / 30 = 0, a pass, and each edge alone
       gives 20 / 30 = 0.67, a failure (arithmetic on the case's figures).
     - breaks a requirement
     - The ratio is worked out at each edge alone, with only that edge's
       delays, and the larger is detgap.ratio.
     - Not built yet: the det_gap bench. Pending row plan:bench:det_gap_per_edge.
   * - 14
     - Register characterisation at the stable 1 ps step overruns CI
     - study/register_step_cost/run.py measured a 5 ns transient of the
       extracted sg13g2_dfrbpq_1 at 3.9 CPU s on average at 1 ps, so 360
       transients of setup and hold take about 23 CPU minutes per register
       and corner, and about 93 CPU minutes for two DET registers at two
       corners, against 40 for the whole stage.
     - breaks the 60-minute CI bar
     - Budget from a measured register table, and cut simulated time until
       CI fits.
     - The register stage runs at a 20 ps step with chgtol 1e-17 and
       per-point windows; its CPU time per register and corner is measured
       in CI (:doc:`characterisation`, Budget). The projection for every
       planned register is still over the budget, so the pending row
       plan:budget:register_characterisation stays with the figures.

Review of the changes
---------------------

A fresh review, which had not worked on them, read the template decided here
and the rules of :doc:`plan` once. It also ran the
kit's DRC deck, LU.a and LU.b included, on rows placed by OpenROAD's tapcell
with the library's cells and on rows with taps offset between flipped rows,
both clean, and routed a 28-instance chain in OpenROAD with no violation.

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 10 30 30

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - CLR cannot reach all eight slices
     - Slice nets stay in their row on Metal3 and only CLK, VDD and VSS had
       trunks, so CLR would be left in eight pieces and the macro's LVS
       fails.
     - breaks a requirement
     - CLR is a fourth Metal2 trunk, and the tiler checks that each trunk is
       one piece.
     - Not built yet: the tiler. Pending row plan:macro:rdx12t_acc8_wiring.
   * - 16
     - No planned cell can be the clear's gate
     - D = S AND NOT CLR needs an AND or a NOR, and the cell table has
       neither; a maj3_1 with a tie in every slice costs 12 transistors more
       per slice.
     - breaks a requirement
     - A NOR2 output stage on the adder's inner !S node, D = NOR(!S, CLR),
       in rdx12t_faclr_1, a variant of rdx12t_fa_1 drawn in build step 4.
       Only one more row cell fits under the abutment check's 500 junctions.
     - Not built yet. Pending row plan:cell:rdx12t_faclr_1.
   * - 17
     - Three taps in a slice row push area per bit over its bound
     - A macro judged on its own needs its row ends covered; with a tap at
       each end and one in the middle, 4.32 um of the 31.69 um that the bound
       allows per row go to taps, and with the clear the ratio is at least
       0.85.
     - breaks a requirement
     - Rows end in rdx12t_fill_1, clean as a row end in
       ``study/row_ends.py``, with one tap in the middle, 2.40 um in all, and
       the slice's logic has a budget of 61 sites.
     - ``study/row_ends.py`` for the row ends. The area figure: pending row
       rdx12t:spec:area_per_bit.
   * - 18
     - The characterisation budget counts only the register searches
     - Clock-to-Q tables of the registers at 1 ps add about 13 CPU minutes
       and rdx12t_dff_1 about 27, beyond the 93 of row 14.
     - breaks the 60-minute CI bar
     - Every register deck is budgeted, clock-to-Q tables included.
     - The budget of :doc:`characterisation` counts every register session,
       the clock-to-Q tables included. Pending row
       plan:budget:register_characterisation.
   * - 19
     - OpenROAD's tapcell does not place a tap in every row at the pitch
     - With ``-distance 36`` the inner rows had taps 72 um apart; the kit's
       DRC still passed, through rows that share a well.
     - minor
     - The template gives tapcell ``-distance`` as half the pitch, 18 um.
     - platform/rdx12t/library.tcl, generated from the template;
       tests/test_platform.py, test_library_figures_follow_the_template and
       test_every_row_keeps_its_taps_within_the_pitch on the routed block.
   * - 20
     - The macro's outer VSS rails reach 0.22 um past its edges
     - Placed on a row boundary that carries VDD, the macro's VSS rail
       overlaps that rail.
     - minor
     - The tiler cuts the outer rails back to the boundary.
     - Not built yet. Pending row plan:macro:rdx12t_acc8_wiring.
   * - 21
     - The template's tests missed three of its rules
     - pMOS diffusion 0.12 um below the top edge passed the tests but fails
       pSD.c in a top row; signal metal width and inner wires' side keep-out
       were not tested.
     - minor
     - Tests for the 0.18 um of pMOS diffusion below the top edge, signal
       metal no wider than M1.e's 0.30 um, and the side keep-out of all
       signal metal.
     - tests/test_template.py, test_diffusion_and_metal_keep_off_the_edges,
       test_signal_metal_is_never_wide and
       test_wide_metal_just_past_the_limit_is_found.
   * - 22
     - A measured crossing could lie before the time it was asked after
     - crossing() skipped only segments that ended before 'after', so on
       times 0, 1, 2, 3 and values 0, 0, 1, 1 it returned 1.5 for a crossing
       asked after 1.6.
     - minor
     - The segment that holds 'after' now starts there.
     - tests/test_measure.py, test_crossing_just_before_after_is_not_found and
       test_crossing_exactly_at_after_is_found.
   * - 23
     - The function parser bound & tighter than ^
     - A&B^C was read as (A&B)^C, where Liberty reads A&(B^C), which would
       give xor2_1 and fa_1 wrong arcs and Verilog.
     - breaks a requirement
     - ``^`` now binds tighter than ``&``, and ``&`` tighter than ``|``.
     - tests/test_logic.py, test_xor_binds_tighter_than_and.
   * - 24
     - Some Liberty figures are not simulated again by signoff
     - Its arcs check skips cells with no arc (the tie cells' leakage) and
       compares only the sum of rise_power and fall_power, so a swapped pair
       or a tie cell's leakage a factor of 2 off would pass it.
     - minor
     - Two decks written apart from the characteriser check one point of
       each.
     - tests/test_second_sim.py, tie leakage within 5 % and the inverter's
       rise energy within 5 % and at least 50 % away from fall_power.
   * - 25
     - OpenROAD-flow-scripts cannot build the block without a buffer
     - In the installed flow scripts, resize.tcl calls repair_design and
       cts.tcl calls clock_tree_synthesis with no switch to leave them out.
       On the placed block, repair_design stopped with RSZ-0022 and
       clock_tree_synthesis with RSZ-0110.
     - blocks the first gate
     - The block is built by a Tcl flow of the project's, whose platform files
       keep the flow scripts' file names (:doc:`block`). The plan's platform
       folder was to be a flow-scripts platform, so a fresh review read this
       change and agreed with it.
     - ``make block`` in CI, and signoff's routed check on its GDS.
   * - 26
     - A failed flow step left the last good block for ``signoff run``
     - With an error planted after detailed placement, ``make block`` stopped
       but 3_route.odb, 4_final.odb and 4_final.gds of the run before were
       still in build/block, where [routed] reads them.
     - breaks a requirement
     - Each step removes its own outputs and those of every later step before
       it runs.
     - tests/test_flowstep.py, test_later_files_go_before_the_step_runs and
       test_later_files_go_when_the_step_passes.
   * - 27
     - A route with violations left passed as a good block
     - A core at 0.99 density with no repair iteration left 5 violations, and
       every step still reported success.
     - breaks a requirement
     - The route step fails when the detailed router's report lists any
       violation, and prints the first of them.
     - tests/test_flow.py, test_route_with_violations_left_fails, on a crowded
       core (tests/cases/block_crowded.tcl) that leaves 2 violations.
   * - 28
     - The platform worked only from the project's root
     - Sourced from /tmp, config.tcl looked for lef/rdx12t_site.lef there and
       stopped with ORD-0001.
     - minor
     - The platform finds lef/ and lib/ from its own folder.
     - tests/test_flow.py, test_platform_reads_the_library_from_another_folder.
   * - 29
     - A fixed core would overflow as cells are added
     - The core was 80 sites by 5 rows, and by an estimate of their area the
       instances of xor2_1, fa_1 and detff6_1 would not fit in it.
     - minor
     - The floorplan step sizes the core from the netlist's cell area at a
       set utilisation, in whole sites and rows.
     - ``make block``; tests/test_platform.py,
       test_rows_start_on_whole_sites_and_rows.
   * - 30
     - The platform has no wire RC, and the SDC no clock port
     - ``estimate_parasitics`` warns (EST-0018) that wire capacitance is
       zero, and ``set_input_delay`` on all inputs would cover a clock port.
     - minor
     - The SDC defines clock ``clk`` on its own port, which drives the four
       rdx12t_detff6_1 of the block, and times the other inputs with
       ``all_inputs -no_clocks``. No step uses parasitics yet; the issue that
       adds rdx12t_buf_4 takes up repair_design and clock-tree synthesis with
       the kit's wire RC.
     - The clock port: ``make block`` and the routed check of ``signoff
       run``. The wire RC: not covered yet.
   * - 31
     - The DEF, LEF and stream readers let garbled input through
     - The tests of the block report found 11 cases: a '*' in a wire's first
       point, an unclosed point, a RECT cut short and UNITS with no value
       raised Python errors, a component or net named twice replaced the
       first, a wire going on past a via counted its length on the wrong
       layer, a LEF SIZE in words or a macro ending under another name was
       misread, a tech-LEF via with two cut layers escaped the report's
       error, and KLayout streamed a cut-off DEF and one with an unknown via
       with only warnings.
     - minor
     - Each case is now an error with the file and the item named. The stream
       step reads the DEF with the project's reader before KLayout does.
     - tests/test_defread.py, test_garbled_def_fails and test_wire_past_a_via;
       tests/test_blockreport.py, test_garbled_lef_fails and
       test_garbled_tech_lef_fails; tests/test_stream.py,
       test_def_cut_short_fails and test_unknown_via_fails.
   * - 32
     - The Liberty writer took NaN and infinite table entries
     - A result.json with NaN or Infinity in a delay table (Python's json
       module reads both) passed the writer's check, so the worst of a group
       could come out as nan.
     - minor
     - A table entry that is not a finite number is an error that names the
       session and the table.
     - tests/test_liberty.py,
       test_split_arc_with_a_table_entry_that_is_no_number_fails.
   * - 33
     - The mirror adder does not fold into two device rows a well half on
       Metal1 alone
     - Every arrangement that study/fa_fold.py found routable (1,048 of
       8,160 with one gate a poly column) needs at least 3 Metal1 tracks
       between two device rows of one half. Between the nMOS rows that leaves
       0.15 um for each row, under the 0.30 um of a row with contacts.
     - breaks a plan requirement
     - rdx12t_fa_1 is drawn on one device row a well half, 17 sites wide, and
       the fold stays in signoff/pending. A fold would need poly cuts between
       the rows, Metal2 in the cell or another circuit. The plan now allows
       poly cuts, poly wires and inner Metal2 in folded cells (:doc:`plan`,
       Fold options), and none of them is tried on rdx12t_fa_1 yet.
     - The run of study/fa_fold.py at commit d51e603; tests/test_fa_fold.py
       for its channel track count.
   * - 34
     - A register's leakage read from a transient is up to 27 times its DC
       value
     - The kit register's current read over the last 1 ns of a 5 ns settle
       gave 1.9 to 13.8 nW at the typical corner; ``signoff run`` gave 0.51
       nW for the same states, and two leakage items of the arcs check failed
       at each corner. Nodes behind off switches settle over hundreds of
       nanoseconds.
     - breaks a requirement
     - A transient sets the state, and an operating point started from its
       last node voltages with ``.nodeset`` gives the power.
     - ``signoff run signoff/kitref.toml``, the arcs check's leakage items
       of sg13g2_dfrbpq_1 at both corners.
   * - 35
     - The data capacitance was read over a window cut by a clock edge
     - The idle clock edge of a single-edge register started 25 ps after the
       data ramp began at the least load, so the data's charge was read over
       part of its 31 ps ramp.
     - minor
     - No clock edge starts during the data ramp or the 0.2 ns after it in a
       clock-to-Q table, and the charge is read over that time.
     - ``signoff run signoff/kitref.toml``, capacitance/D at both corners;
       tests/test_register.py, the schedule tests.
   * - 36
     - A slow data ramp in a hold trial went back in time
     - At a 2.5074 ns data slew and 0.0186 ns clock slew the data's move back
       started before its move to the new level had ended, so the PWL times
       fell, and ngspice took it without a message.
     - breaks a requirement
     - The new level starts early enough that it holds for the ample margin
       before the data moves back, whatever its ramp.
     - tests/test_register.py, test_slow_hold_data_reaches_its_new_level and
       test_hold_data_times_increase.
   * - 37
     - A Q that moved before the clock's 50 % point counted as a capture
     - A crossing searched from the start of the clock ramp gave a negative
       clock-to-Q that passed the setup criterion.
     - breaks a requirement
     - Q's crossing is searched only after the clock's own 50 % crossing.
     - tests/test_register.py,
       test_q_that_crossed_before_the_clock_mid_is_no_capture.
   * - 38
     - A stop printed by a failed try judged the next
     - The shared library's printed lines were kept across tries, so a good
       second try would have been read with the first try's 'Timestep too
       small'.
     - minor
     - Each try starts with the printed lines and errors cleared.
     - tests/test_register.py, test_refused_run_leaves_nothing_for_the_next.

Review of the register stage
----------------------------

A fresh review read the plan's Characterisation and Budgets sections and the
register stage, which drives ngspice as a shared library rather than in batch
mode, and ran probes of the kit register in a copy of the project. It
re-checked three hold bounds and three slow-corner setup bounds with sweeps at
1 ps steps, all within 1 ps, and found clock-to-Q smooth near each bound.

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 10 30 30

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - The register stage does not fit its budget
     - The kit register's 14 sessions took about 9.4 CPU minutes for two
       corners, about 0.6 CPU s a transient against the plan's 0.25; three
       registers and the kit's at two corners project to about 56 CPU
       minutes against 24.
     - breaks the 60-minute CI bar
     - The edges that only set the state take the fastest slew, and each
       search starts from its neighbours' bounds (11.3 transients a search).
       The projection is still over the budget, so the row stays with the
       figures measured in CI.
     - :doc:`characterisation`, Budget; .ci/run prints the register stage's
       CPU time, simulated time and transients. Pending row
       plan:budget:register_characterisation.
   * - 40
     - The settle window was fitted on one register
     - A stand-in register with half the kit's output inverter stopped its
       slow-corner session with "Q did not settle at its new level by the
       window's end" at 0.18 pF, with no second try.
     - breaks a requirement
     - A table point that has not settled runs once more at twice the
       window, and the session counts such points (``longer_windows``).
     - tests/test_register.py, test_short_window_runs_once_more_at_twice_its_length
       and test_window_short_at_twice_its_length_fails.
   * - 41
     - A run cannot be repeated after the shared library exits
     - After ngspice calls its exit, every command fails, and a crash of the
       library ends the process, so "run once more" could not happen.
     - minor
     - A library exit ends the session with status 3, and a session whose
       process ended so, or by a signal, is started once more in a new
       process.
     - tests/test_register.py, test_library_exit_is_no_second_run and
       test_session_process_starts_once_more_after_a_crash.
   * - 42
     - A failing trial could not be repeated from its folder
     - The session's log and deck.cir held no stimulus, so the sources of a
       failing trial were lost with the session.
     - minor
     - Each transient's alter lines go into ngspice.log before it runs.
     - The logs of ``make kitref``.
   * - 43
     - A transient has no limit of its own
     - A transient stuck in tiny steps near a metastable point would run
       until CI's own time-out.
     - minor
     - None: limits are by count, and ngspice gives no count of time points
       for a transient. No register transient has run long in the runs so
       far; the longest session took 68 s.
     - Not covered.
   * - 44
     - A register clocked on both edges gets no Liberty
     - The writer stops with an error for any register with two active
       edges, and no pending row said so.
     - minor
     - The writer gives a register clocked on both edges a statetable with
       its edge rows first (:doc:`characterisation`, Registers), and the
       pending row is gone.
     - tests/test_regliberty.py, test_dual_edge_register_has_a_statetable,
       test_statetable_text and test_statetable_of_other_edges_fails; the
       liberty check of ``signoff run``.
   * - 45
     - The kit register's Liberty did not follow the logic module, and two CI
       stages shared a name
     - regliberty imports rdx12t/logic.py, which its make rule did not list,
       and the characterisation and the sign-off of the kit register were
       both printed as stage kitref.
     - minor
     - The rule lists it, and the sign-off stage is kitref-signoff.
     - Makefile and .ci/run.
   * - 46
     - The 1 ps reference of the accuracy study stops at the largest hold
       points
     - At 2.5074 ns data and clock slew ngspice stopped the hold search's 1 ps
       reference with 'Timestep too small' at the tested clock edge, at both
       corners and in both data senses, and a 0.5 ps reference the same way;
       the 20 ps runs of the stage did not stop.
     - minor
     - The study runs a stopped reference again at 2 ps, a tenth of the
       chosen step, and prints each reference's step.
     - study/register_accuracy.py; tests/test_register_accuracy.py,
       test_stopped_reference_runs_again_at_the_finer_step.
   * - 47
     - A search's trials kept the short window after their reference needed
       a longer one
     - Where the ample-margin transient of a grid point settled only at twice
       the settle time, every trial still ran with the usual one, so a slow Q
       read as a failed capture and the bound came out large or the search
       ended in an error.
     - breaks a requirement
     - The trials of a point take the window that its reference needed.
     - tests/test_register.py,
       test_search_trials_take_the_window_of_their_reference, which fails
       without the fix.

Review of the plan's third turn
-------------------------------

The third turn of the plan let folded cells use poly between their rows and
inner Metal2, gave the combinational decks a measured step and a shorter
window, limited the side states of an arc to the inputs of the output's
function, and put measured figures in the budget. One fresh reviewer read the
requirements and the changed plan, with the project's characteriser, Liberty
and platform files (Design review of the rdx12t plan, Review of the third
turn's changes). Its findings 19 to 22 are rows 48 to 51.

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 10 30 30

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 48
     - Inner Metal2 near a row edge meets the supply grid's via pads
     - The Via1 to Via3 stacks that join the Metal1 rails to the Metal4
       straps leave Metal2 pads on the rail, up to its edge 0.22 um into each
       row. An inner wire that ends 0.105 um inside the edge on a track under
       a strap lies 0.005 um from such a pad, under the 0.21 um of M2.b, or
       shorts to a supply.
     - breaks a requirement
     - Inner Metal2 ends at least 0.43 um inside the top and bottom edges,
       the rail's 0.22 um and the 0.21 um of M2.b (:doc:`plan`, Fold
       options).
     - Not built yet: no cell draws Metal2 yet. Pending rows
       plan:layout:rdx12t_fa_1_fold and plan:cell:rdx12t_detff6_1.
   * - 49
     - The shorter window was fitted on two cells only
     - The sum of rdx12t_faclr_1 rises through two pMOS in series. At the
       slow corner and 0.3 pF it takes about 9 ns to settle within 1 % of
       its rail, against a window of 7.6 ns, so the check at the window's end
       fails the session and CI.
     - breaks a requirement
     - A point that has not crossed its last threshold and settled by its
       window's end runs once more at twice its stop time before it is an
       error, and each rerun is recorded in the session's result.
     - tests/test_characterise.py,
       test_point_settling_past_its_window_runs_once_more and
       test_point_settling_past_twice_its_window_fails.
   * - 50
     - The budget does not fit two cores
     - The last run's 42 CPU minutes in 9.7 minutes of wall time on 8 cores
       put about 5 minutes in serial stages, so the 118 CPU minutes of the
       budget take about 61.5 minutes on two cores. The budget also left out
       the macro's add sequence at two corners in ``signoff run`` and counted
       1 ps reference runs in the register stage.
     - breaks the budget
     - The total is held to 105 CPU minutes (:doc:`plan`, Characterisation
       budget). Reference runs are studies under ``make study`` and never a
       stage of CI. The combinational stage runs at a maximum step that
       follows the load, with a shorter window. In CI it
       took 582.5 CPU s for both corners, 0.35 of the former deck's, and
       every planned combinational cell projects to about 25.6 CPU minutes.
     - study/char_settings.py (``make study``); :doc:`characterisation`,
       Deck settings; .ci/run prints each stage's CPU and wall time.
   * - 51
     - An input outside the function floats in its arcs
     - The decks tied ports outside an arc's side state to ground through
       1 Tohm, so CLR floated in every carry session of rdx12t_faclr_1, at a
       level set by the models' gate tunnelling.
     - minor
     - Every input has a source in every arc session. An input that the
       output's function does not name adds no session and no when term, and
       is held at the level that the cell states for it (CLR = 0 for
       rdx12t_faclr_1).
     - tests/test_characterise.py,
       test_input_outside_the_function_is_held_at_its_level,
       test_input_outside_the_function_without_a_level_fails and
       test_garbled_level_fails.

The review found no fault in the name rdx12t_faclr_1 or in its count of about
45 sessions a corner.

Review of the combinational deck
--------------------------------

A fresh review read the changes to the combinational characteriser, its
tests and the settings study after commit bf66f44, with the plan's
Characterisation and Budgets sections, and ran probes in a copy of the
project: single sessions with a shortened window, a stand-in ngspice that
stops, and stand-in cells with held and unnamed inputs. It did not run the
whole study, the library characterisation or CI.

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 10 30 30

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 52
     - The committed chapter described the former deck
     - At commit 4ccf0ad the characterisation chapter still gave a 5 ps step
       and a window of 1 ns + 40 ns/pF, and the plan pointed at a Deck
       settings section that was not committed.
     - breaks a requirement
     - The chapter, the review rows and the study's report are committed
       with the change.
     - doc/characterisation.rst, Sessions and Deck settings.
   * - 53
     - The chapter gave a wrong step for the points past the bounds
     - It said that the failing points of the 10, 20, 20, 20, 20 ps setting
       took a 10 ps step at 0.039 pF, where that setting takes 20 ps, and
       gave the transition error as a length.
     - minor
     - Corrected.
     - doc/characterisation.rst, Deck settings.
   * - 54
     - A point that runs a second time integrates over a longer window
     - Its energy runs to the doubled stop time. In a probe on rdx12t_xor2_1
       with the window cut to 0.4 ns + 12 ns/pF, 14 points ran a second time,
       and their energies were 0.013 to 0.051 fJ higher than a single run's,
       a small step within the energy table.
     - minor
     - None in the measurement: the step is a fifth of the 0.25 fJ that the
       shorter window itself moves, and ending such a point's integral before
       its output has settled would lose more. The chapter states the energy
       window of such a point, and the result records each longer stop time.
     - doc/characterisation.rst, Sessions; tests/test_characterise.py,
       test_point_settling_past_its_window_runs_once_more.
   * - 55
     - An input that no function names passed the characteriser
     - A cell with A, EN (held at 1) and Y = !A got sessions with EN held,
       and the Liberty writer then stopped because no session drove EN. A
       level of 7 on an input that every function names was never checked.
     - minor
     - The characteriser checks the level of every pin, refuses a level on
       an output, and stops on an input that no output's function names.
     - tests/test_characterise.py,
       test_input_that_no_function_names_fails,
       test_level_on_an_input_that_every_function_names_is_checked and
       test_level_on_an_output_fails.
   * - 56
     - The study chose by a noisy CPU reading
     - Over three runs the chosen setting cost 0.30 to 0.38 of the former
       deck's CPU, a spread wider than the gap to the next passing setting
       (0.35), and the study never checked that its choice was the
       characteriser's deck.
     - minor
     - The study counts the time points that each session wrote and chooses
       by them, and fails when its choice is not ``DECK``.
     - tests/test_char_settings.py; the study's run at commit 43f57d8.
   * - 57
     - The tests did not reach the edges of the retry
     - No test made the second run stop, put a point just inside or just
       past the doubled stop time, or showed that an output off its rail
       before the edge fails without a second run; a deck accepted an
       infinite step.
     - minor
     - Tests added, and a deck's steps and window must be finite. Stale
       files of an earlier second run are removed before a session, and the
       error of a stopped run names its deck.
     - tests/test_characterise.py,
       test_point_settling_just_inside_twice_its_window_passes,
       test_point_settling_past_twice_its_window_fails,
       test_rerun_that_stops_is_tried_twice_then_fails,
       test_output_off_its_rail_before_the_edge_fails_without_a_rerun,
       test_stale_rerun_files_go_before_a_session and
       test_deck_with_a_step_or_window_that_is_no_number_fails.

The review found the rerun path, the held inputs and the session counts as
the plan describes them, and every figure of the study's report in the
chapter's tables.

Dual-edge register
------------------

Building rdx12t_detff6_1 raised the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 20 30 10 30 25

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 58
     - Widths chosen without wiring fail on the layout
     - The schematic's widths gave a worst clock-to-Q of 493 ps at the slow
       corner. Extracted from the unfolded layout, the same widths took
       716 ps, with gaps of -78 and +86 ps against the 40 ps bound, because
       ck, ckb, dn and x run across the cell.
     - breaks a requirement
     - A second sizing stage draws, extracts and measures each candidate,
       and widens the second clock inverter, the multiplexer and the output
       buffer (:doc:`detff`, Sizing on the extracted layout).
     - study/detff_layout_sizing.py, its run at 6d23342 on an uncommitted
       tree; tests/test_detff_layout_sizing.py.
   * - 59
     - The register is not folded
     - The plan folds a 30-transistor register into two device rows a well
       half. No folded layout was drawn, and the unfolded cell is 23 sites
       wide. With the first stage's widths its extraction draws 2.2 times the
       effective clock capacitance of its schematic at the typical corner
       (20.61 against 9.31 fF).
     - breaks a requirement
     - None yet. The cell ships unfolded, drawn by
       ``rdx12t/detff_unfolded.py``, and pending row
       plan:layout:rdx12t_detff6_1_fold holds the fold.
     - signoff/pending.
   * - 60
     - A planted fault's build reran the characterisation
     - The timing_type fault built with ``make lib``, and in signoff's copy
       of the project make took the stored sessions for stale and ran the
       combinational sessions again one at a time, past ten minutes.
     - minor
     - The fault's build runs the Liberty writer alone
       (tests/faults/write_lib.sh) and copies its output over lib/.
     - The faults check of ``signoff run``, 3 of 3 in about 20 s.
   * - 61
     - signoff does not catch swapped clock edges in a register's specify
       block
     - Its liberty check passed, 84 of 84 items, a copy of
       verilog/rdx12t_detff6_1.v whose posedge and negedge delay paths and
       whose posedge and negedge ``$setuphold`` values on D rising were
       swapped, since each value still lies within its tables' range.
     - minor
     - Pending row plan:tool:register_specify_edges. The model writer's test
       compares every specify line of a register, edge by edge, with the
       entries of a Liberty written for the test, and stands in.
     - tests/test_verilog.py, test_register_specify_of_each_clock_edge.
   * - 62
     - The register's pins are off the pin tracks
     - The unfolded layout routes its band on nine tracks of its own at a
       0.37 um pitch, and the CLK and D bars lie at y = 2.02 and 2.76 um,
       so no Via1 lands on a pin track of the template. Moving the tracks
       onto the pin grid pushes the highest past Cnt.e of the pMOS.
     - minor
     - None yet. The router reached the pins in the routed block; pending
       row plan:template:rdx12t_detff6_1_pins holds the rule.
     - tests/test_template.py, test_every_pin_has_metal2_access, a listed
       miss for rdx12t_detff6_1.
   * - 63
     - The unfolded register endangers the clock power target
     - The extracted cell draws an effective clock capacitance of 23.73 fF
       at the typical corner (``study/detff_layout_sizing.txt``). The
       clock_power_det row bounds the DET macro at half rate to 0.75 of the
       single-edge macro at full rate. Counting the registers' clock load
       alone, it holds only if rdx12t_dff_1 draws at least
       23.73 / (2 x 0.75) = 15.8 fF.
     - breaks a requirement
     - None yet. The fold, which shortens ck and ckb, is the remedy; the
       figure is checked first when rdx12t_dff_1 is sized, and the
       clock_power_det pending row says so.
     - signoff/pending; the pclk bench, when built.
   * - 64
     - Hold grows with the clock slew
     - Between ckb falling below Vtn and ck passing VDD - abs(Vtp), the pMOS
       halves of a latch gate and of the multiplexer are on together.
       hold_rising on D falling is +170 ps at a 0.51636 ns clock slew
       (typical corner; the kit register's Liberty gives +70 ps) and +628 ps
       at 2.5074 ns at the slow corner.
     - minor
     - None needed: the Liberty carries it, the arcs check of ``signoff
       run`` works the cell at each bound and disturbs it 30 % short, and
       the least clock-to-Q at each clock slew exceeds the hold.
     - The arcs check; :doc:`detff`, Operation.
   * - 65
     - Both adder outputs' power groups held a shared edge's whole energy
     - B falling, A = 1, CI = 0: the groups added 58.12 fJ, the cell 29.67 fJ.
     - breaks a requirement
     - Each group keeps its energy less half its 0.001 pF energy.
     - tests/test_second_sim.py
   * - 66
     - Register setup tables missed a register that held its data
     - Slow corner, setup_falling, D rising after D held 0: at the
       table's 53.1 ps clock-to-Q grew 11.4 %.
     - breaks a requirement
     - Each session starts from a two-edge history's node voltages.
     - tests/test_second_sim.py, both moved setup tables
   * - 67
     - Adder power groups held the mean of two side states
     - Typical corner, A rising, B = 0, CI = 1, 0.6408 ns, 0.108 pF on
       each output: the groups added 11.87 fJ, the cell 10.69 fJ.
     - breaks a requirement
     - One internal_power group for each side state, with its ``when``.
     - tests/test_second_sim.py, 96 shared-edge cases
