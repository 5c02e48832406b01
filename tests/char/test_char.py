import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/char"
sys.path.insert(0, str(ROOT / "char"))
import liberty  # noqa: E402
from bench import Wave  # noqa: E402
from spice import Corner, SimulationError, corner_label, find_corner, parse_values  # noqa: E402

TT = Corner("tt", "tt", 1.8, 25.0)


def lines(name):
    return (CASES / name).read_text().splitlines(keepends=True)


# Reading ngspice's answers
def test_values_read():
    values = parse_values(lines("measures_good.txt"), ["qa_50", "qa_20"], "point 3")
    assert values == {"qa_50": 4.812345e-10, "qa_20": 4.712345e-10}


@pytest.mark.parametrize("case, message", [
    ("measures_missing.txt", r"point 3: no result for qa_20"),
    ("measures_garbled.txt", r"point 3: cannot read qa_20 from 'qa_20 = 4.71234.5e-10'"),
    ("measures_failed.txt", r"point 3: measure qa_20 failed: Error: measure  qa_20  when\(WHEN\) : out of interval"),
])
def test_bad_answer_fails_by_name(case, message):
    with pytest.raises(SimulationError, match=message):
        parse_values(lines(case), ["qa_50", "qa_20"], "point 3")


def test_failed_analysis_stops_the_run():
    text = ["ngspice 4 -> tran 1p 8.7n 0 1p\n", "doAnalyses: TRAN:  Timestep too small; time = 2e-10\n",
            "ngspice 5 -> print qa_50\n", "qa_50 = 1e-10\n"]
    with pytest.raises(SimulationError, match="point 1: 'tran 1p 8.7n 0 1p' failed"):
        parse_values(text, ["qa_50"], "point 1")


# Corners and names
def test_corner_labels():
    assert corner_label(TT) == "tt_025C_1v80"
    assert corner_label(Corner("ss", "ss", 1.6, 100.0)) == "ss_100C_1v60"
    assert corner_label(Corner("ff", "ff", 1.95, -40.0)) == "ff_n40C_1v95"


def test_corners_from_limits():
    corner = find_corner(ROOT / "signoff/kudu_t272.limits.toml", "ss")
    assert (corner.process, corner.vdd, corner.temp) == ("ss", 1.6, 100.0)
    with pytest.raises(SimulationError, match="no corner named fs"):
        find_corner(ROOT / "signoff/kudu_t272.limits.toml", "fs")
    with pytest.raises(SimulationError, match="garbled_template.toml"):
        find_corner(ROOT / "tests/cases/garbled_template.toml", "tt")


def test_overlapping_edges_fail():
    wave = Wave(0)
    wave.edge(1.0, 0.5, 1, 0.5)
    with pytest.raises(SimulationError, match="overlaps"):
        wave.edge(1.2, 0.1, 0, 0.1)


# Liberty writer
@pytest.mark.parametrize("values", [[0.0018, 0.0056], [0.0056, 0.0018]])
def test_capacitance_takes_the_worst_side_state(values):
    assert liberty.worst(values, "D rise") == 0.0056


def test_no_side_state_fails():
    with pytest.raises(liberty.LibertyError, match="D rise: no side state"):
        liberty.worst([], "D rise")


def record(name, kind="gate"):
    return {"cell": f"kudu_t272__{name}", "kind": kind, "template": "t272",
            "corner": {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25.0},
            "area_um2": 1.2512, "pins": [], "slews_ns": [0.01, 0.1], "loads_pf": [0.001, 0.01]}


def test_record_of_another_corner_fails():
    wrong = record("tap_1", "tap")
    wrong["corner"]["vdd"] = 1.6
    with pytest.raises(liberty.LibertyError, match="kudu_t272__tap_1: characterised at"):
        liberty.library([wrong], "t272", TT, "build/char/t272/tt")


def flop_record():
    flop = record("tgdff_1", "flop")
    grid = [[0.1, 0.2], [0.3, 0.4]]
    flop.update(recipe={"clock": "CLK", "data": "D", "q": "Q", "qn": "QN"},
                leakage=[{"when": "!CLK", "power_nw": 0.4}],
                capacitance_pf={"CLK": {"rise": [0.0015], "fall": [0.0015]}, "D": {"rise": [0.002], "fall": [0.002]}},
                quiet_energy_pj={key: [0.01, 0.01] for key in ("clock_rise_low", "clock_rise_high", "clock_fall_low",
                                                              "clock_fall_high", "clock_fall_flip_low",
                                                              "clock_fall_flip_high", "data_rise_open",
                                                              "data_fall_open", "data_rise_closed",
                                                              "data_fall_closed")},
                clock_to_output={key: grid for key in ("energy_q_rise", "energy_q_fall", "q_rise", "q_fall",
                                                       "q_rise_slew", "q_fall_slew", "qn_rise", "qn_fall",
                                                       "qn_rise_slew", "qn_fall_slew")},
                constraints=[constraint("setup", "rise")])
    return flop


def constraint(kind, edge, data_slews=(0.01, 0.1), clock_slews=(0.01, 0.05, 0.1), offset=0.0):
    """A table whose value is 1 x D slew + 10 x CLK slew, so each point tells its place."""
    return {"kind": kind, "edge": edge, "data_slews_ns": list(data_slews), "clock_slews_ns": list(clock_slews),
            "points": [[{"value_ns": offset + data + 10 * clock} for clock in clock_slews] for data in data_slews]}


def test_missing_constraint_fails():
    with pytest.raises(liberty.LibertyError, match="kudu_t272__tgdff_1: no setup fall constraint"):
        liberty.library([flop_record()], "t272", TT, "build/char/t272/tt")


def test_constraint_tables_run_over_d_slew_then_clk_slew(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import constraints
    import liberty_read
    flop = flop_record()
    flop["constraints"] = [constraint(kind, edge, offset=index) for index, (kind, edge) in
                           enumerate((kind, edge) for kind in ("setup", "hold") for edge in ("rise", "fall"))]
    path = tmp_path / "kudu_t272__tt_025C_1v80.lib"
    path.write_text(liberty.library([flop], "t272", TT, "build/char/t272/tt"))
    cell = liberty_read.read(path).find("cell", "kudu_t272__tgdff_1")
    for index, entry in enumerate(flop["constraints"]):
        table = constraints.constraint_table(cell, "D", "CLK", entry["kind"], entry["edge"])
        assert table.name == f"{entry['kind']}_2x3"
        for data in entry["data_slews_ns"]:
            for clock in entry["clock_slews_ns"]:
                assert constraints.lookup(table, data, clock) == pytest.approx(index + data + 10 * clock)


def test_constraint_tables_of_one_size_on_other_slews_fail():
    flop = flop_record()
    flop["constraints"] = [constraint("setup", "rise"), constraint("setup", "fall", clock_slews=(0.01, 0.07, 0.1)),
                           constraint("hold", "rise"), constraint("hold", "fall")]
    with pytest.raises(liberty.LibertyError, match="kudu_t272__tgdff_1: its setup fall table has the size of "
                                                   "template setup_2x3 on other slews"):
        liberty.library([flop], "t272", TT, "build/char/t272/tt")


def test_setup_and_hold_tables_may_take_their_own_slews(tmp_path):
    import liberty_read
    flop = flop_record()
    flop["constraints"] = [constraint("setup", edge, data_slews=(0.01, 0.3, 1.0), clock_slews=(0.01, 1.0))
                           for edge in ("rise", "fall")]
    flop["constraints"] += [constraint("hold", edge) for edge in ("rise", "fall")]
    library = liberty_read.parse(liberty.library([flop], "t272", TT, "build/char/t272/tt"), "flop.lib")
    names = [group.name for group in library.children("lu_table_template")]
    assert "setup_3x2" in names and "hold_2x3" in names


def test_constraint_table_of_the_wrong_shape_fails():
    flop = flop_record()
    flop["constraints"] = [constraint(kind, edge) for kind in ("setup", "hold") for edge in ("rise", "fall")]
    flop["constraints"][3]["points"].pop()
    with pytest.raises(liberty.LibertyError, match="kudu_t272__tgdff_1 hold fall: the table is not 2 by 3"):
        liberty.library([flop], "t272", TT, "build/char/t272/tt")


def test_non_positive_transition_fails():
    gate = record("inv_1")
    grid = [[0.1, 0.2], [0.3, 0.4]]
    gate.update(recipe={"input": "A", "output": "Y", "function": "!A"}, negative_unate=True,
                leakage=[{"when": "A", "power_nw": 0.3}], capacitance_pf={"A": {"rise": [0.002], "fall": [0.002]}},
                input_to_output={"rise": grid, "fall": grid, "rise_slew": grid, "fall_slew": [[0.1, 0.2], [0.0, 0.4]],
                                 "energy_rise": grid, "energy_fall": grid})
    with pytest.raises(liberty.LibertyError, match="fall_slew: a transition is not positive"):
        liberty.library([gate], "t272", TT, "build/char/t272/tt")
    gate["input_to_output"]["fall_slew"] = grid
    text = liberty.library([gate], "t272", TT, "build/char/t272/tt")
    assert 'function : "!A";' in text and "timing_sense : negative_unate;" in text


def test_library_name_must_match_its_corner(tmp_path):
    path = tmp_path / "tap.json"
    path.write_text(json.dumps(record("tap_1", "tap")))
    command = [sys.executable, str(ROOT / "char/liberty.py"), "--template", "t272", "--corner", "tt",
               "--limits", str(ROOT / "signoff/kudu_t272.limits.toml"), "--sources", "build/char/t272/tt"]
    wrong = subprocess.run(command + ["--out", str(tmp_path / "kudu_t272__ss_100C_1v60.lib"), str(path)],
                           capture_output=True, text=True)
    assert wrong.returncode == 1 and "makes kudu_t272__tt_025C_1v80.lib" in wrong.stderr
    right = subprocess.run(command + ["--out", str(tmp_path / "kudu_t272__tt_025C_1v80.lib"), str(path)],
                           capture_output=True, text=True)
    assert right.returncode == 0, right.stderr
    assert (tmp_path / "kudu_t272__tt_025C_1v80.lib").read_text().startswith("/* Generated by char/liberty.py")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "inv_1.json"
    path.write_text('{"cell": "kudu_t272__inv_1", ')
    command = [sys.executable, str(ROOT / "char/liberty.py"), "--template", "t272", "--corner", "tt",
               "--limits", str(ROOT / "signoff/kudu_t272.limits.toml"), "--sources", "build/char/t272/tt",
               "--out", str(tmp_path / "kudu_t272__tt_025C_1v80.lib"), str(path)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 1 and "inv_1.json" in result.stderr
    assert not (tmp_path / "kudu_t272__tt_025C_1v80.lib").exists()


# Setup and hold bisection, on a stand-in for the simulated race
from tasks import BISECTION_STEPS, GAP_FAIL, GAP_PASS, PUSH_OUT, WINDOW_STEPS, FlopTask, neighbour_guess  # noqa: E402


class StandIn(FlopTask):
    def __init__(self, boundary, delay=0.3, push=0.0):
        self.cell = "stand_in"
        self.boundary, self.delay, self.push = boundary, delay, push
        self.runs = 0

    def race(self, session, kind, rising, gap, data_slew, clock_slew):
        self.runs += 1
        if gap < self.boundary:
            return None
        # The delay pushes out as the gap closes on the boundary
        return self.delay * (1 + self.push / max(gap - self.boundary, 1e-6))


def test_bisection_lands_on_the_boundary():
    stand_in = StandIn(0.1234)
    result = stand_in.bisect(None, "setup", True, 0.01, 0.01)
    assert 0 <= result["value_ns"] - 0.1234 <= result["step_ns"] <= 0.001
    assert stand_in.runs == BISECTION_STEPS + 2


def test_push_out_just_past_the_limit_fails():
    # At 10 ps past the boundary the delay is pushed out by just over PUSH_OUT.
    push = PUSH_OUT * 0.010 * 1.01
    result = StandIn(0.1, push=push).bisect(None, "hold", False, 0.01, 0.01)
    assert result["value_ns"] > 0.110
    assert result["value_ns"] - 0.110 < 0.001


@pytest.mark.parametrize("boundary, message", [
    (GAP_PASS + 0.1, "fails even at a gap of"),
    (GAP_FAIL - 0.1, "still passes at a gap of .* no bracket"),
])
def test_bisection_without_a_bracket_fails(boundary, message):
    with pytest.raises(SimulationError, match=message):
        StandIn(boundary).bisect(None, "setup", False, 1.0, 0.01)


@pytest.mark.parametrize("guess", [0.1234, 0.12, 0.13, -0.4, 1.2, GAP_FAIL, GAP_PASS, GAP_FAIL - 1, GAP_PASS + 1])
def test_bisection_from_a_guess_lands_where_the_whole_search_does(guess):
    whole = StandIn(0.1234).bisect(None, "setup", True, 0.01, 0.01)
    assert StandIn(0.1234).bisect(None, "setup", True, 0.01, 0.01, guess)["value_ns"] == whole["value_ns"]


def test_a_close_guess_saves_runs():
    stand_in = StandIn(0.1234)
    stand_in.bisect(None, "hold", True, 0.01, 0.01, 0.125)
    # the reference, both ends of the window and its halvings
    assert stand_in.runs == 3 + WINDOW_STEPS.bit_length() - 1


@pytest.mark.parametrize("guess, runs", [(0.1234 - 0.2, 1 + 5 + 8), (0.1234 + 0.2, 1 + 6 + 8)])
def test_a_far_guess_widens_the_window_twice_as_far_each_time(guess, runs):
    stand_in = StandIn(0.1234)
    value = stand_in.bisect(None, "hold", True, 0.01, 0.01, guess)["value_ns"]
    # 0.2 ns is 400 steps: the window moves by 32, 64, 128 and 256 steps and halves the last 256 steps.
    # Below the boundary the end it leaves is known to fail; above it the first window's top passes too.
    assert stand_in.runs == runs
    assert 0 <= value - 0.1234 <= 0.0005


@pytest.mark.parametrize("boundary, message", [
    (GAP_PASS + 0.1, "fails even at a gap of"),
    (GAP_FAIL - 0.1, "still passes at a gap of .* no bracket"),
])
def test_bisection_from_a_guess_without_a_bracket_fails(boundary, message):
    with pytest.raises(SimulationError, match=message):
        StandIn(boundary).bisect(None, "setup", False, 1.0, 0.01, 0.0)


def test_guess_from_the_points_before():
    points = [[{"value_ns": 0.1}, {"value_ns": 0.15}, None], [{"value_ns": 0.3}, None, None],
              [None, None, None]]
    # one point before is no line
    assert neighbour_guess(points, 0, 0) is None
    assert neighbour_guess(points, 0, 1) is None
    assert neighbour_guess(points, 1, 0) is None
    assert neighbour_guess(points, 0, 2) == pytest.approx(0.2)
    assert neighbour_guess(points, 2, 0) == pytest.approx(0.5)
    assert neighbour_guess(points, 1, 1) == pytest.approx(0.35)


# Recipes
import characterise  # noqa: E402


@pytest.mark.parametrize("text, message", [
    ('[inv_1]\nkind = "gate"\ninput = "A"\noutput = "Y"\n', "inv_1 has no function"),
    ('[inv_1]\nkind = "latch"\n', "kind 'latch'"),
    ('[inv_1]\nkind = "gate"\ninput = "B"\noutput = "Y"\nfunction = "!B"\n', "names B, which is not a pin"),
    ('[tap_1]\nkind = "tap"\n', "no entry for inv_1"),
    ('[inv_1\nkind = "gate"\n', "recipes"),
])
def test_bad_recipe_fails(tmp_path, text, message):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    pins = [{"name": "A", "direction": "input"}, {"name": "Y", "direction": "output"}]
    with pytest.raises(SimulationError, match=message):
        characterise.load_recipe(path, "inv_1", pins)


def test_missing_netlist_fails(tmp_path):
    command = [sys.executable, str(ROOT / "char/characterise.py"), "--sym", str(ROOT / "cells/inv_1.sym"),
               "--template", "t272", "--corner", "tt", "--limits", str(ROOT / "signoff/kudu_t272.limits.toml"),
               "--netlist", str(tmp_path / "none.spice"), "--report", str(CASES / "inv_1.report.json"),
               "--work", str(tmp_path / "work"), "--out", str(tmp_path / "inv_1.json")]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 1 and "cannot read netlist" in result.stderr
    assert not (tmp_path / "inv_1.json").exists()


@pytest.mark.parametrize("level, stored, holds", [(0.17, 0, True), (0.19, 0, False), (1.63, 1, True), (1.61, 1, False)])
def test_run_must_start_from_the_seeded_state(level, stored, holds):
    stand_in = StandIn(0.0)
    stand_in.vdd = 1.8
    if holds:
        stand_in.start_check({"q_start": level}, stored, "point 1")
    else:
        with pytest.raises(SimulationError, match=f"point 1: the run does not start from Q={stored}"):
            stand_in.start_check({"q_start": level}, stored, "point 1")


def test_process_the_kit_lacks_fails():
    from spice import header
    with pytest.raises(SimulationError, match="no complete section nokit"):
        header(Corner("tt", "nokit", 1.8, 25.0))


def test_deck_that_does_not_load_fails(tmp_path):
    from spice import Session
    deck = tmp_path / "broken.sp"
    deck.write_text(f"* broken\n.include {tmp_path / 'none.spice'}\nV1 a 0 1\n.end\n")
    with pytest.raises(SimulationError, match="loading broken.sp: ngspice ended before answering: Error: Could not find include"):
        Session(deck, tmp_path / "run")


# JSON inputs of the characteriser and the Liberty writer
@pytest.mark.parametrize("text", [None, "{\"cell\": ", ""], ids=["missing", "garbled", "empty"])
def test_bad_json_input_fails_naming_the_file(tmp_path, text):
    from files import read_json
    path = tmp_path / "record.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(liberty.LibertyError, match="record.json"):
        read_json(path, liberty.LibertyError)
