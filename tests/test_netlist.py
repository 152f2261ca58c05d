"""Cell netlists from the kit's plain SPICE"""

import pytest

from aver import netlist, project, spice
from aver.netlist import NetlistError

from conftest import CASES, CELL


def test_the_plain_netlist_of_dfrtp_1(tmp_path):
    print("copying dfrtp_1 from the kit's plain SPICE")
    path = netlist.plain_netlist(spice.kit_root() / project.KIT_SPICE, CELL, tmp_path / "plain.sp")
    subcircuit = netlist.read(path, CELL)
    print(f"  {len(subcircuit.devices)} transistors, ports {' '.join(subcircuit.ports)}")
    assert subcircuit.ports == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert len(subcircuit.devices) == 28
    assert "#" not in path.read_text().split("\n", 1)[1]
    print("every internal node keeps its name without the '#'")
    assert any(device.nets[0] == "a_1270_413" for device in subcircuit.devices)


def test_a_second_copy_leaves_the_file_alone(tmp_path):
    path = netlist.plain_netlist(spice.kit_root() / project.KIT_SPICE, CELL, tmp_path / "plain.sp")
    stamp = path.stat().st_mtime_ns
    netlist.plain_netlist(spice.kit_root() / project.KIT_SPICE, CELL, path)
    assert path.stat().st_mtime_ns == stamp


@pytest.mark.parametrize("source, cell", [
    ("missing.spice", CELL),
    ("unended_subcircuit.spice", CELL),
    ("unended_subcircuit.spice", "sky130_fd_sc_hd__dfxtp_9"),
])
def test_a_missing_or_garbled_source_fails(tmp_path, source, cell):
    with pytest.raises(NetlistError):
        netlist.plain_netlist(CASES / source, cell, tmp_path / "plain.sp")


def fake_extract(text, seen):
    """An extraction that writes text as the netlist and records whether the shared one stood meanwhile."""
    def extract(configuration, cell, folder):
        shared = folder.parent / f"{cell}.spice"
        seen.append(shared.is_file())
        written = folder / f"{cell}.spice"
        if text is None:
            raise NetlistError("signoff extract failed")
        written.write_text(text)
        return written
    return extract


def test_an_extraction_replaces_the_netlist_in_one_step(tmp_path, monkeypatch):
    folder = tmp_path / "build" / "extracted"
    folder.mkdir(parents=True)
    shared = folder / f"{CELL}.spice"
    shared.write_text("old\n")
    seen = []
    print("a second extraction runs in a folder of its own while the netlist stands")
    monkeypatch.setattr(netlist, "extract", fake_extract("new\n", seen))
    assert project.extraction(CELL, tmp_path) == shared
    assert seen == [True] and shared.read_text() == "new\n"
    assert [path.name for path in folder.iterdir()] == [shared.name]

    print("an unchanged netlist keeps its file, and so the job cache's stamp")
    stamp = shared.stat().st_mtime_ns
    monkeypatch.setattr(netlist, "extract", fake_extract("new\n", seen))
    project.extraction(CELL, tmp_path)
    assert shared.stat().st_mtime_ns == stamp


def test_a_failed_extraction_leaves_the_netlist_alone(tmp_path, monkeypatch):
    folder = tmp_path / "build" / "extracted"
    folder.mkdir(parents=True)
    shared = folder / f"{CELL}.spice"
    shared.write_text("old\n")
    monkeypatch.setattr(netlist, "extract", fake_extract(None, []))
    print("a failing extraction raises and leaves the last netlist and no folder behind")
    with pytest.raises(NetlistError, match="failed"):
        project.extraction(CELL, tmp_path)
    assert shared.read_text() == "old\n"
    assert [path.name for path in folder.iterdir()] == [shared.name]
