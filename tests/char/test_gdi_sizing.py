import csv
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))
from spice import SPICEINIT, SimulationError, header  # noqa: E402

loader = importlib.util.spec_from_file_location("gdi_sizing", ROOT / "benches/sizing/gdi_sizing.py")
gdi_sizing = importlib.util.module_from_spec(loader)
loader.loader.exec_module(gdi_sizing)

REPORT = ROOT / "doc/results/gdi_sizing.rst"
DFF = gdi_sizing.FLOPS["gdidff_1"]
TFF = gdi_sizing.FLOPS["gditff_1"]
CONDITIONS = gdi_sizing.CONDITIONS
BENCH = CONDITIONS[gdi_sizing.BENCH]
MINIMUM = gdi_sizing.MINIMUM
DELAY = 150e-12


def sized(flop, sizing=None):
    sizing = sizing or {role: MINIMUM for role in flop["roles"]}
    return dict(flop, sizes=gdi_sizing.cell_sizes(flop, sizing))


# Measures as a clean run prints them
def clean_values(name, flop, condition):
    """Q and QN on their rails, internal nets alternating between the rails edge by edge, every output edge
    DELAY after CLK and charges that make 1 uW at tt."""
    vdd = condition.corner.vdd
    states = gdi_sizing.expected_states(name, flop["pattern"])
    values = {}
    for k in range(1, len(states)):
        clock = gdi_sizing.edge_time(k, condition.period) + 60e-12
        values[f"clk_{k}"] = clock
        for index in range(len(condition.samples)):
            values[f"q_{k}_{index}"] = states[k] * vdd
            values[f"qn_{k}_{index}"] = (1 - states[k]) * vdd
            for net in gdi_sizing.internal_nets(flop):
                values[f"{net}_{k}_{index}"] = (k % 2) * vdd
        if states[k] != states[k - 1]:
            values[f"q_{k}"] = values[f"qn_{k}"] = clock + DELAY
    cycles = len(flop["pattern"]) - 1
    charge = 1e-6 * cycles * condition.period / vdd
    values.update(charge_dut=-charge / 2, charge_in=-charge, charge_replica=-charge / 2)
    return values


def judge(monkeypatch, tmp_path, values, name="gdidff_1", flop=DFF, condition=BENCH):
    monkeypatch.setattr(gdi_sizing, "simulate", lambda folder, text: values)
    return gdi_sizing.check(name, sized(flop), condition, tmp_path)


def first_edge(states, level):
    return next(k for k in range(1, len(states)) if states[k] == level)


# Function check
@pytest.mark.parametrize("label", ["tt_low", "ss_1v44"])
@pytest.mark.parametrize("pin", ["q", "qn"])
@pytest.mark.parametrize("rail", [1, 0], ids=["high", "low"])
@pytest.mark.parametrize("distance, wrong", [(0.099, 0), (0.101, 1), (-0.099, 0), (-0.101, 1)],
                         ids=["inside", "past", "beyond_rail_inside", "beyond_rail_past"])
def test_margin_on_both_rails(monkeypatch, tmp_path, label, pin, rail, distance, wrong):
    condition = CONDITIONS[label]
    vdd = condition.corner.vdd
    values = clean_values("gdidff_1", DFF, condition)
    states = gdi_sizing.expected_states("gdidff_1", DFF["pattern"])
    k = first_edge(states, rail if pin == "q" else 1 - rail)
    index = len(condition.samples) - 1
    values[f"{pin}_{k}_{index}"] = vdd * (1 - distance) if rail else vdd * distance
    outcome = judge(monkeypatch, tmp_path, values, condition=condition)
    assert outcome["wrong"] == wrong
    assert outcome["pass"] == (wrong == 0)
    assert outcome["worst"] == pytest.approx(abs(distance), rel=1e-9)
    assert outcome["samples"] == 2 * 10 * len(condition.samples)


def test_clean_run_passes(monkeypatch, tmp_path):
    outcome = judge(monkeypatch, tmp_path, clean_values("gdidff_1", DFF, BENCH))
    assert outcome["pass"] and outcome["wrong"] == 0 and outcome["worst"] == 0


def test_toggle_flop_is_judged_against_its_toggled_state(monkeypatch, tmp_path):
    outcome = judge(monkeypatch, tmp_path, clean_values("gditff_1", TFF, BENCH), "gditff_1", TFF)
    assert outcome["pass"]

    # the same outputs read as a D flop would follow T itself
    values = clean_values("gdidff_1", TFF, BENCH)
    outcome = judge(monkeypatch, tmp_path, values, "gditff_1", TFF)
    toggled = gdi_sizing.expected_states("gditff_1", TFF["pattern"])
    differ = sum(a != b for a, b in zip(toggled[1:], TFF["pattern"][1:]))
    assert differ > 0
    assert outcome["wrong"] == 2 * 2 * differ


# Worst, least and greatest
@pytest.mark.parametrize("first, last", [(0.03, 0.07), (0.07, 0.03)], ids=["last_worst", "first_worst"])
def test_worst_sample(monkeypatch, tmp_path, first, last):
    values = clean_values("gdidff_1", DFF, BENCH)
    values["q_1_0"] = 1.8 * (1 - first)
    values["qn_10_1"] = 1.8 * last
    outcome = judge(monkeypatch, tmp_path, values)
    assert outcome["worst"] == pytest.approx(0.07)
    assert outcome["error"] == pytest.approx(0.10)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_highest_low_and_lowest_high(monkeypatch, tmp_path, order):
    values = clean_values("gdidff_1", DFF, BENCH)
    lows, highs = [0.3, 0.5][::order], [1.5, 1.2][::order]
    values["s1_2_0"], values["s1_8_1"] = lows
    values["s1_3_0"], values["s1_9_1"] = highs
    outcome = judge(monkeypatch, tmp_path, values)
    assert outcome["levels"]["s1"] == pytest.approx([0.5, 1.2])
    assert outcome["pass"]


def edges_of(name, flop, slot):
    states = gdi_sizing.expected_states(name, flop["pattern"])
    pin, level = gdi_sizing.EDGES[slot]
    return [k for k in range(1, len(states))
            if states[k] != states[k - 1] and (states[k] if pin == "Q" else 1 - states[k]) == level]


@pytest.mark.parametrize("slot", range(4), ids=["q_rise", "qn_fall", "q_fall", "qn_rise"])
@pytest.mark.parametrize("first, last", [(250e-12, 300e-12), (300e-12, 250e-12)], ids=["last_slowest", "first_slowest"])
def test_slowest_edge_of_each_kind(tmp_path, slot, first, last):
    values = clean_values("gdidff_1", DFF, BENCH)
    ks = edges_of("gdidff_1", DFF, slot)
    assert len(ks) >= 2
    pin = gdi_sizing.EDGES[slot][0].lower()
    values[f"{pin}_{ks[0]}"] = values[f"clk_{ks[0]}"] + first
    values[f"{pin}_{ks[-1]}"] = values[f"clk_{ks[-1]}"] + last
    delays = gdi_sizing.edge_delays("gdidff_1", DFF, BENCH, values, tmp_path)
    assert delays == pytest.approx([300e-12 if index == slot else DELAY for index in range(4)])


@pytest.mark.parametrize("slot", [0, 3], ids=["first_slot", "last_slot"])
def test_power_and_pdp_take_the_largest_delay(tmp_path, slot):
    values = clean_values("gdidff_1", DFF, BENCH)
    pin = gdi_sizing.EDGES[slot][0].lower()
    k = edges_of("gdidff_1", DFF, slot)[0]
    values[f"{pin}_{k}"] = values[f"clk_{k}"] + 400e-12
    figures = gdi_sizing.bench_figures("gdidff_1", DFF, BENCH, values, tmp_path)
    assert figures["power"] == pytest.approx(1e-6)
    assert figures["max_delay"] == pytest.approx(400e-12)
    assert figures["pdp"] == pytest.approx(1e-6 * 400e-12)


# Search with a stand-in for the simulations
def fake_search(monkeypatch, figures):
    """figures maps a pass-role option, with every other role at minimum, to (wrong samples, PDP or summed error).
    Every other sizing fails badly."""
    tried = []

    def evaluate(name, flop, sizing, folder, counter):
        tried.append(sizing)
        others = all(size == MINIMUM for role, size in sizing.items() if role != "pass")
        wrong, figure = figures.get(sizing["pass"], (50, 9.0)) if others else (50, 9.0)
        result = {"sizing": sizing, "wrong": wrong, "pass": wrong == 0, "error": 0.0 if wrong == 0 else figure,
                  "function": {label: {"pass": wrong == 0} for label in CONDITIONS}}
        if wrong == 0:
            result["bench"] = {"pdp": figure}
        return result

    monkeypatch.setattr(gdi_sizing, "evaluate", evaluate)
    outcome = gdi_sizing.search("gdidff_1", DFF, Path("/nonexistent"), SimpleNamespace(map=map), [])
    return outcome, tried


@pytest.mark.parametrize("early, late", [(4e-15, 5e-15), (5e-15, 4e-15)], ids=["early_least", "late_least"])
def test_least_pdp_among_passing(monkeypatch, early, late):
    best = (0.42, 0.62, 0.15) if early < late else (0.53, 0.825, 0.15)
    outcome, tried = fake_search(monkeypatch, {
        (0.42, 0.62, 0.15): (0, early),
        (0.53, 0.825, 0.15): (0, late),
        (0.53, 0.42, 0.15): (1, 1e-16),
    })
    assert outcome["passed"] == 2
    assert outcome["chosen"]["sizing"]["pass"] == best
    assert outcome["closest"] is outcome["chosen"]
    assert outcome["baseline"]["sizing"] == {role: MINIMUM for role in DFF["roles"]}
    assert all(sizing["pass"] == best for sizing in tried if sizing["master"] != MINIMUM)


@pytest.mark.parametrize("early, late", [(5.0, 4.0), (4.0, 5.0)], ids=["late_least", "early_least"])
def test_closest_has_fewest_wrong_then_least_error(monkeypatch, early, late):
    best = (0.42, 0.62, 0.15) if early < late else (0.53, 0.825, 0.15)
    outcome, tried = fake_search(monkeypatch, {
        (0.42, 0.62, 0.15): (2, early),
        (0.53, 0.42, 0.15): (3, 1.0),
        (0.53, 0.825, 0.15): (2, late),
    })
    assert outcome["chosen"] is None and outcome["passed"] == 0
    assert outcome["closest"]["sizing"]["pass"] == best
    assert all(sizing["pass"] == best for sizing in tried if sizing["master"] != MINIMUM)


# Report
def fake_result(worst, delays):
    levels = {net: [0.0, 1.0] for net in gdi_sizing.internal_nets(DFF)}
    function = {label: {"pass": True, "worst": worst.get(label, 0.001), "wrong": 0, "error": 0.01, "samples": 40,
                        "levels": levels} for label in CONDITIONS}
    bench = {"power": 20e-6, "delays": delays, "max_delay": max(delays), "pdp": 20e-6 * max(delays)}
    return {"sizing": {role: MINIMUM for role in DFF["roles"]}, "function": function, "bench": bench, "wrong": 0,
            "error": 0.04, "pass": True}


@pytest.mark.parametrize("label", ["tt_low", "ss_1v44"])
def test_report_names_the_worst_run_and_slowest_edge(label):
    result = fake_result({label: 0.095, "tt_high": 0.094, "ss_1v60": 0.093}, [200e-12, 140e-12, 140e-12, 210e-12])
    slow = {"ss_1v60": [583e-12, 212e-12, 212e-12, 580e-12], "ss_1v44": [1360e-12, 271e-12, 271e-12, 1368e-12]}
    outcome = {"chosen": result, "baseline": result, "closest": result, "tried": 3, "passed": 1, "nominal": 1,
               "slow": [("Chosen", slow)]}
    text = "\n".join(gdi_sizing.cell_section("gdidff_1", outcome))
    condition = CONDITIONS[label]
    slack = 0.005 * condition.corner.vdd * 1e3
    sentence = " ".join(text.split())
    assert f"in the run at {gdi_sizing.condition_text(condition)}, is {slack:.2f} mV inside" in sentence
    assert '"Chosen", "ss, 100 C, 1.6 V", "583", "212", "212", "580", "583"' in text
    assert '"Chosen", "ss, 100 C, 1.44 V", "1360", "271", "271", "1368", "1368"' in text
    assert '"210.0", "4.20"' in text


# Broken runs
@pytest.mark.parametrize("key", ["q_3_1", "qn_10_0", "s2b_5_1", "clk_4"])
def test_missing_sample_stops_the_check(monkeypatch, tmp_path, key):
    values = clean_values("gdidff_1", DFF, BENCH)
    del values[key]
    if key.startswith("clk"):
        with pytest.raises(SimulationError, match=f"measure {key} is missing"):
            gdi_sizing.edge_delays("gdidff_1", DFF, BENCH, values, tmp_path)
    else:
        with pytest.raises(SimulationError, match=f"measure {key} is missing"):
            judge(monkeypatch, tmp_path, values)


@pytest.mark.parametrize("key", ["q_2", "qn_10", "charge_replica", "charge_dut"])
def test_missing_edge_or_charge_stops_the_figures(tmp_path, key):
    values = clean_values("gdidff_1", DFF, BENCH)
    del values[key]
    with pytest.raises(SimulationError, match=f"measure {key} is missing"):
        gdi_sizing.bench_figures("gdidff_1", DFF, BENCH, values, tmp_path)


@pytest.mark.parametrize("delay", [-20e-12, 0.0, 2.01e-9, 3e-9], ids=["before", "at", "past_period", "late"])
def test_edge_outside_its_period_stops_the_figures(tmp_path, delay):
    values = clean_values("gdidff_1", DFF, BENCH)
    values["q_4"] = values["clk_4"] + delay
    with pytest.raises(SimulationError, match="Q after edge 4 comes .* ns after CLK"):
        gdi_sizing.edge_delays("gdidff_1", DFF, BENCH, values, tmp_path)


def test_edge_kind_never_timed_stops_the_figures(tmp_path):
    flop = dict(DFF, pattern=[0, 1, 1, 1])
    values = clean_values("gdidff_1", flop, BENCH)
    with pytest.raises(SimulationError, match="does not time every output edge"):
        gdi_sizing.edge_delays("gdidff_1", flop, BENCH, values, tmp_path)


def ngspice_text(values):
    lines = ["", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "", "No. of Data Rows : 4424"]
    for key, value in values.items():
        line = f"{key:<20}=  {value:.6e}"
        if key.startswith("charge"):
            line += " from=  2.00000e-09 to=  2.20000e-08"
        lines.append(line)
    return "\n".join(lines + ["Note: Simulation executed from .control section ", ""])


def fake_ngspice(tmp_path, monkeypatch, stdout, code=0, stderr=""):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "stdout.txt").write_text(stdout)
    (folder / "stderr.txt").write_text(stderr)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{folder}/stdout.txt'\ncat '{folder}/stderr.txt' >&2\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def run_check(tmp_path):
    return gdi_sizing.check("gdidff_1", sized(DFF), BENCH, tmp_path / "run")


def test_fake_ngspice_clean_run_passes(tmp_path, monkeypatch):
    values = clean_values("gdidff_1", DFF, BENCH)
    fake_ngspice(tmp_path, monkeypatch, ngspice_text(values))
    outcome = run_check(tmp_path)
    assert outcome["pass"] and outcome["values"] == pytest.approx(values)
    assert (tmp_path / "run/bench.sp").is_file() and (tmp_path / "run/ngspice.log").is_file()


@pytest.mark.parametrize("number", ["1.79.8e+00", "1.8e+0x", "1,80", "nan", "1.8V"])
def test_garbled_number_stops_the_run(tmp_path, monkeypatch, number):
    text = ngspice_text(clean_values("gdidff_1", DFF, BENCH))
    text, count = re.subn(r"(?m)^(q_1_0\s+=\s+)\S+", rf"\g<1>{number}", text)
    assert count == 1
    fake_ngspice(tmp_path, monkeypatch, text)
    with pytest.raises(SimulationError, match=re.escape(f"q_1_0 = {number} is not a number")):
        run_check(tmp_path)


@pytest.mark.parametrize("code, stderr, message", [
    (1, "", "ngspice exited with 1"),
    (0, "doAnalyses: TRAN:  Timestep too small; time = 2.1e-09, timestep = 1.25e-20\n", "Timestep too small"),
    (0, "Error: singular matrix:  check nodes xdut.s1 and xdut.s1b\n", "singular matrix"),
    (0, "run simulation(s) aborted\n", "aborted"),
], ids=["exit_code", "timestep", "singular", "aborted"])
def test_failed_ngspice_stops_the_run(tmp_path, monkeypatch, code, stderr, message):
    fake_ngspice(tmp_path, monkeypatch, ngspice_text(clean_values("gdidff_1", DFF, BENCH)), code, stderr)
    with pytest.raises(SimulationError, match=message):
        run_check(tmp_path)


def test_silent_ngspice_stops_the_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "", 0, "Error: measure  clk_1  when(WHEN) : out of interval\n")
    with pytest.raises(SimulationError, match="measure q_1_0 is missing"):
        run_check(tmp_path)


# Chosen (or closest) gdidff_1 sizing in the report
def report_tables(name):
    text = REPORT.read_text()
    section = text.split(f"\n{name}\n{'-' * len(name)}\n", 1)[1].split("\n---", 1)[0]
    tables = []
    for block in section.split(".. csv-table::")[1:]:
        lines = [line.strip() for line in block.splitlines() if line.startswith("   ")]
        header = next(csv.reader([lines[0].removeprefix(":header:")], skipinitialspace=True))
        rows = list(csv.reader(lines[1:], skipinitialspace=True))
        tables.append([dict(zip(header, row)) for row in rows])
    return tables


@pytest.fixture(scope="module")
def chosen():
    cells, _, timing, slow, _ = report_tables("gdidff_1")
    sizing = {row["Role"]: tuple(float(row[column]) for column in ("nfet W (um)", "pfet W (um)", "pfet L (um)"))
              for row in cells}
    assert len(sizing) == len(DFF["roles"])
    assert gdi_sizing.cell_sizes(DFF, sizing) == {row["Cell"]: sizing[row["Role"]] for row in cells}
    # the chosen sizing, or the closest one where none passes every run
    timing = next(row for row in timing if row["Sizing"] in ("Chosen", "Closest"))
    delays = {edge: float(timing[f"{edge} (ps)"]) * 1e-12 for edge in gdi_sizing.EDGE_NAMES}
    slow = {(row["Sizing"], row["Condition"]): {edge: float(row[f"{edge} (ps)"]) * 1e-12
                                                for edge in gdi_sizing.EDGE_NAMES}
            for row in slow}
    return SimpleNamespace(sizing=sizing, delays=delays, power=float(timing["Power (uW)"]) * 1e-6, slow=slow)


def test_report_row_is_what_the_bench_gives(tmp_path, chosen):
    flop = sized(DFF, chosen.sizing)
    outcome = gdi_sizing.check("gdidff_1", flop, BENCH, tmp_path)
    assert outcome["pass"]
    figures = gdi_sizing.bench_figures("gdidff_1", flop, BENCH, outcome["values"], tmp_path)
    assert figures["delays"] == pytest.approx(list(chosen.delays.values()), abs=0.06e-12)
    assert figures["power"] == pytest.approx(chosen.power, abs=0.06e-6)


# The chosen gdidff_1 alone, with ideal CLK and D and the bench's output inverter and 100 fF on Q and QN.
# Edges at 1, 3 and 5 ns capture D at 0, 1 and 0, and D moves mid low phase as in the bench.
# The bench's CLK comes through two inverters with a slower edge than the 50 ps ramp here, so its delays
# came out 4% (falling) to 10% (rising) longer with ngspice-45. The 15% bound still fails a swapped edge,
# because the rising output edges take about 1.5 times as long as the falling ones.
def test_delays_against_a_second_simulation(tmp_path, chosen):
    sizes = gdi_sizing.cell_sizes(DFF, chosen.sizing)
    deck = f"""* gdidff_1 chosen sizing alone, tt
{header(gdi_sizing.TT)}
{gdi_sizing.subckt("gdidff_1", DFF, sizes)}
Vvdd vdd 0 1.8
Vload vload 0 1.8
Vclk clk 0 PULSE(0 1.8 1n 50p 50p 950p 2n)
Vd d 0 PWL(0 0 2.5n 0 2.55n 1.8 4.5n 1.8 4.55n 0)
Xdut clk d q qn 0 0 vdd vdd gdidff_1
Xqn qo q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xqp qo q vload vload sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xqnn qno qn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xqnp qno qn vload vload sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Cq qo 0 100f
Cqn qno 0 100f
.control
tran 1p 6.5n 0 1p
meas tran q_rise trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 rise=1 td=3n
meas tran qn_fall trig v(clk) val=0.9 rise=2 targ v(qn) val=0.9 fall=1 td=3n
meas tran q_fall trig v(clk) val=0.9 rise=3 targ v(q) val=0.9 fall=1 td=5n
meas tran qn_rise trig v(clk) val=0.9 rise=3 targ v(qn) val=0.9 rise=1 td=5n
meas tran q_first find v(q) at=2.9n
meas tran q_second find v(q) at=4.9n
meas tran q_third find v(q) at=6.4n
.endc
.end
"""
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)(?:\s|$)", result.stdout)}
    assert values["q_first"] < 0.18 and values["q_second"] > 1.62 and values["q_third"] < 0.18, output[-2000:]

    found = {"CLK-Q (LH)": values["q_rise"], "CLK-QN (HL)": values["qn_fall"], "CLK-Q (HL)": values["q_fall"],
             "CLK-QN (LH)": values["qn_rise"]}
    for edge, delay in found.items():
        assert delay == pytest.approx(chosen.delays[edge], rel=0.15), f"{edge}: {delay * 1e12:.1f} ps alone"

    # the rising outputs are the slow ones, here and in the report at ss
    assert found["CLK-Q (LH)"] > 1.2 * found["CLK-Q (HL)"]
    assert found["CLK-QN (LH)"] > 1.2 * found["CLK-QN (HL)"]
    assert len(chosen.slow) >= 2
    for condition, delays in chosen.slow.items():
        assert delays["CLK-Q (LH)"] > delays["CLK-Q (HL)"], condition
        assert delays["CLK-QN (LH)"] > delays["CLK-QN (HL)"], condition
