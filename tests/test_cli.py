"""Command line: settings that fail before any job starts"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from aver import project
from aver.jobs import SettingError

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__dfrtp_1"
CORNER = "tt_025C_1v80"


def aver(arguments, root, **settings):
    """Run python -m aver in a fresh root and return (status, stdout lines, stderr lines)."""
    environment = dict(os.environ, **settings)
    command = [sys.executable, "-m", "aver", *arguments, "--root", str(root)]
    print("running", " ".join(arguments), " ".join(f"{name}={value}" for name, value in settings.items()))
    completed = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    print(f"  exit status {completed.returncode}: {completed.stderr.strip()}")
    return completed.returncode, completed.stdout.splitlines(), completed.stderr.splitlines()


def fails_in_one_line(arguments, root, named, **settings):
    status, stdout, stderr = aver(arguments, root, **settings)
    assert status != 0
    assert len(stderr) == 1 and named in stderr[0]
    assert stdout == []
    assert not (root / "build").exists(), "a job folder was made before the setting was checked"


@pytest.mark.parametrize("command", [["study"], ["check", "--study"], ["report"]])
def test_an_unknown_cell_fails(tmp_path, command):
    fails_in_one_line(command + ["--cell", "sky130_fd_sc_hd__dfxtp_9"], tmp_path, "sky130_fd_sc_hd__dfxtp_9")


@pytest.mark.parametrize("command", [["study"], ["check", "--study"], ["report"]])
def test_an_unknown_corner_fails(tmp_path, command):
    fails_in_one_line(command + ["--corner", "ff_n40C_1v95"], tmp_path, "ff_n40C_1v95")


def test_a_cell_not_built_at_a_named_corner_fails():
    print("a cell and a corner that are each built but not together leave nothing to run")
    built = {CORNER: [CELL], "tt_100C_1v80": ["sky130_fd_sc_hd__dfrtn_1"]}
    with pytest.raises(SettingError, match="dfrtn_1"):
        project.narrow(built, ["sky130_fd_sc_hd__dfrtn_1"], [CORNER])


def test_the_sample_is_not_narrowed(tmp_path):
    fails_in_one_line(["sample", "--cell", CELL], tmp_path, "--cell")
    fails_in_one_line(["check", "--corner", CORNER], tmp_path, "--corner")
    fails_in_one_line(["stepcap", "--cell", CELL], tmp_path, "--cell")
    fails_in_one_line(["bench", "--corner", CORNER], tmp_path, "--corner")


@pytest.mark.parametrize("command", [["study"], ["sample"], ["check"], ["check", "--study"], ["report"],
                                     ["stepcap"], ["bench"]])
def test_a_wrong_pdk_root_fails(tmp_path, command):
    empty = tmp_path / "pdk"
    (empty / "sky130A").mkdir(parents=True)
    root = tmp_path / "root"
    root.mkdir()
    fails_in_one_line(command, root, f"PDK_ROOT={empty}", PDK_ROOT=str(empty))


def test_a_kit_without_models_fails(tmp_path, monkeypatch):
    print("a kit with its Liberty but no device models fails a study, not a check")
    kit = tmp_path / "pdk" / "sky130A"
    (kit / "libs.tech" / "combined").mkdir(parents=True)
    liberty = kit / project.KIT_LIBRARY.format(corner=CORNER)
    liberty.parent.mkdir(parents=True)
    liberty.write_text("library (sky130_fd_sc_hd__tt_025C_1v80) { }\n")
    root = tmp_path / "root"
    root.mkdir()
    fails_in_one_line(["study"], root, "parameters_fet_tt.spice", PDK_ROOT=str(tmp_path / "pdk"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    project.check_kit({CORNER: [CELL]}, models=False)


@pytest.mark.parametrize("command", ["study", "sample", "stepcap", "bench"])
@pytest.mark.parametrize("count", ["three", "0", "-2"])
def test_a_wrong_worker_count_fails(tmp_path, command, count):
    fails_in_one_line([command], tmp_path, f"AVER_WORKERS={count}", AVER_WORKERS=count)


def test_narrowing_keeps_the_named_cells_and_corners():
    built = {"tt_025C_1v80": [CELL, "sky130_fd_sc_hd__dfrtn_1"], "tt_100C_1v80": [CELL]}
    print("no names keep every built cell and corner")
    assert project.narrow(built) == built
    print("a cell keeps every corner where it is built")
    assert project.narrow(built, [CELL]) == {"tt_025C_1v80": [CELL], "tt_100C_1v80": [CELL]}
    print("a corner keeps every cell built there")
    assert project.narrow(built, [], ["tt_025C_1v80"]) == {"tt_025C_1v80": built["tt_025C_1v80"]}
    print("both narrow together")
    assert project.narrow(built, ["sky130_fd_sc_hd__dfrtn_1"], ["tt_025C_1v80"]) == {
        "tt_025C_1v80": ["sky130_fd_sc_hd__dfrtn_1"]}


def test_make_passes_cells_and_corners_on():
    print("make -n study shows the options that CELLS and CORNERS give")
    completed = subprocess.run(["make", "-n", "study", f"CELLS={CELL} sky130_fd_sc_hd__dfrtn_1",
                                f"CORNERS={CORNER}"], cwd=ROOT, capture_output=True, text=True, check=True)
    options = f"--cell {CELL} --cell sky130_fd_sc_hd__dfrtn_1 --corner {CORNER}"
    lines = completed.stdout.splitlines()
    assert any(line.endswith(f"-m aver study {options}") for line in lines)
    assert any(line.endswith(f"-m aver check --study {options}") for line in lines)


def test_plain_narrows_a_refinement_alone(tmp_path):
    fails_in_one_line(["study", "--plain"], tmp_path, "--plain")
    print("the plain library is built at tt_025C_1v80 alone")
    fails_in_one_line(["refine", "--plain", "--corner", "tt_100C_1v80"], tmp_path, "tt_100C_1v80")


def test_a_table_narrows_a_study_alone(tmp_path):
    fails_in_one_line(["check", "--table", "removal_CLK_RESET_B_rise_constraint"], tmp_path, "--table")
    fails_in_one_line(["study", "--cell", CELL, "--corner", CORNER, "--table", "nokit_CLK_D_rise_constraint"],
                      tmp_path, "nokit_CLK_D_rise_constraint")
