"""Liberty parser and serialiser tests."""

import os
import time
from pathlib import Path

import pytest

from aver.liberty import Attribute, Complex, Group, LibertyError, dump, format_number, parse, parse_text

CASES = Path(__file__).parent / "cases"
KIT_CELL = "sky130_fd_sc_hd__dfrtp_1"


def kit_file() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.skip("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    if not path.exists():
        pytest.skip(f"{path} is not installed")
    return path


@pytest.fixture(scope="module")
def kit_library():
    path = kit_file()
    print(f"parsing {path.name}")
    start = time.perf_counter()
    library = parse(path)
    elapsed = time.perf_counter() - start
    print(f"parsed in {elapsed:.2f} s")
    return library, elapsed


def test_kit_parse_time(kit_library):
    library, elapsed = kit_library
    cells = library.groups_of("cell")
    print(f"library {library.name}: {len(cells)} cells, {elapsed:.2f} s")
    assert library.kind == "library"
    assert library.name == "sky130_fd_sc_hd__tt_025C_1v80"
    assert len(cells) == 428
    assert elapsed < 5.0


def test_dfrtp_round_trip(kit_library, tmp_path):
    library, _ = kit_library
    cell = library.group("cell", KIT_CELL)
    assert cell is not None

    # write the cell and read it back
    print(f"dumping {KIT_CELL}")
    path = tmp_path / "dfrtp_1.lib"
    path.write_text(dump(cell))
    again = parse(path)
    print(f"read back {len(again.children)} children")
    assert again == cell

    # check the tree beneath
    pins = [pin.name for pin in again.groups_of("pin")]
    print(f"pins {pins}")
    assert pins == ["CLK", "D", "Q", "RESET_B"]
    assert again.group("ff").attr("clear") == "!RESET_B"


def test_library_round_trip(kit_library):
    library, _ = kit_library
    print("dumping the whole kit library")
    text = dump(library)
    again = parse_text(text, "dumped kit library")
    print(f"read back {len(again.groups_of('cell'))} cells")
    assert again == library


def test_line_numbers(kit_library):
    library, _ = kit_library
    path = kit_file()
    lines = path.read_text().splitlines()
    cell = library.group("cell", KIT_CELL)
    print(f"{KIT_CELL} opens on line {cell.line}")
    assert lines[cell.line - 1].strip() == f'cell ("{KIT_CELL}") {{'
    area = cell.attribute("area")
    assert lines[area.line - 1].strip().startswith("area :")


def test_small_library_features():
    library = parse(CASES / "small_library.lib")
    print("read the small library through its comments and continuations")
    assert library.attr("time_unit") == "1ns"
    assert library.attribute("time_unit").quoted is True
    assert library.first_complex("capacitive_load_unit").values == ["1.0", "pf"]
    assert library.first_complex("capacitive_load_unit").quoted == [False, True]
    assert library.first_complex("define").values == ["violation_delay_degrade_pct", "timing", "string"]
    hold = library.group("cell", "test_flop").group("pin", "D").group("timing").group("rise_constraint")
    assert hold.first_complex("values").values == ["0.01, 0.02", "0.03, 0.04"]
    assert [child.name if not isinstance(child, Group) else child.kind for child in library.children[:4]] == \
        ["define", "technology", "delay_model", "time_unit"]


@pytest.mark.parametrize("name, line, words", [
    ("unclosed_group.lib", 3, "is not closed before"),
    ("unclosed_library.lib", 5, "the file ends inside"),
    ("extra_brace.lib", 6, "follows the end of"),
    ("trailing_text.lib", 4, "follows the end of"),
    ("missing_semicolon.lib", 3, "missing ';'"),
    ("missing_complex_semicolon.lib", 4, "missing ';'"),
    ("missing_colon.lib", 4, "expected ':' or '('"),
    ("unterminated_string.lib", 4, "string is not closed"),
    ("unterminated_comment.lib", 3, "comment is not closed"),
])
def test_garbled_file(name, line, words):
    path = CASES / name
    print(f"parsing {name}, expecting line {line}")
    with pytest.raises(LibertyError) as caught:
        parse(path)
    message = str(caught.value)
    print(message)
    assert message.startswith(f"{path}:{line}: ")
    assert words in message
    assert caught.value.line == line


def test_missing_file(tmp_path):
    path = tmp_path / "nokit.lib"
    print(f"parsing {path}")
    with pytest.raises(LibertyError) as caught:
        parse(path)
    print(caught.value)
    assert str(caught.value) == f"{path}:0: no such file"


def test_format_number():
    print("writing numbers with 10 significant figures")
    assert format_number(0.1234567) == "0.1234567000"
    assert format_number(25.0) == "25.00000000"
    assert format_number(0.0) == "0.0000000000"
    assert format_number(-1.5e-5) == "-0.00001500000000"
    assert format_number(1234.5) == "1234.500000"
    assert format_number(12345678901.0) == "12345678900.0"
    assert float(format_number(0.123456789012)) == 0.123456789


def test_dump_style():
    print("dumping a hand-built group")
    library = Group("library", ["demo"])
    library.add(Complex("define", ["sim_opt", "timing", "string"], quoted=[False, False, False]))
    library.add_attribute("time_unit", "1ns")
    library.add_attribute("nom_voltage", 1.8)
    library.add(Attribute("default_wire_load_mode", "top", quoted=False))
    library.add_complex("voltage_map", ["VPWR", 1.8])
    table = library.add_group("cell", ["demo_cell"]).add_group("rise_constraint", ["hold_2_2"])
    table.add_complex("index_1", ["0.1, 1.0"])
    table.add_complex("values", ["0.01, 0.02", "0.03, 0.04"])
    text = dump(library)
    print(text)
    assert text == (
        'library ("demo") {\n'
        "    define(sim_opt,timing,string);\n"
        '    time_unit : "1ns";\n'
        "    nom_voltage : 1.800000000;\n"
        "    default_wire_load_mode : top;\n"
        '    voltage_map("VPWR", 1.800000000);\n'
        "\n"
        '    cell ("demo_cell") {\n'
        '        rise_constraint ("hold_2_2") {\n'
        '            index_1("0.1, 1.0");\n'
        '            values("0.01, 0.02", \\\n'
        '                "0.03, 0.04");\n'
        "        }\n"
        "    }\n"
        "}\n"
    )
