"""Figures of the committed Liberty against separate ngspice runs of our own, written apart from char/."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))
import liberty_read  # noqa: E402
from spice import SPICEINIT, Corner, header  # noqa: E402

CELL = "kudu_t272__tgdff_1"
LIBRARY = ROOT / "lib/kudu_t272__tt_025C_1v80.lib"
NETLIST = ROOT / f"build/extracted/{CELL}.spice"
TT = Corner("tt", "tt", 1.8, 25.0)
REPORT = ROOT / "build/char/second_simulation.txt"


@pytest.fixture(scope="module", autouse=True)
def report():
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("# figure, second simulation, committed Liberty\n")


def compare(name, measured, stated, rel):
    with REPORT.open("a") as out:
        out.write(f"{name} {measured:.6g} {stated:.6g}\n")
    assert measured == pytest.approx(stated, rel=rel), f"{name}: {measured:.6g} simulated, {stated:.6g} in Liberty"


@pytest.fixture(scope="module")
def flop():
    for path in (LIBRARY, NETLIST):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make first")
    return liberty_read.read(LIBRARY).find("cell", CELL)


def simulate(tmp_path, name, body):
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    deck = tmp_path / f"{name}.sp"
    deck.write_text(f"* {name}\n{header(TT)}.include {NETLIST}\n{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    values = dict((key.lower(), float(value)) for key, value in
                  re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)(?:\s|$)", output, re.MULTILINE))
    return values, output


def table(group, pin, kind, related=None, when=None):
    for found in group.find("pin", pin).children(kind.split("/")[0]):
        if related is not None and found.attribute("related_pin") != related:
            continue
        if when is not None and found.attribute("when") != when:
            continue
        return liberty_read.table(found.find(kind.split("/")[1]))
    raise AssertionError(f"{pin} has no {kind}")


def test_delay_point_at_a_finer_step(tmp_path, flop):
    """CLK to Q at the middle slew and load, at a 0.1 ps step and set up by clock edges, within 1%."""
    rise = table(flop, "Q", "timing/cell_rise", "CLK")
    fall = table(flop, "Q", "timing/cell_fall", "CLK")
    slew, load = rise.index_1[2], rise.index_2[2]
    ramp = slew / 0.6
    body = f"""
Vvpwr vpwr 0 1.8
Vclk clk 0 PWL(0 0 0.1n 0 0.15n 1.8 0.6n 1.8 0.65n 0 1.5n 0 {1.5 + ramp}n 1.8 3.2n 1.8 3.25n 0 3.6n 0 {3.6 + ramp}n 1.8)
Vd d 0 PWL(0 0 0.8n 0 0.85n 1.8 3.0n 1.8 3.05n 0)
Xdut clk d q qn 0 0 vpwr vpwr {CELL}
Cq q 0 {load}p
Cqn qn 0 {load}p
.control
tran 0.1p 5.6n 0 0.1p
meas tran rise_delay trig v(clk) val=0.9 rise=1 td=1.4n targ v(q) val=0.9 rise=1 td=1.4n
meas tran fall_delay trig v(clk) val=0.9 rise=1 td=3.5n targ v(q) val=0.9 fall=1 td=3.5n
.endc"""
    values, output = simulate(tmp_path, "delay_point", body)
    assert "rise_delay" in values and "fall_delay" in values, output[-1500:]
    compare("clock_to_q_rise_ns", values["rise_delay"] / 1e-9, rise.at(2, 2), 0.01)
    compare("clock_to_q_fall_ns", values["fall_delay"] / 1e-9, fall.at(2, 2), 0.01)


def test_power_model_over_two_cycles(tmp_path, flop):
    """Supply energy of two clock cycles in which Q falls once and rises once, D moving while CLK is
    high, against the sum that a power tool makes of the Liberty: both clock edges of each cycle in the
    state where D and Q differ, both outputs' edges, two D edges with CLK high, and the loads' CV^2."""
    slew, load, period = 0.12, 0.008, 4.0
    ramp = slew / 0.6
    differ = "(D&!Q)|(!D&Q)"
    clock_rise = table(flop, "CLK", "internal_power/rise_power", when=differ)
    clock_fall = table(flop, "CLK", "internal_power/fall_power", when=differ)
    slew_index = clock_rise.index_1.index(slew)
    load_index = table(flop, "Q", "internal_power/rise_power", "CLK").index_2.index(load)
    expected = 2 * (clock_rise.at(slew_index, 0) + clock_fall.at(slew_index, 0))
    for pin in ("Q", "QN"):
        for kind in ("rise_power", "fall_power"):
            expected += table(flop, pin, f"internal_power/{kind}", "CLK").at(slew_index, load_index)
    for kind in ("rise_power", "fall_power"):
        expected += table(flop, "D", f"internal_power/{kind}", when="CLK").at(slew_index, 0)
    expected += 2 * load * 1.8 ** 2
    clock = " ".join(f"{start}n 0 {start + ramp:.4f}n 1.8 {start + period / 2}n 1.8 {start + period / 2 + ramp:.4f}n 0"
                     for start in (1.0, 5.0, 9.0, 13.0))
    # D is 1 at the first two edges, 0 at the third and 1 at the fourth, moving 1 ns after each edge
    data = f"0.8n 0 0.85n 1.8 6n 1.8 {6 + ramp:.4f}n 0 10n 0 {10 + ramp:.4f}n 1.8 14n 1.8 {14 + ramp:.4f}n 0"
    body = f"""
Vvpwr vpwr 0 1.8
Vvpb vpb 0 1.8
Vclk clk 0 PWL(0 0 {clock})
Vd d 0 PWL(0 0 {data})
Xdut clk d q qn 0 0 vpb vpwr {CELL}
Cq q 0 {load}p
Cqn qn 0 {load}p
.control
tran 1p 17n 0 1p
meas tran q_pwr integ i(vvpwr) from=9n to=17n
meas tran q_pb integ i(vvpb) from=9n to=17n
meas tran q_mid find v(q) at=12.5n
meas tran q_late find v(q) at=16.5n
.endc"""
    values, output = simulate(tmp_path, "two_cycles", body)
    assert values["q_mid"] < 0.1 and values["q_late"] > 1.7, "Q must fall in the third cycle and rise in the fourth"
    compare("two_cycles_pj", -(values["q_pwr"] + values["q_pb"]) * 1.8 / 1e-12, expected, 0.05)


def test_data_edges_with_the_master_open(tmp_path, flop):
    """D rising and falling with CLK low, against D's group when !CLK, within 5%."""
    slew = 0.12
    ramp = slew / 0.6
    rise = table(flop, "D", "internal_power/rise_power", when="!CLK")
    fall = table(flop, "D", "internal_power/fall_power", when="!CLK")
    index = rise.index_1.index(slew)
    body = f"""
Vvpwr vpwr 0 1.8
Vvpb vpb 0 1.8
Vclk clk 0 0
Vd d 0 PWL(0 0 1n 0 {1 + ramp:.4f}n 1.8 3n 1.8 {3 + ramp:.4f}n 0)
Xdut clk d q qn 0 0 vpb vpwr {CELL}
Cq q 0 0.5f
Cqn qn 0 0.5f
.nodeset v(xdut.s2)=0 v(xdut.s3)=1.8
.control
tran 1p 5n 0 1p
meas tran q_pwr integ i(vvpwr) from=0.9n to=5n
meas tran q_pb integ i(vvpb) from=0.9n to=5n
meas tran q_most max v(q) from=0.9n to=5n
.endc"""
    values, output = simulate(tmp_path, "master_open", body)
    assert values["q_most"] < 0.1, "Q must stay low while the master follows D"
    compare("data_open_pj", -(values["q_pwr"] + values["q_pb"]) * 1.8 / 1e-12, rise.at(index, 0) + fall.at(index, 0), 0.05)


def test_leakage_of_one_state(tmp_path, flop):
    """!CLK&!D&Q held by seeds on other nets than char/ uses, and read as the current that returns
    through the grounds and the inputs held low, within 2%."""
    stated = next(float(group.attribute("value")) for group in flop.children("leakage_power")
                  if group.attribute("when") == "!CLK&!D&Q")
    body = f"""
Vvpwr vpwr 0 1.8
Vvgnd vgnd 0 0
Vvnb vnb 0 0
Vclk clk 0 0
Vd d 0 0
Xdut clk d q qn vgnd vnb vpwr vpwr {CELL}
.nodeset v(xdut.s2)=1.8 v(xdut.s3)=0
.control
op
let ground = i(vvgnd) + i(vvnb) + i(vclk) + i(vd)
print v(q) ground
.endc"""
    values, output = simulate(tmp_path, "leakage_state", body)
    assert "ground" in values, output[-1500:]
    assert re.search(r"^v\(q\) = 1\.[789]", output, re.MULTILINE), "the seeds must hold Q high"
    compare("leakage_nw", values["ground"] * 1.8 / 1e-9, stated, 0.02)


def test_specify_delays_are_the_chosen_table_point(flop):
    text = (ROOT / "verilog/kudu_t272.v").read_text()
    for pin, sign in (("Q", "+"), ("QN", "-")):
        match = re.search(rf"\(posedge CLK => \({pin} \{sign}: D\)\) = \(([-\d.]+), ([-\d.]+)\);", text)
        assert match, f"no CLK to {pin} path"
        rise = table(flop, pin, "timing/cell_rise", "CLK").at(1, 1)
        fall = table(flop, pin, "timing/cell_fall", "CLK").at(1, 1)
        assert float(match.group(1)) == pytest.approx(rise, abs=0.0006), f"CLK to {pin} rise"
        assert float(match.group(2)) == pytest.approx(fall, abs=0.0006), f"CLK to {pin} fall"
