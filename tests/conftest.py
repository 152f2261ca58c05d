"""Shared fixtures"""

import shutil
from pathlib import Path

import pytest

from aver import characterise, netlist, project
from aver.kit import KitLibrary
from aver.measure import Corner

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELL = "sky130_fd_sc_hd__dfrtp_1"
FALLING_CELL = "sky130_fd_sc_hd__dfrtn_1"
PRESET_CELL = "sky130_fd_sc_hd__dfstp_4"
CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25.0)


@pytest.fixture(scope="session")
def kit():
    print(f"reading the kit's {CORNER.name} library")
    return KitLibrary.load(project.kit_path(CORNER.name))


@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH; the cell tests need its extraction")
    folder = tmp_path_factory.mktemp("extracted")
    print(f"extracting {CELL} with signoff")
    return netlist.extract(ROOT / project.EXTRACT_CONFIGURATION, CELL, folder)


@pytest.fixture(scope="session")
def characteriser(kit, extracted, tmp_path_factory):
    """A characteriser of dfrtp_1 whose run folders lie in a temporary root."""
    root = tmp_path_factory.mktemp("root")
    ports = netlist.read(extracted, CELL).ports
    item = characterise.Characteriser(kit, kit.cell(CELL), CORNER, extracted, root, ports)
    print("finding the node voltages of every state")
    item.find_states()
    return item


@pytest.fixture(scope="session")
def preset_extracted(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH; the cell tests need its extraction")
    folder = tmp_path_factory.mktemp("preset_extracted")
    print(f"extracting {PRESET_CELL} with signoff")
    return netlist.extract(ROOT / project.EXTRACT_CONFIGURATION, PRESET_CELL, folder)


@pytest.fixture(scope="session")
def preset_characteriser(kit, preset_extracted, tmp_path_factory):
    """A characteriser of dfstp_4 whose run folders lie in a temporary root."""
    root = tmp_path_factory.mktemp("preset_root")
    ports = netlist.read(preset_extracted, PRESET_CELL).ports
    item = characterise.Characteriser(kit, kit.cell(PRESET_CELL), CORNER, preset_extracted, root, ports)
    print(f"finding the node voltages of every state of {PRESET_CELL}")
    item.find_states()
    return item
