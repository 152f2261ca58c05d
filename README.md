# aver-reset

aver-reset characterises sequential cells of the sky130_fd_sc_hd library with ngspice and writes
Liberty that OpenSTA and Yosys read. The point of the study is the constraint arcs that ageing
flows leave fresh: recovery, removal and min_pulse_width on the asynchronous pins, beside setup,
hold and the delay arcs. Every number in a written library comes from the project's own ngspice
runs on the kit's device models; the kit's shipped tables are read only to compare with.

So far the study holds three cells at every corner. They are sky130_fd_sc_hd__dfrtp_1, the
falling-edge sky130_fd_sc_hd__dfrtn_1 and sky130_fd_sc_hd__dfstp_4 with its preset. The corners are
the two fresh ones, tt_025C_1v80 and tt_100C_1v80, and ten aged ones on tt_100C_1v80, which are the
`vth`, `vthmu`, `static`, `toggle` and `togglerec` methods after 1 and 10 years. The CI sample
holds dfrtp_1 at both fresh corners and at tt_100C_1v80_vth_10y, and the plain library.
`signoff/pending` lists every part of the specification and the architecture that is not built
yet, checks and reports included.

## Set-up

You need ngspice, OpenSTA (`sta`), Yosys and Python 3.11, and two things that the project does
not ship: the sky130A kit and the sign-off command `signoff`.

`signoff` is the sign-off command installed on the machine. The study calls `signoff extract` to
extract the kit's layout of each cell, and `make study` ends with `signoff run`, which judges every
library that the study writes.

The study reads its inputs from these settings in the environment.

| Setting | What it holds | Default |
|---|---|---|
| `PDK_ROOT` | The folder that holds the kit. The study reads the kit's Liberty of sky130_fd_sc_hd from `$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/lib/` and the device models from `$PDK_ROOT/$PDK/libs.tech/combined/` | None, you must set it |
| `PDK` | The kit's folder in `PDK_ROOT` | `sky130A` |
| `AVER_WORKERS` | How many ngspice jobs run at once, one core each, a whole number of 1 or more | The cores that the process may use |

`python -m aver` checks these settings, and any cell or corner that you name, before the first
job starts. A wrong one ends the run with one line that names it and exit status 2.

## Use

| Command | What it does |
|---|---|
| `make study` | Installs the package, characterises every cell and corner built so far into `build/lib/`, and the plain library into `build/lib/plain/`, runs the own checks and signs the set off with `signoff/aging.toml` and the plain library with `signoff/plain.toml` |
| `make test` | Installs the package and its test dependencies and runs the tests |

Both commands do all their set-up on a fresh machine. CI runs `.ci/run`, which runs the tests
while it rebuilds the CI sample, the plain library included, from nothing, then runs the own
checks, signs the sample off with `signoff run signoff/sample.toml` and the plain library with
`signoff run signoff/plain.toml`, and prints `signoff/pending`. The plain library is written by
arc. Its constraint grids are refined on the kit's plain SPICE, as the extraction's are refined
on the extraction. Each constraint table that misses its kit median is left out of it, and
`signoff/pending` lists it with its measured median.

### Running a study

Before the first job, `make study` prints the transients and core-hours that it expects. Each job
is one ngspice run in its own folder under `build/runs/`. As each job ends, the study prints a
line for the job and an overall line with the jobs done, the core-minutes spent, the transients
done against the expected count and the wall time left. The later jobs of a cell depend on the
results of the earlier ones, so the study cannot count its jobs in advance and measures the way
to go in transients instead. The time left assumes that every worker is busy, at a core time per
transient that moves from the estimate to the measured rate as the transients run. A job taken
from the cache counts as done and adds no core time.

A job's records are kept in its `result.json` with the hash of its inputs, so a second study
reruns only the jobs whose inputs changed. The hash leaves out where the project lies, so a copy
of the project with its `build/` folder takes the same jobs from the cache.

### The verdict

`make study` ends with two verdicts of `signoff run`, that of the whole set and that of the plain
library, and CI ends with those of the CI sample and the plain library. Each counts alike.

| Last line | Meaning | Exit status |
|---|---|---|
| `SIGNOFF PASS` | Every check passed. Only this verdict signs the study off | 0 |
| `SIGNOFF OPEN` | Every check that failed has a row in `signoff/pending`. The study stays open while that list holds rows | 0 |
| `SIGNOFF FAIL` | A check failed that no row of `signoff/pending` covers | 1 |

`SIGNOFF OPEN` exits 0 like `SIGNOFF PASS`, so read the last line rather than the exit status.
So far the study ends `SIGNOFF OPEN`, since the pending list holds every cell and corner that is
not built yet.

### One cell or one corner

You can narrow a study to some of the built cells and corners. Give each name in full, as the
kit spells it. In `make`, separate several names with spaces, and leave a list empty for all. In
`python -m aver`, repeat the option.

```
make study CELLS=sky130_fd_sc_hd__dfrtp_1 CORNERS=tt_025C_1v80
python -m aver study --cell sky130_fd_sc_hd__dfrtp_1 --corner tt_025C_1v80
```

The study runs the built cells that you name at the built corners that you name. A name that is
not built ends the run before the first job. A narrowed study writes the library of each corner
with the named cells alone, so run the whole study before you take its verdict for the study's.

`python -m aver study --table ARC` narrows a study further to one constraint table of each cell,
such as `removal_CLK_RESET_B_rise_constraint`, beside the delays, capacitance and leakage. The
library leaves every other constraint table out, and its record says so. The build of the planted
fault `no_shift` uses it, since the change check that the fault must fail reads that table alone.

### Stopping and resuming

Press Ctrl-C to stop a study. Every ngspice run of the pool stops within a few seconds, the
finished jobs keep their `result.json`, and the study prints one line with the count of the jobs
that it kept and exits with status 130. The next `make study` takes those jobs from the cache
and runs the rest. A job that was stopped has no `result.json`, so it runs again from the start.

### Other targets

| Target | What it does |
|---|---|
| `make sample` | Rebuilds the CI sample in `build/lib/` from nothing |
| `make refine` | Probes the two-axis constraint tables of every built cell and corner between their grid points in up to 4 rounds, adds grid points where a table misses, prints the core-minutes and two-core CI time that the grids imply, and writes `inputs/constraint_grids.toml` and `reports/grid_refinement.md` |
| `make refine-plain` | Refines the constraint grids of the plain library in the same way on the kit's plain SPICE, and writes `inputs/plain_constraint_grids.toml` and `reports/plain_grid_refinement.md` |
| `make check` | Own checks on the CI sample: the kit median of each constraint class of a fresh library, the constraints at the unseen points of each table's written grid and at the fixed cases of `tests/cases/probe_points.toml` against direct searches, the ageing change and the direction of each aged library, the timed paths of the reset tree against ngspice, and no accuracy gate on the pending list |
| `make paths` | The timed-path check alone: maps the reset tree in `sta/` onto each library of the CI sample with Yosys, times it with OpenSTA and plays its paths back in ngspice |
| `make report` | Writes `reports/fresh_vs_kit.md`, `reports/unseen_points.md`, `reports/ageing_checks.md`, `reports/method_difference.md` and `reports/timed_paths.md` from the last study and the last own checks of every built library |
| `make lib` | Copies the rebuilt sample over the committed one in `lib/`, after a change of method |
| `make stepcap` | Searches the corners of the constraint tables of dfrtp_1 at tt_025C_1v80 at several step caps and at a fifth of each, and writes `reports/step_cap.md`. Its report gives the core time of each cap |
| `make bench` | Characterises sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80 from nothing in `build/bench/` against its budget of 15 core-minutes, searches three constraint points both with the project's in-deck search and with a new deck for every step, and writes `reports/bench.md`. It fails if the two searches' limits differ by more than 0.2 ps. Its report gives the core time that it took, and, from the records of the last CI sample build and the stage times in `build/ci_times.tsv` that `.ci/run` writes, the transients a point by kind of search, the CI budget line by line and the peak memory of the largest ngspice run against its budget of 100 MB. `python -m aver bench --budget` writes only those last two sections |
| `make signoff` | `signoff run signoff/sample.toml` alone |

## Layout

| Path | Contents |
|---|---|
| `aver/` | Kit reader, arc plan, deck rendering, searches, jobs, Liberty writer, comparison and own checks |
| `aver/decks/` | SPICE deck templates and the nutmeg scripts of the trials and the search |
| `spec/` | The locked specification, copied from the shared lock by `rsync -rl --exclude pending` |
| `inputs/` | The stated inputs of the ageing model, and the refined constraint grids that `make refine` and `make refine-plain` write |
| `sta/` | The reset-tree design, its constraints, the Yosys mapping script and the OpenSTA script of the timed-path check |
| `signoff/` | Sign-off configurations and the pending list |
| `lib/` | The committed CI sample, written by `make lib` from a study run |
| `reports/` | Reports that `make report`, `make refine`, `make refine-plain`, `make stepcap` and `make bench` write |
| `doc/` | The user guide and the design review table |
| `tests/` | Tests, with the project's own inputs in `tests/cases/`, files taken from elsewhere, such as a verbatim OpenSTA log of the reset tree, in `tests/fixtures/`, and planted faults in `tests/faults/` |

The user guide in `doc/` describes the method, and the design review table there keeps each
finding of the reviews with the test that covers it.
