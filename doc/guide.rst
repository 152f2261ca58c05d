User guide
==========

Design
------

A study characterises each cell at each corner and writes one Liberty library per corner. A
fresh corner is a process, voltage and temperature point of the kit, and an aged corner adds an
ageing state to one of them. The characteriser runs the capacitance-only extraction that
``signoff extract`` writes for the cell to ``build/extracted/``, at every corner, and an aged
corner shifts its devices by ``alter``. Each corner also gets its own netlist of the cell in
``build/netlists/<corner>/<cell>.sp``, whose transistors point at shifted copies of the kit's
devices, unshifted at a fresh corner. Signoff and the direct searches of the own checks
simulate that netlist, so they reach the shifted devices by a second path. The device models are the FET models of the kit's combined library for
the corner's process. The decks include only the files that the kit's ``.lib tt`` section lists
for FETs, which keeps each job's model load short; a test checks that they give the same delay as
the whole library to the last digit.

The study builds three cells at every corner.

==========================  ==================  =====================  ==========================
Cell                        Clock               Asynchronous pin       Output
==========================  ==================  =====================  ==========================
sky130_fd_sc_hd__dfrtp_1    CLK, rising edge    RESET_B clears Q       Q, single drive
sky130_fd_sc_hd__dfrtn_1    CLK_N, falling      RESET_B clears Q       Q, single drive
                            edge
sky130_fd_sc_hd__dfstp_4    CLK, rising edge    SET_B presets Q        Q, four-times drive on
                                                                       the kit's larger load grid
==========================  ==================  =====================  ==========================

The arc plan reads each cell's ``ff`` group and timing groups, so the arcs, side states and
stimuli follow the cell's active clock edge and its clear or preset. A timing group whose type
the plan does not build fails the plan before the first job.

The plain check characterises dfrtp_1 at tt_025C_1v80 a second time, on the kit's plain SPICE,
as a library of its own in ``build/lib/plain/``. That netlist has no wiring or junction
capacitance. The copy of the cell's subcircuit in ``build/netlists/plain/`` drops the ``#`` from
the kit's internal node names, since ngspice's ``wrnodev`` leaves such nodes out. The
specification holds this library to 25 % at the kit median for its delays and slews, and again
for its constraints, and ``signoff/plain.toml`` signs it off. Its constraint tables take the grids
that ``make refine-plain`` refines on the plain SPICE, as the section Constraint grid refinement
describes. The study writes the plain library by table. Each constraint table whose error against
the kit's table misses the project's 25 % at the median over the kit's grid points is left out
of it, and ``signoff/pending`` lists it as ``unmet:left_out:plain/<corner>/<cell>/<arc>`` with
its measured median. Each table that stays lies within 25 %, so at the kit's grid points the
median of each class and of all the constraints together stays within 25 % too. The rule is taken table by table, since the
rising and the falling D of setup take different paths through the cell, and on the refined grids
a setup class that passed as a whole held a rising-D table far from the kit's. The unseen-point gate
and the timed-path check then run on the plain library as on the others, and a table that misses
its gate points is left out and listed in the same way. Only where the delays and slews miss
their 25 % is the whole library left out, kept beside its record as
``<corner>.left_out.lib`` for the report and listed as ``plain:liberty:<corner>/present``.

The steps of one cell at one corner are these.

==========================  ===============================================================
Step                        What it does
==========================  ===============================================================
Kit reader                  Reads the shipped library's header, grids, thresholds, driver
                            waveform and the cell's pins, ``ff`` group and timing groups
Arc plan                    Lists each delay and constraint table with every side state in
                            which its test is seen at the output
States                      Runs a short preamble into every state once in each history and
                            keeps its node voltages as ``.nodeset`` or ``.ic`` lines
Delays                      Screens the states and histories of each delay arc at the table's
                            corners and measures, at every point, the largest delay and the
                            largest slew of the states that it carries
Capacitance and leakage     Charge over swing of each input edge in every state; leakage in
                            each state the kit lists
Constraints                 Searches one state at the table's corners, tries every other
                            state and history there, and searches the worst at the inner
                            points and at the bend of each pulse-width table
Liberty writer              Writes the kit's header, templates and cell structure with the
                            measured tables
==========================  ===============================================================

Running a study
---------------

``make study`` runs every cell and corner that ``aver/study.py`` lists as built, and
``CELLS`` and ``CORNERS`` narrow it to some of them. Before it starts it prints the count of
searches and transients and the expected core-hours. Each job is one ngspice run with one thread
in its own folder under ``build/runs/<corner>/<cell>/``. The jobs run on a pool of
``AVER_WORKERS`` threads, each waiting on its own ngspice process, which prints a line per job
and an overall line. A job's records are kept in its ``result.json`` with the hash of its deck,
scripts and netlist, so a second study reruns only the jobs whose inputs changed. The hash names
every path under the project's root relative to that root, so a copy of the project and its
``build/`` folder elsewhere takes the same jobs from the cache. Sign-off plants each fault in
such a copy. Ctrl-C kills
every running ngspice process, keeps the finished jobs for the cache and exits with status 130.

You may run studies of different corners at once, each in its own process with its own
``--corner`` options and ``AVER_WORKERS``. Each corner has its own run folders and library, and
each extraction moves its netlist into place in one rename, so no study finds another's netlist
missing or half written. Let the base corner's study end before any of its aged corners start,
since they read its record.

A job fails, naming its deck and log, when ngspice prints an ``Error`` line, when a measure that
should succeed fails, when a search has no bracket, or when the deck does not reach its end.
Nothing is defaulted.

States
------

A state is the level of every input before the test edges and the value stored in the cell.
The arc plan derives them from the ``ff`` group, ``clear_preset_var1`` included. It keeps a
state only where the test is seen at the output: for a delay, where the output switches in the
table's direction; for a constraint, where passing and failing trials leave the output at
different levels. The output either switches in a passing trial or holds, and that choice sets
the criterion of the search.

Every state is tried from two histories, because a cell that is being clocked is not at the
equilibrium of its state. A node that no transistor drives keeps the charge of the last clock
edge for far longer than a cycle.

=========  ======================================================================================
History    Start of each trial
=========  ======================================================================================
Parked     The operating point of the state, found with ``.nodeset`` lines from a preamble run.
           The cell has stood in the state for a long time, so every node has reached its
           equilibrium
Clocked    The node voltages at the end of a preamble that clocks the stored value in shortly
           before the state stands, given as ``.ic`` lines. The cell is in operation
=========  ======================================================================================

Each preamble starts from an asserted clear, so its own operating point is unique. A parked
preamble loads the stored value with a clock pulse only where it must, and a clocked one always
does, then sets the other inputs and runs 1 ns more. ngspice holds each ``.ic`` node at its
value while it finds the operating point and then releases it, so every device starts in
agreement with the preamble's voltages. This costs nothing per trial. Running the preamble
inside each trial instead would add its 2.25 ns of transient to every trial. A state whose
preamble, in either history, leaves the output off its starting level fails the run.

A state held in clear, such as the starting state of recovery, cannot take a clock pulse that
loads its value. Its clocked preamble loads the value with the clear released and asserts the
clear after the pulse, so the cell starts as one whose reset came between two clock edges.

The histories differ most where the data falls before the clock, and on recovery. A clocked
cell needs more setup there, since the node that the clock pulse left charged has to be pulled
the other way.

A delay arc is screened in every state and history at the four corner points of its table. A
state is carried to the whole table if its delay or its slew is the largest at some corner within
0.1 ps. The kit's delay arcs have no ``when``, so each table must hold for every state that the
arc covers. At each point the delay table takes the largest delay of the carried states and the
transition table the largest slew, each table apart, so the two values may come from different
states. In dfrtp_1 at tt_100C_1v80 the clear arc's delay is largest with CLK low, while Q falls
more slowly with CLK high.

A constraint table holds the largest requirement of all its states and histories, so it never
holds the easier one's limit. One parked state, one whose output switches where there is one, is
searched at the table's corners. Every other state, clocked ones included, then runs one trial
at each of those limits. Where it passes, its own limit is no larger, since a search assumes
that a longer skew never fails where a shorter one passes. Where it fails, it is searched at
that corner too. The states that hold the largest limit at some corner, within 0.2 ps, are
searched at the inner points, and each point takes the largest of them. A kept clocked state
whose parked twin is kept too is searched at the inner points after the twin, from a bracket
around the twin's limits.

Each trial runs for a window after its last edge, 0.6 ns for a constraint and 0.6 ns plus 25 ps
a femtofarad of load for a delay. A cell whose output is slower needs more, since a constraint
trial may push its output out by 10 % and the output must then settle. After the states, the
characteriser therefore probes the first point of every delay arc in each of its states with a
4 ns window. Every later trial of the cell runs for at least 1.25 times the largest delay plus
slew that the probes find. dfrtp_1 and dfrtn_1 stay on the default windows, and dfstp_4, whose
output crosses its middle about 570 ps after the clock, takes about 760 ps at tt_025C_1v80 in
the study run that the report Fresh libraries against the kit's tables names.

Measurements
------------

All edges are straight ramps from the library's ``normalized_driver_waveform``. Delays and
slews use the library's thresholds.

====================  ========================================================================
Measurement           Definition
====================  ========================================================================
Delay                 From the input's 50 % point to the output's 50 % point
Slew                  Between the 20 % and 80 % points, divided by ``slew_derate_from_library``
Setup, recovery       Least time from the constrained edge before the clock edge that passes
Hold, removal         Least time from the clock edge to the constrained edge after it that passes
min_pulse_width       Least width between the 50 % points that passes
Capacitance           Charge from the input's source over one edge at the fourth slew of the
                      delay grid, divided by the supply; the largest over states, rise and
                      fall apart, and their mean
Leakage               Power from all sources at the operating point of the state, with a gmin
                      of 1e-15 S
====================  ========================================================================

A delay deck caps the transient step at the smaller of 5 ps and 1/20 of the fastest full edge of
the run. The output's edge counts, since at a slow input ramp and a small load it is the fastest
one, and the deck takes it from its point with the fastest input at the same load. The decks
integrate with the trapezoidal rule, since with the gear rule at the 5 ps cap the CLK to Q fall
delay at the 1.5 ns ramp and the largest load missed the convergence test. The test prints each
delay and slew against the run with a five times finer cap every time it runs.

A constraint deck, and a bend search, caps the step at 3 ps whatever its ramps. ngspice's error
control still shortens the step on every edge, and each PWL corner is a breakpoint, so the cap
bounds mainly the steps between edges. A search's precision is its 0.2 ps stop, so the cap is
the largest that moves no corner result of any constraint table by more than that against a cap
five times finer. ``make stepcap`` searches the corners of every table of dfrtp_1 at
tt_025C_1v80 from its first switching state in both histories at caps of 10, 5, 4, 3 and 2 ps
and at a fifth of each, and writes ``reports/step_cap.md``. In the run that the report names,
hold and recovery moved by 0.24 ps at 4 ps, and setup, hold and recovery by 0.37 ps at 5 ps. At
3 ps the corner searches took 341 core-seconds, against 1431 at 0.6 ps.
``test_constraint_step_cap_converges`` repeats the comparison at the four corners of setup on D
falling and of recovery every time it runs.

Constraint searches
-------------------

A constraint is searched inside an ngspice ``.control`` loop, with the models loaded once per
job. Each trial applies both criteria to one transient.

============  =============================================================================
Criterion     A trial passes when
============  =============================================================================
Pushout       The output settles at its expected level, and the delay from the reference
              edge grows by no more than ``violation_delay_degrade_pct`` over the delay at a
              skew of 5 ns; where the output should hold, its glitch stays under 10 % of the
              swing
Pass-fail     The output settles at its expected level by the end of the run
============  =============================================================================

The pushout limit is the ``violation_delay_degrade_pct`` of the kit's own timing group of each
constraint, 10 % on every group of dfrtp_1. A constraint group that gives none fails the arc
plan, since no limit is assumed.

A pushout trial must settle too. Without that, a short reset pulse from CLK = 1 that moves Q on
time and lets it fall back would pass, and the search would write a width that does not reset
the cell.

The search first takes the reference trial, then brackets the limit and narrows the bracket to
the pushout limit until it is 0.2 ps wide. It then bisects to the pass-fail limit at 2 ps, inside
the part of its own trials that fail the pushout criterion. The written value is the pushout
limit, and it must lie on the passing side of the pass-fail limit.

Each trial that settles gives a margin, the natural log of its excess over the allowance. The
excess is the delay less the reference delay, against 10 % of the reference delay, or the glitch,
against 10 % of the swing. Near the limit the excess grows about exponentially as the skew shrinks,
so the margin runs close to a straight line in the skew. The search aims each trial where the line
between the margins of the bracket's two ends crosses zero, then moves it 0.3 of the stop, 0.06 ps,
past that point toward the end that moved less recently. The next trial then tends to move that
end, and the bracket closes from both sides. A trial stays at least 5 % of the bracket inside its
ends. The search halves the bracket instead where an end has no margin, as at a trial that does not
settle or a pulse width whose delay does not grow before it fails, and where the last two trials
left the bracket wider than 0.7 of its width before them. In the CI of commit 2bcc209 a warm search
at the inner points took 6.0 transients to its pushout limit, the reference included, where
bisection had taken 8.3 in the CI of commit 51355ab.

The reference delay depends on the load and on the slew of the pin whose edge launches the
reference transition, and not on the other pin's, whose edge lies 5 ns away. That pin is the one
that the arc plan anchors the trial on. It is the clock for the setup, hold, recovery and removal
of a flip-flop, and the constrained pin where the plan anchors that one instead. A point that
follows a point of the same launching slew in one deck takes that point's reference, so a row
of a refined table takes one reference trial rather than one a point. The other states' checks
at a limit share their references in the same way. A pulse width's reference is a pulse at the
point's own slew, so each of its points takes its own.

Where earlier searches of the table give an estimate, the pass-fail search starts warm. Its centre
lies the estimated offset below the pushout limit that the search has just found, and its first
bracket reaches 1 ps, half the pass-fail stop, either side of it, so a centre closer than that ends
the search in two trials. A bracket within a billionth of its stop counts as closed, because one
built from a centre and a half-width can come out a rounding wider. Where both of those trials
settle, the search steps down from the lower one by a whole stop, doubling the step until a trial
fails. Where the upper one fails, it climbs from there by 2 ps, then 4 ps and so on, until a trial
settles. The offset is interpolated rather than the pass-fail limit itself, because it varies far
less over a table. In the CI sample of commit f2cc147, at the points that the refined grids add,
the interpolated offset missed by 0.5 ps at the median and the interpolated pass-fail limit by 7
ps. A search fails if it takes more than 40 steps, or if its bracket does not hold. Each search
records its steps to the pushout limit and how often its warm bracket doubled, and ``make bench``
counts both by kind of search.

================  ===========================================================================
Bracket           Use
================  ===========================================================================
Cold              -1.5 ns to 2.5 ns, where no centre is known, such as at the corner points of
                  each table
Warm              A half-width either side of a centre, doubled until both ends hold. The
                  half-width is half of the estimate's expected miss and at least 3 ps. At
                  the inner points on the kit's grid the centre is the bilinear estimate from
                  the table's corners, whose expected miss is 50 ps. At the points that a
                  refined grid adds, searched next, the centre interpolates over every kit
                  point, and its expected miss is half its distance from the corners'
                  estimate. Both rules come from the medians of those misses in the sample
                  libraries committed at d91c4ed, 46 ps and a ratio of 0.50. The parked
                  twin's limit for a clocked state, the first state's limit for a state
                  that fails there, and the library's value at a gate point take the
                  3 ps floor
Gap               A state that fails at the first state's limit starts above it by its gap
                  in a study record, the record of the library under test at the gate and
                  the base corner's record at an aged corner's table corners. The gap is
                  the one at the nearest grid point where the record searched both states,
                  and the half-width is half the spread of those gaps, at least 3 ps
Ramp floor        A pulse width starts at the full driver ramp (slew / 0.6 between the 50 %
                  points); where the cell works there, that width is written as the floor
================  ===========================================================================

Pulse-width bends
-----------------

A pulse-width table holds the cell's own limit at slews where the cell needs more than the full
ramp, and the ramp floor above them, so it bends where the two meet. Between the kit's first two
slews, 0.01 and 0.5 ns, a straight line misses that bend badly. On the kit's three slews alone,
the CLK ``fall_constraint`` table of the study run of commit 1c20466 interpolates 0.536 ns at a
slew of 0.255 ns. A direct run there, in ``test_pulse_width_between_the_first_two_slews``, stops
at the floor, 0.425 ns.

Each pulse-width table therefore gains one grid point, the least slew at which the cell works at
its ramp floor. Above it the table holds the floor alone, which interpolation gives exactly,
because the floor is a straight line in slew. The bend is searched for every state that is kept
for the inner points and needs more than its floor at the first slew, where the table's last
slew is at the floor. The search bisects the slew on a grain of 0.1 ps until its bracket is
0.2 ps wide. Each step runs a reference pulse of 5 ns and a pulse at the floor of that slew. The
table takes the largest bend of its states, and each kept state is then searched there like any
inner point. A bend search fails, as a constraint search does, if it takes more than 40 steps,
if its floor trials do not pass and fail on either side of one slew, or if a reference pulse
fails. It also fails where the driver's full ramp is not a straight line in slew over the table.

The written tables keep the kit's template names and carry their own ``index_1``. The kit
comparison and the own checks compare the kit's grid points only.

Constraint grid refinement
--------------------------

On the kit's 3 x 3 grid, straight lines between grid points miss the constraint tables of
dfrtp_1 by far more than the unseen-point bound, because every two-axis table curves in both
slews. ``make refine`` therefore adds grid points where its own probes show that a table needs
them, and writes the grids to ``inputs/constraint_grids.toml``. The study reads that file, and a
table that it does not list keeps the kit's grid. The file is generated, so rerun the refinement
rather than editing it, and commit it with the libraries that it shapes. The refinement has been
run on dfrtp_1 only, so the constraint tables of dfrtn_1 and dfstp_4 keep the kit's grid, and
the unseen-point gate alone decides which of them a library holds.

``make refine-plain`` refines the plain library in the same way on the kit's plain SPICE that
it is characterised on, and writes ``inputs/plain_constraint_grids.toml`` and
``reports/plain_grid_refinement.md``. The plain study reads its grids, its left-out tables and
its further gate points from that file alone, so neither netlist's grids shape the other's
library.

The refinement works in rounds on each two-axis table and each pulse-width table of each built
cell at each fresh corner, starting from the kit's grid.

1. It characterises the tables on their current grids. A pulse-width table gains its bend in
   this run, as it does in a study.
2. Where a two-axis table's worst history changes between two neighbouring grid values of one
   line, it bisects that line for the slew at which the parked and clocked limits are equal, to
   1 % of the interval. The axis gains the median of those slews, once per table and axis,
   because bilinear interpolation can't follow the kink there.
3. It places probes a third of the way into each interval of one axis, on every grid line of
   the other axis, and one probe inside each grid cell, a third of the way along both axes. A
   pulse-width table is probed a third of the way into each interval beside its bend. Each probe
   is searched directly over every state and history, as the gate does.
4. It compares each probe with the table's interpolation there. The target is half of the
   unseen-point bound at the probe's direct value, because a gate point at a cell's centre
   collects the error of both axes.
5. A missed edge probe adds its slew to its axis. A missed cell probe whose cell has no missed
   edge probe adds its slew to the axis whose edge probes of that cell came nearer their bound,
   or to the other axis where that one is full.
6. The next round probes every interval beside a new value and every interval along a new grid
   line, with the cells between them.

The refinement stops when a round adds nothing, after 4 rounds, or when no axis of a table has
room for its misses, at 9 values. A table is then judged by the latest probe at each place that
its final grid still holds, so a probe whose interval a later value split no longer counts.

==============================  ===============================================================
Judging probes                  Outcome
==============================  ===============================================================
All within the target           The table is written
Some past the target, none      The table is written, and the file lists, as ``gate`` rows,
past the whole bound            the centre of each such cell probe's cell and the midpoint of
                                each such edge probe's interval on its grid line. The gate
                                judges the table there too, because bilinear error grows by
                                9/8 from a third of an interval to its middle
One past the whole bound        The file lists the table as ``left_out`` with that probe, and
                                the study leaves it out of the library
==============================  ===============================================================

Before it writes the file, the refinement prints the core-minutes that the grids of both files
imply for each library of the CI sample, the plain library included, and the two-core CI time.

``reports/grid_refinement.md``, or ``reports/plain_grid_refinement.md`` for the plain library,
lists each round with its probes and misses, the history
switches, each table's final grid and the worst share of the whole bound among its judging
probes, the further gate points and the tables left out. The probes sit at a third of an
interval and the gate points at interval midpoints, so no probe is ever a gate point, and the
gate's results never enter the refinement. A refined pulse-width grid is written without its
bend, and each corner, fresh or aged, adds the bend of its own run.

The refined grids keep every value of the kit's grid with the same ends, so the kit comparison
still finds every kit point. A grid file that drops a kit value, moves an end, names an arc that
the cell lacks or is garbled fails the study before any job starts.

Own checks
----------

``make check`` runs the checks that signoff does not make, on the CI sample. It fails when a
check misses its bound and when a check can't run, such as for a missing library, a table that
the written library lacks, or a pending list that can't be read.

==========================  =================================================================
Check                       Bound
==========================  =================================================================
Kit median of each          The median error against the kit's tables of setup, hold,
constraint class            recovery, removal and min_pulse_width, each at most 25 %, in each
                            fresh library on the extraction and on the plain SPICE
Plain library left out      Where its delays and slews miss, its study record gives the
                            bound, and ``signoff/pending`` lists
                            ``plain:liberty:<corner>/present``
Left-out tables             Each table that the study left out of a library has its row in
                            ``signoff/pending``, and no row names a written table
Pending list                Every row has a well-formed key and a reason, no key stands
                            twice, and no row parks an accuracy gate
Unseen points               Each constraint table at its unseen points, searched directly,
                            within 5 % of the direct value or 2 ps, whichever is larger, and
                            3 ps for recovery and removal within 60 ps of zero
Ageing change               Each aged library's change from its base library at its unseen
                            points within 10 % of the direct change or 0.5 ps, whichever is
                            larger, as the section Aged corners describes
Direction                   Each shifted PMOS size drives less current aged, and CLK to Q is
                            slower aged, as the section Aged corners describes
Timed paths                 The arrival of each fixed path of the reset tree in ngspice
                            within 10 % of OpenSTA's path delay, at every corner
==========================  =================================================================

The unseen points of a table come from its written grid. A one-axis table takes the midpoint of
every interval. A two-axis table takes the centres of the grid cells on one diagonal, with the
shorter axis wrapping round, so that every interval of either axis holds one. Beside them stand
the points that the kit's grid gave before refinement, the midpoints of its first and last
intervals taken together in both axes, so a refined table is judged at every point that it was
judged at before. On a 5 x 5 grid of 0.01, 0.1733, 0.5, 0.8333 and 1.5 ns these are the
four centres at 0.0917, 0.3367, 0.6667 and 1.1667 ns on both axes, and the four kit points at
0.255 and 1.0 ns. No gate point is a grid value or a refinement probe. A kit point that lands on
one is dropped and the check says so. A centre whose slew lands on one moves, on that axis,
within its interval to 0.45 of it, then 0.55, 0.4 and 0.6, and takes the first that lands on
nothing. A centre on which all four land fails the check.

A table that the refinement wrote although a probe of its last round missed half the bound
also takes the further points of its ``gate`` rows in ``inputs/constraint_grids.toml``, at the
centre of that probe's cell or the midpoint of its interval on its grid line. An aged corner
takes the further points of its base corner. A further point may lie on a grid value of one axis,
its probe's line, and its other slew moves by the same rule as a centre. One that is already a
centre or a kit point is judged once. The report lists the further points apart from the
diagonal and the kit's points.

The check searches each point on the netlist that the library was characterised on, with the
characteriser's own search. One state starts from a warm bracket around the library's value
there, doubled until both of its ends hold, as the inner points of a table do, and every other
state and history is tried at its limit and searched where it fails there. The state that starts
is the one that holds most of the written table in the library's study record, which the study
writes before the check runs. Its pass-fail search starts from the offset that its own searches
on the written grid interpolate at the point. A library without a record starts from the
table's first state, and the check prints that it does. The check takes the
largest requirement, as a table does, and compares the written library's bilinear
interpolation. A library, table or search that is missing fails the check. The check writes
``<corner>.unseen.json`` beside each library, and ``make report`` turns the records into
``reports/unseen_points.md``.

``tests/cases/probe_points.toml`` holds five further points. At four of them a probe of the
libraries at random off-grid slews found setup on a rising D and hold on a falling D past the
bound. The fifth is setup on a falling D of the plain library at (0.157, 0.0115) ns, which the
kit's 3 x 3 grid overstated by several times the bound. A case marked ``plain = true`` is searched on the kit's
plain SPICE and compared with the plain library. The check searches every case in the same way
as a gate point and compares it with its library. A case that misses is a listed miss, which
does not fail the check while ``signoff/pending`` lists it as
``unmet:case:<corner>/<cell>/<arc>/<slew_1>_<slew_2>``, or
``unmet:case:plain/<corner>/<cell>/<arc>/<slew_1>_<slew_2>``, with its error. A miss without its row,
a row whose case passes, and a case that can't be searched each fail. A case whose table the
study left out is not judged, and its table's own row stands for it.

The study runs the same searches as soon as it has written a library. A table with a point past
its bound is left out of the library, and the study's record gives its worst point with the
error. ``signoff/pending`` must then list it as ``unmet:left_out:<corner>/<cell>/<arc>`` with
that error, and ``make check`` fails while the row is missing, while the left-out table is
written, and once a row names a table that the study wrote again. A timing group that loses its
only table goes too, so the library then defines no such check. The kit comparison and the
timed-path check skip what was left out, and the timed-path check requires OpenSTA to find no
path for a check that the library does not define. A fixed path into an edge whose table is left
out is timed by its arrival alone. A data pin stays an endpoint without a check, so OpenSTA still
reports its path, but a reset pin without recovery and removal is no endpoint at all, and the
check then reads OpenSTA's ``report_arrival`` at the path's start and end and ``report_slews`` at
its end.

The kit comparison takes every entry of the kit's tables and the written entry at the same grid
point. A written table may hold more points than the kit's, such as the bend of a pulse-width
table, and only the kit's own points are compared. A written axis that lacks one of the kit's
points fails the comparison. The error is the difference over the magnitude of the kit's value,
so a kit value of zero fails it too.

A pending key is NAME:CHECK or NAME:CHECK:ITEM, made of letters, digits and the characters
``_ . - /``, with ``*`` allowed in NAME and ITEM as signoff allows it. Any other key fails the
check with the file and line of its row. An accuracy gate is the kit median of a corner that
has a library, signoff's ``reference`` check, or one of the project's own gates, which are the
class medians, the unseen-point gate on constraints and the whole-path gate. A row that names
one, matches one through a wildcard item, or stands for the whole ``goals`` check fails.

The tests in ``tests/test_compare.py`` and ``tests/test_checks.py`` run these checks on a
small kit and written library pair in ``tests/cases/``, whose medians the tests work out by
hand.

Aged corners
------------

An aged corner is its base corner, tt_100C_1v80, with its transistors shifted by one ageing
method at one lifetime. The study builds all ten of them for every cell, five methods at 1 and
10 years, and the CI sample holds ``tt_100C_1v80_vth_10y`` for dfrtp_1.

==============  ===========================================================================
Method          Shift of each PMOS
==============  ===========================================================================
``vth``         The same ``dvt`` for every PMOS, -30.3 mV after 1 year and -40 mV after 10
``vthmu``       As ``vth``, and ``mu`` of 0.962 after 1 year and 0.95 after 10
``static``      The ``dvt`` of its stress duty under the static workload, 0 or 1
``toggle``      The ``dvt`` of its stress duty under the toggle workload
``togglerec``   As ``toggle``, with the recoverable share relaxed while the device is off
==============  ===========================================================================

No NMOS takes a shift. ``inputs/workloads.toml`` states the two workloads of each cell. The
static one holds the clock at its inactive level, which is high for CLK_N, with D and Q at 0 and
the clear or preset released. The toggle one runs a 50 % clock of 10 ns with D toggling every
second cycle. Before the analysis runs, each workload is held to the cell's ``ff`` group. Its
clock must be the pin of ``clocked_on`` at rest where that function is false, and every pin of
the clear and the preset must stand where they are false. The stress analysis
in ``aver/stress.py`` runs one transient of the fresh cell at tt_100C_1v80 under each
workload, with 100 ps edges and a 5 ps step cap. It adds one lead-in cycle before the 20
cycles that it measures, and under the static workload the clock pulses once in that cycle so
that the cell stores D. A PMOS is stressed while its gate lies more than VDD/2 below the higher
of its source and drain, and its duty is the share of the 20 cycles that it spends so. The
duties go to ``build/shifts/stress/<workload>/<cell>.json`` with the run that made them.

``inputs/ageing.toml`` states every input of the shift model with its source, and marks A, M
and s_ref as assumed, so every report of an aged corner names the assumed inputs that it
depends on. ``aver/shift.py`` reads the inputs, gives the threshold shift and the mobility
factor at a lifetime, and writes a shift table to ``build/shifts/<corner>/<cell>.json``. The
table lists each transistor of the cell netlist by instance name with its device, nets, width,
length, ``dvt`` and ``mu``. No NMOS takes a shift. Applying a table to a netlist whose devices
do not match fails.

A shift reaches the devices by two paths, which must agree.

==================  ========================================================================
Path                How it shifts a transistor
==================  ========================================================================
``alter``           The characteriser runs the extraction with the corner's shift table.
                    Every job reads each instance's fresh ``delvto`` after the models load,
                    alters it to the fresh value plus ``dvt`` and ``mulu0`` to ``mu``, and
                    reads both back. A read-back that differs, or any ``Error`` line, fails
                    the job
Corner netlist      ``aver/corners.py`` copies the kit's nfet_01v8, special_nfet_01v8 and
                    pfet_01v8_hvt subcircuits from the corner's model files into
                    ``build/netlists/<corner>/`` with ``dvt`` and ``mu`` parameters, where
                    ``delvto`` becomes the kit's expression plus ``dvt``, and points every
                    transistor of the cell at its copy. Signoff and the direct searches of
                    the own checks run this netlist, fresh corners with ``dvt = 0``
==================  ========================================================================

The kit sets ``delvto`` on every pfet_01v8_hvt instance, so a shift is always added to it and
never written over it.

An aged corner takes the refined grids of its base corner and leaves out the same tables. Each
pulse-width table finds its bend in the aged run itself, since ageing moves the
cell's limit and with it the bend. The aged searches start from the base corner's study
record, and each doubles its bracket where an end does not hold.

=========================  ====================================================================
Points of an aged table    First bracket
=========================  ====================================================================
The kit's 3 x 3 points     50 ps either side of the base corner's value
Every other point, the     3 ps either side of the base corner's value plus the ageing change
bend included              interpolated over the kit's points. 3 ps is the search's floor,
                           and from it the search halves to its 0.2 ps stop in as many steps
                           as from 2 ps
=========================  ====================================================================

Every value is still a search at its own point, and no value is interpolated into a table.
The other states at the corners and the clocked twins keep the rule of a fresh corner.
Characterise the base corner first, since the aged corner reads its record, and refine the base
corner's grids before its last study, since an aged table's points must all be in that record.

Two own checks hold each aged library to its base library.

==================  ========================================================================
Check               Passes when
==================  ========================================================================
Ageing change       At every unseen point of the aged library, the change that the two
                    libraries interpolate lies within 10 % of the change between direct
                    searches on the aged and the fresh corner netlists, or 0.5 ps,
                    whichever is larger
Direction           Every shifted PMOS size of the cell drives less drain current aged than
                    fresh at \|Vgs\| = \|Vds\| = 1.8 V, and clock to Q at the 0.01 ns slew
                    and the smallest load is slower in the aged library
==================  ========================================================================

The direction check takes the cell's own clock pin and edge from its ``ff`` group and its
clocked timing groups, CLK_N on the falling edge for dfrtn_1. It takes clock to Q rise at every
corner but the static ones. A static workload parks Q, so the PMOS that would drive Q away from
that level are never stressed, and the PMOS that it does stress slow the transition into it. A
static corner therefore takes the clock to Q transition that ends at the level where the cell's
static workload parks Q. Every static workload parks Q low, so every static corner takes clock
to Q fall. A static workload that gives no parked level of Q fails the check.

The change check exists because ten years move a typical value by 2 to 3 %, inside the 5 %
absolute bound, so a library that was never aged would pass the absolute checks. The study runs
it on each aged library after the unseen-point gate and leaves out every table with a point past
its change bound, which ``signoff/pending`` then lists with its worst point. A table that
either library leaves out is not judged. Its direct change alone is searched at the midpoint of
the kit's first interval on each axis and written to the report. The direction check builds its
shift table afresh from the code each time and runs each PMOS size alone in its own deck, so a
shift that never reaches the device reads back as an equal current and fails. ``make check``
runs both after the unseen-point gate, ``python -m aver change`` and ``python -m aver
direction`` run one alone, and ``make report`` writes ``reports/ageing_checks.md`` from their
records.

The change check's fresh searches at the aged library's gate points run under
``build/runs/change/<aged corner>/``. Where the base corner's own gate searched a table at the
same points from the same library, the check takes those runs as they are, so only the tables
whose gate points differ, such as a pulse width whose bend moved with ageing, are searched again.

The change check also searches every constraint table directly at its fixed point, the first
point of the kit's grid, on both netlists, whether a library holds the table or not. From
these and from the delays at the first grid point of each library, ``make report`` writes
``reports/method_difference.md``. For each arc and lifetime it gives the fresh value, each
method's change, the largest disagreement between methods and any disagreement of sign. A sign
counts only where a change passes 0.5 ps, the change check's floor.

Three planted faults of the architecture live in ``tests/faults/``, and the ``[[fault]]`` rows
of ``signoff/sample.toml`` have signoff plant each in a copy of the project and its build.

=====================  =====================================================================
Fault                  Caught by
=====================  =====================================================================
``flip_vth_sign``      The direction check, whose device currents rise aged
``no_shift``           The change check, after the aged library is built again with every
                       shift zero while the corner netlist keeps its shift. The build is
                       narrowed to the removal table, which the change check reads, so it
                       costs minutes less. The unaged table misses its change, so the study
                       leaves it out, and the change check fails because no point is left
                       to judge
``overwrite_delvto``   The read-back test, which finds ``delvto`` equal to ``dvt`` alone
=====================  =====================================================================

Timed paths
-----------

The timed-path check maps a small design onto each written library, times it in OpenSTA and
plays its paths back in ngspice on the netlists that the library was characterised on. The
design, ``sta/reset_tree.v``, holds no gate, so every path is made of written cells.

=====================  ==================  ==================
Register               D                   RESET_B
=====================  ==================  ==================
``sync_first_reg``     tied high           ``rst_n``
``sync_second_reg``    ``sync_first``      ``rst_n``
``stage_1_reg``        ``serial_in``       ``sync_second``
``stage_2_reg`` to     the stage before    ``sync_second``
``stage_7_reg``
``serial_out_reg``     ``stage_7``         ``sync_second``
=====================  ==================  ==================

The first two registers are a reset synchroniser, which asserts at once and releases on the
second clock edge. Its output holds the eight stages of a serial-in shift register in reset, so
eight RESET_B pins hang on one net.

``sta/map.tcl`` synthesises the design with Yosys, maps every flip-flop with ``dfflibmap`` onto
the written library and any gate with ``abc`` onto the kit's library, and fails if a generic cell
is left. The check also fails if a flip-flop maps to a cell outside the written library.

``sta/timing.tcl`` reads the written library alone, then the mapped netlist and
``sta/reset_tree.sdc``. OpenSTA 3.1.0 links a cell name to the first library that defines it but
takes its tables from the last one, without a warning, so no other library that defines a
written cell is read beside it. The script enables preset and clear arcs, which OpenSTA leaves
out by default, and fails unless every instance is bound to the written library. It reports the
worst setup, hold, recovery and removal paths, the clock pulse widths and each fixed path, and
writes SDF, which it reads back. OpenSTA checks min_pulse_width on clock pins only, so the
RESET_B pulse width stays with the own constraint checks. Any warning from a read fails.

===================  ==========================================================
Constraint           Value
===================  ==========================================================
Clock                4 ns period, 0.1 ns transition
Inputs               ``rst_n`` and ``serial_in``, 0.2 ns transition, 1 ns after
                     the rising edge
Output               ``serial_out``, 0.005 pF
===================  ==========================================================

Each transition lies between two points of the library's slew index. Every delay, slew and
constraint that a fixed path looks up must lie inside its table's grid, and must match the
written table within 0.1 ps, which shows that OpenSTA used the written tables.

The playback builds one SPICE netlist of the mapped design from the cell netlists in
``build/netlists/<corner>/``, or in ``build/netlists/plain/<corner>/`` for the plain library,
and runs it in ``build/paths/<corner>/``. The clock and the inputs are ramps of the library's
driver at the constraint file's transitions. After the reset is released, ``serial_in`` toggles
every cycle, so every stage switches.

======================================================  ==================================
Fixed path                                              Edge at the endpoint
======================================================  ==================================
``sync_second_reg/CLK`` to each of the eight RESET_B    rise
``stage_3_reg/CLK`` to ``stage_4_reg/D``                rise and fall
``rst_n`` through ``sync_first_reg/RESET_B`` to         fall
``sync_second_reg/D``
======================================================  ==================================

The error of a path is the difference of the ngspice arrival and OpenSTA's arrival over
OpenSTA's path delay, its arrival less the launch, so the input delay does not dilute it. Every
switching of the endpoint in the run is measured, and the one with the largest error counts. A
path that does not switch, a missing tool or report section and an unparsed line each fail the
check. ``make paths`` runs the check alone, ``make check`` runs it with the other own checks,
and ``make report`` writes ``reports/timed_paths.md`` from its last run.

Parts not built yet
-------------------

``signoff/pending`` holds every part of the specification and the architecture that is not built
yet, checks and reports included, a row each with its reason. CI prints it on every run. A part
that signoff judges has signoff's key, such as ``aging:liberty:tt_100C_1v80_vth_10y/present``
for a corner that has no library yet. Every other part has a key of the project's own under
``unbuilt:``.

==========================  ================================================================
Key                         Parts
==========================  ================================================================
``unbuilt:refine``          The constraint grids of each cell that ``make refine`` has not
                            refined
``unbuilt:check``           The widths above a written pulse-width limit, checked for a window
                            that fails
``unbuilt:test``            The zero shift held to every value of a library
``unbuilt:second_measure``  The second measure of capacitance and leakage
``unbuilt:report``          The ageing histograms, the variability band and the exponent's
                            sensitivity rows
``unbuilt:macro``           The SRAM macros of the next release
==========================  ================================================================

A figure that is measured but not met yet, such as a budget, has a key under ``unmet:`` and
gives its measured value. An accuracy gate never stands on the list, even before it is built,
because it fails CI when it misses. A kit median goal may stand there only for a corner that has
no library yet, since nothing can be measured for it. Remove a row in the change that builds its
part.

These rules hold for parts that later work adds.

* The constraint grid gains points by a refinement check with its own points. The unseen points
  of the between-point gate lie off every grid value, one in every interval of the final grid,
  and never choose the grid.
