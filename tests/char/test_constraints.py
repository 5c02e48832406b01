"""The setup and hold bench: what STA reads from a table, the bisection and the figures it judges."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/char"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "char"))
import constraints  # noqa: E402
import liberty_read  # noqa: E402
from spice import SimulationError  # noqa: E402

CELL = "kudu_t333__tgdff_1"


def table(kind, edge, path=CASES / "constraints.lib"):
    cell = liberty_read.read(path).find("cell", CELL)
    return constraints.constraint_table(cell, "D", "CLK", kind, edge)


# What STA reads, by hand from tests/cases/char/constraints.lib
@pytest.mark.parametrize("data_slew, clock_slew, expected", [
    (0.01, 0.01, 0.1),
    (1.0, 0.01, 0.3),      # D slew runs along index_1
    (0.01, 1.0, 0.2),
    (0.505, 0.505, 0.275),  # the mean of the four corners
    (1.99, 0.01, 0.5),     # straight on past the last point
])
def test_setup_over_both_slews(data_slew, clock_slew, expected):
    assert constraints.lookup(table("setup", "rise"), data_slew, clock_slew) == pytest.approx(expected)


@pytest.mark.parametrize("data_slew, clock_slew, expected", [
    (0.1, 1.0, 0.3),
    (0.55, 0.01, 0.25),    # halfway between the D points 0.1 and 1
    (1.0, 0.505, 0.5),
])
def test_hold_follows_the_template_variables(data_slew, clock_slew, expected):
    # hold_2x3 puts the CLK slew on index_1 and the D slew on index_2
    assert constraints.lookup(table("hold", "rise"), data_slew, clock_slew) == pytest.approx(expected)


@pytest.mark.parametrize("data_slew", [0.01, 1.0])
def test_one_axis_table_ignores_the_other_slew(data_slew):
    assert constraints.lookup(table("hold", "fall"), data_slew, 0.505) == pytest.approx(0.07)


def test_axis_of_one_point_reads_its_values(tmp_path):
    text = (CASES / "constraints.lib").read_text()
    text = text.replace('index_2 ("0.01, 1");', 'index_2 ("0.5");', 1)
    text = text.replace('values ("0.1, 0.2", \\\n                  "0.3, 0.5");', 'values ("0.1", "0.3");')
    assert 'index_2 ("0.5")' in text and 'values ("0.1", "0.3")' in text
    path = tmp_path / "one_point.lib"
    path.write_text(text)
    assert constraints.lookup(table("setup", "rise", path), 1.0, 0.01) == pytest.approx(0.3)
    assert constraints.lookup(table("setup", "rise", path), 0.505, 1.0) == pytest.approx(0.2)


def test_table_over_another_variable_fails():
    with pytest.raises(SimulationError, match="total_output_net_capacitance, which is not a slew of D or CLK"):
        constraints.lookup(table("setup", "fall"), 0.1, 0.1)


def test_missing_arc_fails(tmp_path):
    text = (CASES / "constraints.lib").read_text().replace("hold_rising", "hold_falling")
    path = tmp_path / "no_hold.lib"
    path.write_text(text)
    with pytest.raises(SimulationError, match="has 0 hold_rising arcs to CLK"):
        table("hold", "rise", path)


def sta_reads(tmp_path, library, kind, edge, data_slew, clock_slew):
    """The library setup or hold time in an OpenSTA report of one flop fed from ports."""
    (tmp_path / "top.v").write_text(
        f"module top (CLK, D, Q);\n  input CLK, D;\n  output Q;\n"
        f"  {CELL} u0 (.CLK(CLK), .D(D), .Q(Q), .QN());\nendmodule\n")
    delay = "max" if kind == "setup" else "min"
    (tmp_path / "run.tcl").write_text(f"""read_liberty {library}
read_verilog top.v
link_design top
create_clock -name clk -period 10 [get_ports CLK]
set_clock_transition {clock_slew} [get_clocks clk]
set_input_delay 0 -clock clk [get_ports D]
set_input_transition {data_slew} [get_ports D]
report_checks -path_delay {delay} -{edge}_to u0/D -format full -digits 6
""")
    result = subprocess.run(["sta", "-no_init", "-exit", "run.tcl"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    found = re.findall(rf"^\s*(-?[\d.]+)\s+[-\d.]+\s+library {kind} time", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and len(found) == 1, result.stdout + result.stderr
    value = float(found[0])
    return -value if kind == "setup" else value


@pytest.mark.skipif(shutil.which("sta") is None, reason="OpenSTA is not on PATH")
@pytest.mark.parametrize("kind, edge, data_slew, clock_slew", [
    ("setup", "fall", 0.2, 0.07),
    ("hold", "rise", 0.6, 0.2),
])
def test_lookup_is_what_opensta_reads(tmp_path, kind, edge, data_slew, clock_slew):
    library = ROOT / "lib/kudu_t333__tt_025C_1v80.lib"
    cell = liberty_read.read(library).find("cell", CELL)
    ours = constraints.lookup(constraints.constraint_table(cell, "D", "CLK", kind, edge), data_slew, clock_slew)
    assert sta_reads(tmp_path, library, kind, edge, data_slew, clock_slew) == pytest.approx(ours, abs=2e-6)


# Cases
def test_case_names_read_back():
    found = constraints.case("hold_fall_d1000_c35")
    assert (found.kind, found.edge, found.data_slew, found.clock_slew) == ("hold", "fall", 1.0, 0.035)
    assert [found.name for found in constraints.CASES] == [constraints.case(found.name).name
                                                           for found in constraints.CASES]


@pytest.mark.parametrize("text", ["setup_up_d350_c10", "setup_rise_350_c10", "setup_rise_d0350_c10", "hold_rise_d1"])
def test_garbled_case_fails(text):
    with pytest.raises(SimulationError, match=f"case '{text}'"):
        constraints.case(text)


def test_fixed_list_covers_every_constraint_and_the_slew_corner():
    kinds = {(found.kind, found.edge) for found in constraints.CASES}
    assert kinds == {(kind, edge) for kind in constraints.KINDS for edge in constraints.EDGES}
    corner = {(found.kind, found.edge) for found in constraints.CASES if found.data_slew == found.clock_slew == 1.0}
    assert corner == kinds


# Figures
@pytest.mark.parametrize("simulated, stated, passes", [
    (0.100, 0.0951, True),    # 5% of 100 ps is the tolerance
    (0.100, 0.0949, False),
    (0.010, 0.0081, True),    # 2 ps where 5% is less
    (0.010, 0.0079, False),
    (-0.012, -0.0139, True),
    (-0.012, -0.0141, False),
])
def test_tolerance_just_past_each_limit(simulated, stated, passes):
    figures = constraints.figures(simulated, stated, True)
    assert (figures["margin"] >= 0) == passes


def test_wrong_value_at_the_stated_gap_counts():
    assert constraints.figures(0.1, 0.2, False)["wrong"] == 1
    assert constraints.figures(0.1, 0.2, True)["wrong"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_is_the_least_of_its_constraint(order):
    cases = [constraints.case("hold_rise_d10_c10"), constraints.case("hold_rise_d1000_c10"),
             constraints.case("setup_fall_d10_c10")]
    margins = [0.003, -0.2, 0.001]
    results = [(found, {"margin": margin}) for found, margin in zip(cases[:2][::order] + cases[2:],
                                                                     margins[:2][::order] + margins[2:])]
    assert constraints.worst_margins(results) == {"hold_rise": -0.2, "setup_fall": 0.001}


# Bisection, on a stand-in for the simulated race
def stand_in(boundary, delay=0.3, push=0.0):
    runs = []

    def race(gap):
        runs.append(gap)
        if gap < boundary:
            return False, None
        return True, delay * (1 + push / max(gap - boundary, 1e-6))
    return race, runs


def test_bisection_lands_on_the_boundary():
    race, runs = stand_in(0.1234)
    value = constraints.bisect(race, "stand-in")
    assert 0 <= value - 0.1234 <= 0.0005
    assert len(runs) == constraints.BISECTION_STEPS + 2


def test_push_out_just_past_the_limit_fails():
    race, _ = stand_in(0.1, push=constraints.PUSH_OUT * 0.010 * 1.01)
    assert 0.110 < constraints.bisect(race, "stand-in") < 0.111


@pytest.mark.parametrize("boundary, message", [
    (constraints.GAP_PASS + 0.1, "fails even at a gap of"),
    (constraints.GAP_FAIL - 0.1, "still passes at a gap of .* no bracket"),
])
def test_bisection_without_a_bracket_fails(boundary, message):
    race, _ = stand_in(boundary)
    with pytest.raises(SimulationError, match=message):
        constraints.bisect(race, "stand-in")


# Races
class Answers:
    """A session that answers every measure from a fixed table."""

    def __init__(self, answers):
        self.answers = answers
        self.commands = []

    def values(self, commands, names, where):
        self.commands += commands
        return {name: self.answers[name] for name in names}


def flop(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt {CELL} CLK D Q QN VGND VNB VPB VPWR\n.ends\n")
    recipe = {"clock": "CLK", "data": "D", "q": "Q", "qn": "QN", "state": {"s1": "!IQ", "m1": "IQ"}}
    return constraints.Flop(CELL, recipe, tmp_path / "header.spice", netlist, 1.8)


def test_race_reads_clock_to_q_from_the_clock_edge(tmp_path):
    # Hold of a rising D starts from Q high and must end with Q low.
    session = Answers({"q_start": 1.8, "q_end": 0.0, "qn_end": 1.8, "q_cross": 0.95e-9})
    right, delay = flop(tmp_path).race(session, constraints.case("hold_rise_d10_c600"), 0.05)
    # CLK crosses 50% half its 1 ns ramp after LEAD
    assert right and delay == pytest.approx(0.95 - (constraints.LEAD + 0.5))
    assert any("q_cross when v(q)=0.9 fall=LAST" in command for command in session.commands)


@pytest.mark.parametrize("q_end, qn_end", [(1.8, 1.8), (0.0, 0.0), (1.8, 0.0)])
def test_race_with_wrong_outputs_fails_the_gap(tmp_path, q_end, qn_end):
    session = Answers({"q_start": 1.8, "q_end": q_end, "qn_end": qn_end})
    assert flop(tmp_path).race(session, constraints.case("hold_rise_d10_c10"), 0.05) == (False, None)


def test_race_from_the_wrong_state_stops(tmp_path):
    session = Answers({"q_start": 0.0, "q_end": 0.0, "qn_end": 1.8})
    with pytest.raises(SimulationError, match="does not start from Q=1"):
        flop(tmp_path).race(session, constraints.case("hold_rise_d10_c10"), 0.05)


def test_deck_wires_ports_by_the_netlist(tmp_path):
    deck = flop(tmp_path).deck()
    assert f"Xdut clk d q qn 0 0 vpwr vpwr {CELL}" in deck
    assert ".nodeset v(xdut.s1)={(1-state)*vdd}" in deck


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other A Y VGND VPWR\n.ends\n")
    with pytest.raises(SimulationError, match=f"has no .subckt {CELL}"):
        constraints.Flop(CELL, {}, tmp_path / "header.spice", netlist, 1.8)


# Inputs of the command
def run(tmp_path, config_text, *extra, env=None):
    config = tmp_path / "config.toml"
    config.write_text(config_text)
    command = [sys.executable, str(ROOT / "benches/constraints.py"), "--config", str(config), "--cell", CELL,
               "--work", str(tmp_path / "work"), *extra]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=env or {"PATH": "/usr/bin:/bin"})


def test_no_corner_outside_signoff_fails(tmp_path):
    result = run(tmp_path, "")
    assert result.returncode == 1 and "no corner: give --corner or run under signoff" in result.stderr


@pytest.mark.parametrize("config, message", [
    ('[[corner]]\nname = "tt"\nlib = ["lib/none.lib"]\n', "cannot read .*none.lib"),
    ('[[corner]]\nname = "ss"\nlib = ["lib/kudu_t333__ss_100C_1v60.lib"]\n', "no corner named tt"),
    ('[[corner]\nname = "tt"\n', "config.toml"),
    ('[[corner]]\nname = "tt"\nlib = ["lib/kudu_t272__tt_025C_1v80.lib"]\n', "holds cell kudu_t333__tgdff_1"),
])
def test_missing_or_garbled_input_fails(tmp_path, config, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt {CELL} CLK D Q QN VGND VNB VPB VPWR\n.ends\n")
    result = run(tmp_path, config, "--corner", "tt", "--vdd", "1.8", "--header", str(tmp_path / "header.spice"),
                 "--netlist", str(netlist))
    assert result.returncode == 1 and re.search(message, result.stderr), result.stderr
