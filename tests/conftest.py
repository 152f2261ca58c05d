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


def extraction_of(cell, tmp_path_factory):
    """A cell's extraction by signoff in a temporary folder of its own."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH; the cell tests need its extraction")
    print(f"extracting {cell} with signoff")
    return netlist.extract(ROOT / project.EXTRACT_CONFIGURATION, cell, tmp_path_factory.mktemp("extracted"))


def characteriser_of(kit, cell, extracted, tmp_path_factory):
    """A characteriser of a cell whose run folders lie in a temporary root, with its states found."""
    root = tmp_path_factory.mktemp("root")
    ports = netlist.read(extracted, cell).ports
    item = characterise.Characteriser(kit, kit.cell(cell), CORNER, extracted, root, ports)
    print(f"finding the node voltages of every state of {cell}")
    item.find_states()
    return item


@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    return extraction_of(CELL, tmp_path_factory)


@pytest.fixture(scope="session")
def characteriser(kit, extracted, tmp_path_factory):
    """A characteriser of dfrtp_1."""
    return characteriser_of(kit, CELL, extracted, tmp_path_factory)


@pytest.fixture(scope="session")
def preset_extracted(tmp_path_factory):
    return extraction_of(PRESET_CELL, tmp_path_factory)


@pytest.fixture(scope="session")
def preset_characteriser(kit, preset_extracted, tmp_path_factory):
    """A characteriser of dfstp_4."""
    return characteriser_of(kit, PRESET_CELL, preset_extracted, tmp_path_factory)
