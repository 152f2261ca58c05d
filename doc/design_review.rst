Design review findings
======================

The plan had one review before any design work and a second one, of the plan and the
specification, later. This table keeps each finding with its failing case, its severity, the
fix, and the test or run that covers it. "Not built yet" marks a fix whose part does not exist
yet; that part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``alter`` wrote the shift over the kit's own ``delvto``, which lost a third of the ageing
     - high
     - Every path sets the fresh ``delvto`` plus the shift
     - ``test_each_pmos_width_reads_back_fresh_plus_dvt`` on one PMOS of each width, fresh and
       aged; ``test_a_zero_shift_by_alter_reproduces_the_fresh_value`` at one CLK to Q point;
       ``test_overwrite_delvto_fails_the_read_back``, which applies the fault
       ``overwrite_delvto`` to a copy, and signoff's ``faults`` check on ``signoff/sample.toml``,
       which plants it for the read-back test. A zero shift is not yet held to every value of a
       library, and ``signoff/pending`` lists that
   * - 2
     - The plain netlist missed the kit's tables by about 37 % at the median in the reviewers'
       runs
     - high
     - Every corner runs on the capacitance-only extraction; the plain netlist gives a separate
       library for the 25 % check
     - signoff ``reference`` on ``signoff/sample.toml`` (extraction). In the CI sample run that
       the report Fresh libraries against the kit's tables names, the plain library is 22.6 %
       from the kit's delays and slews at the median, within 25 %, and 32.0 % from its
       constraints, past 25 %, so the study leaves it out and ``signoff/pending`` lists it
   * - 3
     - A failed ``alter`` is silent, and the extraction renames devices
     - high
     - Any ``Error`` line fails the job; shift tables carry each device's type, nets and size;
       each altered parameter is read back
     - ``tests/test_jobs.py`` for the ``Error`` line; ``test_a_plain_table_on_the_extraction_fails``
       and ``test_a_misspelled_instance_fails_the_job`` for the tables; the read-back test of
       finding 1
   * - 4
     - Ten years of ageing moved a delay by less than the 5 % bound, so an unaged library passed
     - high
     - A change check and a direction check
     - The change check and the direction check of ``make check`` on tt_100C_1v80_vth_10y in
       CI, with ``tests/test_change.py`` and ``tests/test_direction.py``. signoff's ``faults``
       check plants ``flip_vth_sign``, which the direction check catches, and ``no_shift``,
       which the change check catches once the aged library is built again without its shift.
       The report Ageing checks gives both checks at each aged corner
   * - 5
     - min_pulse_width had no bracket at the 0.5 and 1.5 ns slews
     - high
     - Pulses keep full-swing edges; the search starts at the full ramp, which is written as the
       floor where the cell works there
     - ``test_ramp_floor_at_the_slowest_slew`` on CLK high, CLK low and RESET_B low
   * - 6
     - dfbbp_1 has side states in which the output never switches
     - medium
     - States come from the ``ff`` group with ``clear_preset_var1``; only switching states are
       kept; a failed measure in a switching state fails the job
     - ``test_a_state_that_does_not_switch_is_left_out`` and
       ``test_a_state_that_does_not_switch_is_refused``
   * - 7
     - Fresh corners had no netlists, so they could not be checked
     - medium
     - Every corner gets a netlist, the fresh ones unshifted
     - ``test_a_fresh_corner_netlist_reproduces_the_source`` to the last digit of CLK to Q, and
       ``test_an_aged_shift_is_slower_and_the_same_by_both_paths``. The study writes a corner
       netlist on shifted copies for every corner, fresh ones with ``dvt = 0`` and ``mu = 1``,
       and signoff signs off each fresh and aged library of the CI sample on its own
   * - 8
     - The study needed 27 to 73 core-hours against 8, by the reviewers' count
     - high
     - Two lifetimes, a step cap, both criteria on one trial sequence, a budget counted before
       a study starts, runs resumable by job
     - The count printed by ``make study``; the core-minutes in the report Fresh libraries
       against the kit's tables; ``make bench``, whose report Benchmarks
       gives dfrtp_1 at tt_025C_1v80 11.5 core-minutes against 15 on the kit's grids, and the
       in-deck bisection 2.4 times faster than a new deck for every step. On the refined
       constraint grids its six two-axis tables alone took 37.3 core-minutes in the last round of
       the refinement run that the report Constraint grid refinement names, which
       ``signoff/pending`` lists
   * - 9
     - CI could not hold a committed 17-corner set
     - high
     - Only a fixed sample is committed under ``lib/`` and rebuilt in CI
     - ``signoff/sample.toml`` with ``[[rebuilt]]`` in ``.ci/run``
   * - 10
     - The committed libraries were bulk results
     - medium
     - As finding 9
     - The sample of one cell at two corners is about 40 kB
   * - 11
     - The time-step rule failed its own convergence test
     - medium
     - The cap is the smaller of 1/20 of the fastest edge and 5 ps
     - ``test_step_cap_converges`` on all three delay arcs. The fastest edge includes the output
       edge, and the decks integrate with the trapezoidal rule, since the gear rule at 5 ps
       missed the test at the 1.5 ns ramp and the largest load
   * - 12
     - A cold search took more transients than budgeted
     - medium
     - 17 trials plus the reference from cold, 10 from a warm bracket
     - ``tests/test_search.py`` for the stop and the step limit. Not met yet: the three cold
       points of the benchmark report took 23, 27 and 24 transients against 22, and
       ``signoff/pending`` lists the budget

First review, second round
--------------------------

The second round of the first review read the two-history rule and the work items of the
reset-tree design and the next two cells.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Searching every state again from a clocked start would double the constraint work
     - high
     - The clocked history is tried like a second state: one trial at the first history's
       limit at each table corner, a search only where it fails
     - The cost table of the report Fresh libraries against the kit's tables
   * - 14
     - OpenSTA reports neither the clear path nor the reset pulse width
     - high
     - The timing script enables preset and clear arcs; the RESET_B pulse width stays with the
       own constraint checks
     - The fixed path from ``rst_n`` through ``sync_first_reg/RESET_B`` in the timed-path
       check, and ``test_a_pulse_width_report_without_its_note_fails``
   * - 15
     - The pulse-width tables bend between their first two points
     - high
     - Each pulse-width table gains a grid point where the cell's limit meets the floor
     - ``test_pulse_width_between_the_first_two_slews``, and the pulse-width points of the
       unseen-point check in ``make check``
   * - 16
     - The path gate could time the wrong library, and the plain library would be played back
       on the extraction
     - medium
     - The timing script reads the written library alone, since OpenSTA 3.1.0 takes a cell's
       tables from the last library that defines it even where it links the cell to the first,
       and checks each instance's library; the plain library has its own name and netlist
       folder
     - ``test_a_path_timed_with_other_tables_fails``, which also holds each looked-up value to
       the written table within 0.1 ps
   * - 17
     - The reset-tree design could not switch its register-to-register path
     - medium
     - An eight-bit serial-in shift register whose input toggles every cycle after the reset
     - ``test_a_path_that_does_not_switch_fails``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A constraint table could hold the easier state's limit, such as the RESET_B low pulse
       from CLK = 0 where the CLK = 1 state needs more
     - high
     - Every state and stored value is searched at the table's corners, and the worst states
       at every point
     - ``test_dfrtp_states``, and the section States at the corners of the report Fresh
       libraries against the kit's tables. In the study run that it names, the RESET_B low
       pulse at the 0.01 ns slew needs 181.0 ps from CLK = 0 and 305.8 ps from CLK = 1
   * - 2
     - The pushout criterion passed a reset pulse that moved Q on time and let it fall back
     - high
     - A pushout trial passes only if the output also settles at its expected level
     - ``test_limits_in_both_orders`` with the pass-fail limit above the pushout limit. In the
       study run of commit 1c20466, the search from CLK = 1 and D = 1 tried reset pulses from
       181.0 to 305.6 ps that moved Q with the reference delay of 159.5 ps and let it return
       high; each failed for not settling
   * - 3
     - The unseen points would choose the constraint grid that they judge
     - medium
     - Refine the grid with a separate set of points; keep the gate's points off every grid
       value, one in every interval
     - ``make refine`` probes a third of the way into each interval, never at a midpoint, and
       ``tests/test_refine.py``. The gate takes its points from each table's written grid, one
       in every interval of either axis, and no point on a grid value or a refinement probe:
       the tests of ``gate_points`` in ``tests/test_unseen.py`` on a 5 x 5, a 5 x 4 and a
       one-axis grid, and the gate on the CI sample in ``make check``
   * - 4
     - The pooled constraint median passes with 57 % of its entries from setup and hold alone,
       by the second review's count over the six cells
     - high
     - An own gate holds each constraint class to 25 %
     - ``make check`` in CI
   * - 5
     - The strict direction check would reject a correct static-workload library
     - medium
     - On static corners, check an arc whose pull-up PMOS is stressed while parked; the
       direction check takes CLK to Q fall there, and judges only the PMOS sizes that the
       workload shifts
     - ``test_a_static_corner_takes_clk_to_q_fall`` and
       ``test_an_unshifted_pmos_is_not_judged_and_a_table_that_shifts_none_fails``; the
       direction check on tt_100C_1v80_static_1y and tt_100C_1v80_static_10y in ``make study``,
       whose results the report Ageing checks gives

Review of the first landing
---------------------------

A review of the landed characterisation of dfrtp_1 at tt_025C_1v80 read the written tables, the
own checks and the first-use path.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The pulse-width tables bend between their first two slews, where the cell's own limit
       meets the ramp floor. On the kit's three slews the CLK ``fall_constraint`` table
       interpolated 0.536 ns at 0.255 ns, where a direct run stops at the floor, 0.425 ns, a
       26 % miss. Halving the interval does not cure it
     - high
     - Each pulse-width table gains a grid point at the least slew where the cell works at its
       floor, found by a bend search; the kit comparison reads the kit's grid points only
     - ``test_pulse_width_between_the_first_two_slews``, a direct run at 0.255 ns from every
       state of the three tables against the committed sample; ``tests/test_bend.py`` for the
       bend search's stop, step limit and reader
   * - 2
     - The pushout limit was fixed at 10 % and never read from the kit
     - medium
     - Each constraint arc takes the ``violation_delay_degrade_pct`` of its kit group, and a
       group without one fails the plan
     - ``test_pushout_limit_comes_from_the_kit_group`` on a case with 20 %, and
       ``test_a_group_without_a_pushout_limit_fails``. The sample's decks were unchanged, since
       every job of the sample was taken from the cache of the run before the change
   * - 3
     - The own checks that decide CI had no tests
     - medium
     - Short tests of the comparison, the class medians and the pending list
     - ``tests/test_compare.py`` and ``tests/test_checks.py``
   * - 4
     - The pending list held parts but no unbuilt checks, reports or budgets
     - medium
     - Every part of the specification and the architecture that is not built yet has a row,
       and no accuracy gate has one
     - ``test_the_project_pending_list_reads`` and ``make check`` in CI
   * - 5
     - A new user could not run one cell or corner, a bad setting ended in a traceback, and an
       interrupt took minutes to stop
     - low
     - ``--cell`` and ``--corner``, one-line errors before any job starts, an interrupt that
       kills the pool and keeps every finished job
     - ``tests/test_cli.py`` and ``tests/test_jobs.py``

Third review
------------

The third review read the plan's change for refinement to the bound, gate points on the
written grid and the plain library by arc.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - An aged corner that took every grid of its fresh base corner would keep the fresh bend
       of each pulse-width table, so the change check would see a library change of 2.6 ps
       where the direct change is zero
     - high
     - An aged corner takes only the two-axis grids of its base corner, and each pulse-width
       table takes its bend from the corner's own run
     - ``test_one_axis_grids_are_not_taken_from_the_base_corner`` and the change check on
       tt_100C_1v80_vth_10y in CI, where every pulse-width point above its bend sits on the ramp
       floor with no change in both the libraries and the direct runs. The CLK
       ``fall_constraint`` table is left out of every aged library by its gate (Later finding
       4), so the change check does not judge it
   * - 19
     - Refinement could converge while the gate failed at cell centres, where the curvatures of
       both axes add, and rounds that probed only new intervals left old intervals on a new
       grid line unprobed
     - high
     - One probe inside every grid cell at a third of both axes, and every interval of a new
       grid line probed in the next round
     - ``test_the_first_round_probes_every_interval_and_cell``,
       ``test_a_later_round_probes_only_beside_new_values`` and
       ``test_a_cell_probe_that_alone_misses_joins_the_axis_whose_edges_missed_more``; the
       rounds of the report Constraint grid refinement and the gate on the CI sample
   * - 20
     - Gate points on both diagonals beside the kit's points would take about 80 searches a
       corner and push the two-core CI past its limit
     - high
     - One wrapped diagonal beside the kit's points, a CI budget written line by line from
       measured costs, and ``make refine`` printing the CI time that its grids imply
     - The CI budget of the report Benchmarks, from the two-core CI
       run that it names
   * - 21
     - The whole-study budget of 16 core-hours was about a third of what the refined grids and
       the gate need
     - medium
     - 15 core-minutes a cell-corner for the characterisation and 5 for its unseen points,
       about 40 core-hours for the study, with refinement rounds counted on top
     - The searches and CI budget of the report Benchmarks;
       ``signoff/pending`` lists each budget that is not met

Fourth review
-------------

The fourth review read the leave-out rule by the whole bound, the history-switch value,
coarse-to-fine searches with shared references and narrow aged brackets, new budgets, the
cells section for dfbbp_1, dlrtp_2 and sdfrtp_1, and the SRAM cut. This table keeps the
findings that the refinement and the gate answer. The others belong to parts that are not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - At the search cost of commit c4b9ab1 the tables that the refinement left out would, once
       written, take the CI sample past its two-core budget. The review recounted about 61
       minutes against 45, and the aged corner can't fall far below its base corner, since its
       delay, pulse-width, capacitance and leakage runs cost the same
     - high
     - The aged corner is at most its base corner's cost. An aged table's kit points start 50 ps
       either side of the fresh value and every other point 3 ps either side of the fresh value
       plus the interpolated ageing change
     - ``test_an_added_point_starts_from_the_fresh_value_and_the_interpolated_change`` and
       ``test_each_pass_of_an_aged_corner_starts_from_the_fresh_tables``; the CI budget of the report Benchmarks, from the clean-clone two-core CI
       run that it names
   * - 25
     - A table written with a last-round probe between half and the whole bound could hide a
       miss from the gate, because bilinear error grows by 9/8 from a third of an interval to
       its middle. The cell of such a probe of hold on a falling D at tt_025C_1v80 held no
       gate point
     - high
     - The refinement writes, as ``gate`` rows, the centre of each such cell probe's cell and
       the midpoint of each such edge probe's interval, and the gate judges the table there
       too. The unseen-point report lists them apart
     - ``test_the_further_gate_points_of_a_written_table``,
       ``test_a_table_is_left_out_only_past_the_whole_bound_in_both_orders``,
       ``test_direct_limits_judges_the_further_points_apart`` and
       ``test_the_gate_records_and_reports_the_further_points_apart``
   * - 28
     - With setup on a rising D of dfrtp_1 written at tt_100C_1v80, the diagonal centre
       (0.137, 0.137) ns coincided with the probe a third of the way into (0.0644, 0.2822),
       an interval of an earlier round, and the study stopped
     - high
     - Such a centre moves within its interval to 0.45 of it, then 0.55, 0.4 and 0.6, and
       takes the first that lands on nothing. A centre on which all four land fails
     - ``test_a_diagonal_centre_on_an_earlier_probe_moves_on_each_axis`` on that grid, and
       ``test_a_centre_fails_where_every_share_lands``

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Every trial started from the operating point of its state, which a clocked cell never
       reaches, since an undriven node keeps the charge of the last clock edge. In the CI sample
       run that the report Fresh libraries against the kit's tables names, the clocked history
       raises setup on a falling D by 16 to 24 ps, hold on a falling D by 6 to 24 ps and
       recovery by up to 30 ps. At the 0.01 ns slews setup on a falling D was written 95.9 ps,
       where a cell that has just clocked Q high needs 112.2 ps
     - high
     - Every state is tried from two histories, parked at its operating point and clocked from
       the end of a preamble that has just clocked its value in, as a second state is; each
       table takes the larger requirement and each delay the slower history
     - ``test_setup_on_a_falling_d_from_each_history``,
       ``test_a_clocked_start_agrees_with_its_preamble_run_in_the_trial``,
       ``test_a_clocked_preamble_that_misses_its_state_fails`` and
       ``test_the_larger_history_wins_in_both_orders``; the section States at the corners of
       the report Fresh libraries against the kit's tables
   * - 2
     - The constraint decks took the delay decks' step cap of 1/20 of the fastest edge, 0.83 ps
       at the 0.01 ns ramp, so a second history would have taken dfrtp_1 past its budget of 15
       core-minutes
     - medium
     - Constraint and bend decks cap the step at 3 ps, the largest cap that moves no corner
       result by more than the search's 0.2 ps stop against a cap five times finer
     - ``test_constraint_step_cap_converges`` and the report Step cap of the constraint decks

   * - 3
     - Refined to the plan's limits of 4 rounds, 9 values an axis and half of the unseen-point
       bound, five of the six two-axis constraint tables of dfrtp_1 still miss at both fresh
       corners, all but removal. The CLK axis fills its 9 values in the second round, and in
       the last round setup on a rising D misses by 2.34 ps against 1.11 ps at (0.1007, 0.01)
       ns and recovery by 4.49 ps against 1.50 ps at (0.3548, 1.0555) ns at tt_025C_1v80. At
       the whole bound only those two tables have a last-round probe past it, one each.
       Characterised in full, the refined grids would also take the two-core CI to about 52
       minutes, on the estimate of ``make refine`` with the costs of the CI run of aeb4f69
     - high
     - The refinement leaves a table out only where a probe that still judges its final grid
       misses the whole bound, hands a cell probe whose axis is full to the other axis, and
       adds the slew where the worst history switches (Fourth review). In its run of commit
       9af94cb setup on a rising D at tt_025C_1v80 and recovery at both fresh corners are
       still left out, at 1.01 and 1.06 of the whole bound, and ``signoff/pending`` lists each
     - ``test_a_table_is_left_out_only_past_the_whole_bound_in_both_orders``,
       ``test_a_full_axis_hands_a_cell_probe_to_the_other`` and
       ``test_the_history_switch_is_found_within_a_hundredth_of_its_interval``; the report
       Constraint grid refinement and its refinement run
   * - 4
     - A one-axis pulse-width table curves between its first slew and its bend, where no
       refinement probes it. At tt_025C_1v80 the CLK ``fall_constraint`` table misses its new
       gate point at 0.0993 ns by 16.5 ps against 13.0 ps. At tt_100C_1v80 it passes at 0.99 of
       its bound, and every aged corner leaves it out, tt_100C_1v80_vth_10y by 13.31 ps against
       12.69 ps at 0.09405 ns
     - medium
     - The refinement probes each pulse-width table a third of the way into each interval beside
       its bend and adds the slews that miss, as on a two-axis table. A refined pulse-width grid
       holds no bend, so each corner adds the bend of its own run
     - ``test_a_pulse_width_table_is_probed_beside_its_bend``; the unseen-point gate on the CI
       sample and the report Constraints at the unseen points
   * - 5
     - A search's warm pass-fail trial could land between the ends of its finished pushout
       bracket, pass there below the written value and so have the search refused as not
       monotonic. The first study of tt_100C_1v80_static_1y stopped on removal at grid point
       (3, 2) this way, with passing trials at 550.60 and 550.70 ps above a failing one at
       550.54 ps
     - medium
     - The search tries a warm pass-fail trial only below its pushout bracket, which is already
       narrower than the pass-fail stop
     - ``test_a_warm_pass_fail_trial_stays_below_the_pushout_bracket``, which fails on the
       search as it was; the study of every aged corner since
   * - 6
     - The arc plan passed over a kit timing group whose type it does not build, so a
       misspelt ``recovery_falling`` in a new cell was found only when the Liberty writer
       refused the cell after its whole characterisation
     - low
     - The plan refuses such a group before the first job and names the types that it builds
     - ``test_the_plan_refuses_a_group_of_an_unknown_timing_type``
   * - 7
     - Nothing tied a cell's workloads to its ``ff`` group, so a dfrtn_1 workload that rested
       CLK_N at 0 would have been read and its stress duties taken on the wrong clock level
     - medium
     - Each workload is held to the ``ff`` group before the stress analysis runs. The clock
       must rest where ``clocked_on`` is false and the clear and preset must stand released
     - ``test_each_workload_agrees_with_the_kits_ff_group`` and
       ``test_a_workload_against_the_kits_ff_group_fails``
   * - 8
     - The trial windows were fixed at 0.6 ns for every cell. The output of dfstp_4 crosses
       its middle about 570 ps after the clock at tt_025C_1v80 in the study of commit 5dc8b55.
       In the studies of commit 73ecc13 at tt_100C_1v80_vthmu_1y the
       reference trial of setup on a rising D ended before the output settled, and at
       tt_100C_1v80_vthmu_10y a delay trial of CLK to Q rise ended before the output crossed
       its middle, so both studies stopped. At tt_025C_1v80 the longer window of commit 5dc8b55
       moved the written tables of dfstp_4 by at most 0.24 ps, in removal, against a trial study
       with the fixed window from a working copy of commit f42bb08 that listed dfstp_4 as built
     - high
     - The characteriser probes each delay arc's first point with a 4 ns window and runs every
       later trial for at least 1.25 times the largest delay plus slew. dfrtp_1 and dfrtn_1
       keep the default windows, so their runs are unchanged
     - ``test_the_four_times_output_lengthens_the_trial_window``,
       ``test_a_floor_just_past_the_default_window_lengthens_every_trial`` and the study of
       every corner since
   * - 9
     - The study now leaves out of an aged library each table that misses the change check.
       A shift that never reaches the characteriser makes every table miss, so the study
       writes a library with no constraint table of the cell instead of stopping. In a run
       of the ``no_shift`` fault on a copy of commit f839ad4, the unseen-point gate left removal
       out at 31.69 ps against 30.97 ps and the change step left out the three pulse-width
       tables
     - medium
     - The change check fails a cell with no judged point, and the direction check fails a
       clock to Q that is not slower aged. The ``no_shift`` fault row now expects the change check's
       message that no point is judged
     - The ``no_shift`` row of ``signoff/sample.toml``
   * - 10
     - In the refinement run of commit 9af94cb the recovery grid of dfrtp_1 at tt_025C_1v80
       reached 10 values on its CLK axis, past the limit of 9. The history switch added 0.5638
       ns in the second round while missed probes filled the same axis, and neither step
       counted the other's value
     - low
     - A history switch value is counted against the axis limit before the probes' slews are
       added. The table is left out past the whole bound, so no library holds that grid, and
       the next refinement run of dfrtp_1 gives it again within the limit
     - ``test_a_history_switch_value_counts_against_the_axis_limit``
   * - 11
     - Every job's cache key held the project's root through the netlist path in its deck.
       Sign-off plants each fault in a copy of the project and its build, so in the clean-clone
       CI of commit 092a1e1 the copy's clean run of ``python -m aver change`` ran all 226 of its
       jobs again, 26.7 core-minutes, although the copied build held every one, and the sign-off
       stage took 20.1 minutes on two cores
     - medium
     - The key names every path under the project's root relative to it, and the file contents
       of each input as before
     - ``test_a_key_is_the_same_wherever_the_project_lies``
   * - 12
     - A warm pass-fail search tried its lower trial only where no failing trial was known, and
       climbed from the highest failing one. The pushout bracket of an aged corner's kit point
       starts 50 ps either side of the fresh value, and its lower end often does not settle, so
       the climb started tens of ps below an estimate that missed by 0.1 ps. In the CI of commit
       10d01c4 such a search of setup on a falling D took 9 pass-fail trials, and the aged kit
       points took 3.57 on average
     - medium
     - Each warm trial runs where it lies inside the pass-fail bracket, the climb starts only
       from a failing upper trial, and the step down from a passing pair stops above a failing
       trial already held. In the CI of commit 654bd71 the aged kit points took 2.02
     - ``test_a_warm_pass_fail_search_ignores_a_failing_trial_far_below``
   * - 13
     - The first reading of a run's peak memory took the kernel's count from the ``wait4`` call
       that reaps it. That count also holds the memory of the Python process that starts the run,
       which the child shares until it starts ngspice, so in the CI of commit 10d01c4 every run
       of the plain library read 383 MB, and a run of 72 MB read 248 MB inside the tests
     - medium
     - ``spice.run`` reads the run's own high-water mark from ``/proc`` every 0.1 s while it
       runs. A run shorter than that records none
     - ``test_the_peak_memory_of_a_run_agrees_with_its_own_count``, which holds 150 MB in the
       test's own process
   * - 14
     - A pulse-width search assumes that every width above its limit resets the cell. At
       tt_100C_1v80_vth_10y, a RESET_B pulse at a slew of 0.255 ns from CLK=1 D=1 RESET_B=1 Q0=1,
       parked, resets Q at 446 ps and from 496 ps, and in between the outcome turns on differences
       of 5e-18 s in the skews of the trials run before it in the same deck. A search that starts
       below the window finds 445.8 ps, and one that starts above it, as the gate's did once it
       started from the record's gap, finds 495.7 ps. In the CI of commit 82d9fbf and after, the
       gate left that table out of the aged library with an error of -48.48 ps
     - high
     - Not fixed. The table stands in ``signoff/pending`` with its error. A pulse-width limit that
       is written must still be checked for such a window above it, at every corner
     - The row of the table in ``signoff/pending``
   * - 15
     - The clear arc's ``fall_transition`` of dfrtp_1 took the slew of the state slowest in
       delay, 10 % short of the CLK-high state at tt_100C_1v80 in the sample of commit 73064fa
     - high
     - Each delay and transition table takes its own largest state, and the screen carries both
     - ``test_the_clear_fall_transition_holds_every_state``
   * - 16
     - On the kit's 3 x 3 grid, the plain library of commit e909043 wrote setup on a falling D
       at (0.157, 0.0115) ns 16.71 ps above a direct search, against 2.41 ps
     - medium
     - ``make refine-plain`` refines the plain grids on the plain SPICE
     - The plain case in ``tests/cases/probe_points.toml``
   * - 17
     - In the plain build of commit b2e1b05 the setup class passed at 24.5 % with its rising-D
       table at 34.8 %, and signoff found the constraints 26.6 % from the kit
     - medium
     - Each plain table meets its own kit median or is left out
     - ``test_the_study_leaves_out_each_plain_table_that_misses``
