# aver-reset

aver-reset characterises sequential cells of the sky130_fd_sc_hd library with ngspice and writes
Liberty that OpenSTA and Yosys read. The point of the study is the constraint arcs that ageing
flows leave fresh: recovery, removal and min_pulse_width on the asynchronous pins, beside setup,
hold and the delay arcs. Every number in a written library comes from the project's own ngspice
runs on the kit's device models; the kit's shipped tables are read only to compare with.

So far the study holds one cell, sky130_fd_sc_hd__dfrtp_1, at one fresh corner, tt_025C_1v80.
`signoff/pending` lists every cell, corner and fault that is not built yet.

## Set-up and use

You need the sky130A kit in `$PDK_ROOT`, ngspice, OpenSTA (`sta`), Yosys, Python 3.11 and the
sign-off command `signoff`. The project needs `signoff`: it extracts the kit's layout of each cell
and judges every library that the study writes. Only a run whose last line is `SIGNOFF PASS` is
signed off.

| Command | What it does |
|---|---|
| `make study` | Installs the package, characterises every cell and corner built so far into `build/lib/`, runs the own checks and signs the set off with `signoff/aging.toml` |
| `make test` | Installs the package and its test dependencies and runs the tests |

Both commands do all their set-up on a fresh machine. CI runs `.ci/run`, which runs the tests,
rebuilds the CI sample from nothing, runs the own checks, signs the sample off with
`signoff run signoff/sample.toml` and prints `signoff/pending`.

Other targets:

| Target | What it does |
|---|---|
| `make sample` | Rebuilds the CI sample in `build/lib/` from nothing |
| `make check` | Own checks on the CI sample: the kit median of each constraint class, and no accuracy gate on the pending list |
| `make report` | Writes `reports/fresh_vs_kit.md` from the last study |
| `make lib` | Copies the rebuilt sample over the committed one in `lib/`, after a change of method |
| `make signoff` | `signoff run signoff/sample.toml` alone |

## Layout

| Path | Contents |
|---|---|
| `aver/` | Kit reader, arc plan, deck rendering, searches, jobs, Liberty writer, comparison and own checks |
| `aver/decks/` | SPICE deck templates and the nutmeg scripts of the trials and the bisection |
| `spec/` | The locked specification, copied from the shared lock by `rsync -rl --exclude pending` |
| `signoff/` | Sign-off configurations and the pending list |
| `lib/` | The committed CI sample, written by `make lib` from a study run |
| `reports/` | Reports that `make report` writes |
| `doc/` | The user guide and the design review table |
| `tests/` | Tests, with the project's own inputs in `tests/cases/` |

The user guide in `doc/` describes the method, and the design review table there keeps each
finding of the reviews with the test that covers it.
