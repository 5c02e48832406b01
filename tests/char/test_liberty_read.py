import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/char"
sys.path.insert(0, str(ROOT / "char"))
import liberty_read  # noqa: E402


def test_tree_and_tables():
    library = liberty_read.read(CASES / "arcs.lib")
    assert library.name == "kudu_t272__tt_025C_1v80"
    assert library.attribute("time_unit") == "1ns"
    assert library.attribute("capacitive_load_unit") == ["1", "pf"]
    assert [entry.value for entry in library.entries("voltage_map")] == [["VPWR", "1.8"], ["VGND", "0.0"]]

    flop = library.find("cell", "kudu_t272__tgdff_1")
    assert [pin.name for pin in flop.children("pin")] == ["Q", "QN", "D", "CLK"]
    assert flop.find("ff").args == ["IQ", "IQN"]

    # values continued over three lines
    rise = liberty_read.table(flop.find("pin", "Q").find("timing").find("cell_rise"))
    assert rise.index_1 == [0.01, 0.04, 0.16]
    assert rise.values[1] == [0.4, 0.411, 0.42]

    # indexes taken from the template
    inverter = library.find("cell", "kudu_t272__inv_1")
    fall = liberty_read.table(inverter.find("pin", "Y").find("timing").find("cell_fall"))
    assert fall.index_2 == [0.0005, 0.0025, 0.01]
    assert fall.at(1, 1) == 0.141

    # one axis and scalar
    power = liberty_read.table(flop.find("pin", "Q").find("internal_power").find("rise_power"))
    assert power.values == [[0.0031], [0.0032], [0.0035]]
    setup = liberty_read.table(flop.find("pin", "D").find("timing").find("rise_constraint"))
    assert (setup.index_1, setup.index_2, setup.values) == ([], [], [[0.061]])


@pytest.mark.parametrize("name, line", [
    ("missing_semicolon", 4),
    ("unbalanced_brace", 6),
    ("unclosed_group", 4),
    ("unterminated_string", 4),
    ("empty", 1),
])
def test_garbled_file_names_its_line(name, line):
    with pytest.raises(liberty_read.LibertyError, match=rf"{name}\.lib:{line}: "):
        liberty_read.read(CASES / f"{name}.lib")


def test_values_must_fill_indexes():
    with pytest.raises(liberty_read.LibertyError, match=r"table_count\.lib:13: values of cell_rise"):
        liberty_read.read(CASES / "table_count.lib")
