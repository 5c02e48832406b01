#!/usr/bin/env python3
"""Setup and hold of a D flop off the Liberty's grid, against what STA reads from the committed tables."""

import argparse
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
import liberty_read  # noqa: E402
from spice import Session, SimulationError  # noqa: E402

# The Characterisation document's criterion: the gap between the 50% points of D and CLK at which
# clock-to-Q grows by 10% over its value at the passing end, or Q stores the wrong value.
GAP_PASS = 1.448
GAP_FAIL = -0.6
BISECTION_STEPS = 12
PUSH_OUT = 0.10
LOAD_PF = 0.0005
# Edges are straight ramps from 0% to 100% in slew / 0.6
RAMP_PER_SLEW = 1 / 0.6
# First edge of each run, after the operating point; time left for Q to settle after the last edge
LEAD = 0.1
SETTLE = 2.0

# Tolerance of what STA reads against the simulated constraint
TOLERANCE_SHARE = 0.05
TOLERANCE_NS = 0.002

KINDS = ("setup", "hold")
EDGES = ("rise", "fall")


@dataclass(frozen=True)
class Case:
    kind: str
    edge: str
    data_slew: float
    clock_slew: float

    @property
    def name(self):
        return f"{self.kind}_{self.edge}_d{self.data_slew * 1000:g}_c{self.clock_slew * 1000:g}"


def case(text):
    """setup_rise_d350_c10: setup of rising D, D slew 0.35 ns, CLK slew 0.01 ns."""
    try:
        kind, edge, data, clock = text.split("_")
        if kind not in KINDS or edge not in EDGES or data[0] != "d" or clock[0] != "c":
            raise ValueError
        found = Case(kind, edge, float(data[1:]) / 1000, float(clock[1:]) / 1000)
    except (ValueError, IndexError):
        raise SimulationError(f"case {text!r} is not KIND_EDGE_dPS_cPS, as setup_rise_d350_c10") from None
    if found.name != text:
        raise SimulationError(f"case {text!r} is written {found.name}")
    return found


# Slews of the issue that found the first libraries' two-point tables short, every constraint with both
# slews at 1 ns, and the places between table points where runs over nine slews a pin and their midpoints
# found the least margin
CASES = tuple(case(text) for text in (
    "setup_rise_d350_c10", "setup_rise_d200_c10", "setup_rise_d410_c1000", "setup_rise_d470_c1000",
    "setup_rise_d800_c1000", "setup_rise_d1000_c1000",
    "setup_fall_d200_c1000", "setup_fall_d120_c120", "setup_fall_d470_c1000", "setup_fall_d1000_c1000",
    "hold_rise_d1000_c10", "hold_rise_d350_c10", "hold_rise_d10_c350", "hold_rise_d600_c200", "hold_rise_d1000_c1000",
    "hold_fall_d10_c350", "hold_fall_d10_c120", "hold_fall_d10_c40", "hold_fall_d20_c20", "hold_fall_d1000_c1000",
))


# What STA reads
def axes_of(group):
    """Which slew each index of a constraint table runs over: 'data' or 'clock'."""
    template = None
    for candidate in group.library().groups:
        if candidate.kind == "lu_table_template" and candidate.name == group.name:
            template = candidate
    if template is None:
        raise SimulationError(f"{group.path}:{group.line}: {group.kind} uses template {group.name}, which is not defined")
    meaning = {"constrained_pin_transition": "data", "related_pin_transition": "clock"}
    axes = []
    for number in (1, 2, 3):
        variable = template.attribute(f"variable_{number}")
        if variable is None:
            break
        if variable not in meaning:
            raise SimulationError(f"{template.path}:{template.line}: template {template.name} has {variable}, "
                                  "which is not a slew of D or CLK")
        axes.append(meaning[variable])
    if not axes or len(set(axes)) != len(axes):
        raise SimulationError(f"{template.path}:{template.line}: template {template.name} has no usable axes")
    return axes


def interpolate(index, value):
    """Lower index and weight of value on an axis, extrapolating past either end as STA does."""
    if len(index) == 1:
        return 0, 0.0
    lower = 0
    while lower < len(index) - 2 and value >= index[lower + 1]:
        lower += 1
    return lower, (value - index[lower]) / (index[lower + 1] - index[lower])


def lookup(group, data_slew, clock_slew):
    """The constraint that STA reads from a table at these slews, by straight lines between points."""
    table = liberty_read.table(group)
    slews = {"data": data_slew, "clock": clock_slew}
    axes = axes_of(group)
    first, weight_1 = interpolate(table.index_1, slews[axes[0]])
    if len(axes) == 1:
        values = [row[0] for row in table.values]
        if len(values) == 1:
            return values[0]
        return values[first] + weight_1 * (values[first + 1] - values[first])
    second, weight_2 = interpolate(table.index_2, slews[axes[1]])

    # An axis of one point takes no weight, and its one value stands for the next.
    def at(row, column):
        return table.values[min(row, len(table.index_1) - 1)][min(column, len(table.index_2) - 1)]

    return ((1 - weight_1) * (1 - weight_2) * at(first, second) + weight_1 * (1 - weight_2) * at(first + 1, second)
            + (1 - weight_1) * weight_2 * at(first, second + 1) + weight_1 * weight_2 * at(first + 1, second + 1))


def constraint_table(cell, data, clock, kind, edge):
    pin = cell.find("pin", data)
    if pin is None:
        raise SimulationError(f"cell {cell.name} has no pin {data}")
    found = [timing for timing in pin.children("timing")
             if timing.attribute("timing_type") == f"{kind}_rising" and timing.attribute("related_pin") == clock]
    if len(found) != 1:
        raise SimulationError(f"pin {data} of {cell.name} has {len(found)} {kind}_rising arcs to {clock}, not one")
    table = found[0].find(f"{edge}_constraint")
    if table is None:
        raise SimulationError(f"the {kind}_rising arc of {data} in {cell.name} has no {edge}_constraint")
    return table


def find_cell(libraries, name):
    for path in libraries:
        try:
            library = liberty_read.read(path)
        except (OSError, liberty_read.LibertyError) as error:
            raise SimulationError(f"cannot read {path}: {error}") from None
        found = library.find("cell", name)
        if found is not None:
            return found
    raise SimulationError(f"no library of {', '.join(map(str, libraries))} holds cell {name}")


def corner_libraries(config, corner):
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"{config}: {error}") from None
    for entry in data.get("corner", []):
        if entry.get("name") == corner:
            if not entry.get("lib"):
                raise SimulationError(f"{config}: corner {corner} names no lib")
            return [ROOT / path for path in entry["lib"]]
    raise SimulationError(f"{config}: no corner named {corner}")


# Races on the extracted netlist
class Flop:
    def __init__(self, cell, recipe, header, netlist, vdd):
        self.cell = cell
        self.recipe = recipe
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = vdd
        self.ports = self.subckt_ports()

    def subckt_ports(self):
        try:
            lines = self.netlist.read_text().splitlines()
        except OSError as error:
            raise SimulationError(f"cannot read netlist {self.netlist}: {error}") from None
        for line in lines:
            words = line.split()
            if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == self.cell:
                return words[2:]
        raise SimulationError(f"{self.netlist} has no .subckt {self.cell}")

    def deck(self):
        recipe = self.recipe
        supplies = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
        pins = {recipe["clock"]: "clk", recipe["data"]: "d", recipe["q"]: "q", recipe["qn"]: "qn"}
        nodes = []
        for port in self.ports:
            if port not in supplies and port not in pins:
                raise SimulationError(f"{self.cell}: port {port} is neither a supply nor a pin of the recipe")
            nodes.append(supplies.get(port) or pins[port])
        lines = [
            f"* {self.cell} setup and hold races",
            f".include {self.header.resolve()}",
            ".option method=gear",
            f".include {self.netlist.resolve()}",
            ".param state=0 before=0 after=1 clock_start=1n clock_ramp=10p data_start=1n data_ramp=10p",
            "Vvpwr vpwr 0 {vdd}",
            "Vclk clk 0 PWL(0 0 {clock_start} 0 {clock_start+clock_ramp} {vdd})",
            "Vd d 0 PWL(0 {before*vdd} {data_start} {before*vdd} {data_start+data_ramp} {after*vdd})",
            f"Xdut {' '.join(nodes)} {self.cell}",
            f"Cq q 0 {LOAD_PF}p",
            f"Cqn qn 0 {LOAD_PF}p",
        ]
        for net, value in self.recipe["state"].items():
            level = "{(1-state)*vdd}" if value.startswith("!") else "{state*vdd}"
            lines.append(f".nodeset v(xdut.{net})={level}")
        return "\n".join(lines + [".end"]) + "\n"

    def race(self, session, case, gap):
        """(stores the right value, clock-to-Q in ns) of one race at a gap in ns."""
        new = 1 if case.edge == "rise" else 0
        if case.kind == "setup":
            stored, before, expected, offset = 1 - new, 1 - new, new, -gap
        else:
            stored, before, expected, offset = new, 1 - new, 1 - new, gap
        clock_ramp, data_ramp = case.clock_slew * RAMP_PER_SLEW, case.data_slew * RAMP_PER_SLEW
        clock_50 = LEAD + max(clock_ramp / 2, data_ramp / 2 - offset)
        data_50 = clock_50 + offset
        end = max(clock_50 + clock_ramp / 2, data_50 + data_ramp / 2) + SETTLE
        where = f"{self.cell} {case.name} at a gap of {gap * 1000:.1f} ps"
        params = {"state": stored, "before": before, "after": new,
                  "clock_start": (clock_50 - clock_ramp / 2) * 1e-9, "clock_ramp": clock_ramp * 1e-9,
                  "data_start": (data_50 - data_ramp / 2) * 1e-9, "data_ramp": data_ramp * 1e-9}
        commands = [f"alterparam {name}={value:.9g}" for name, value in params.items()] + [
            "reset", f"tran 1p {(end + 0.02) * 1e-9:.9g} 0 1p",
            "meas tran q_start find v(q) at=1e-11",
            f"meas tran q_end find v(q) at={end * 1e-9:.9g}",
            f"meas tran qn_end find v(qn) at={end * 1e-9:.9g}"]
        values = session.values(commands, ["q_start", "q_end", "qn_end"], where)
        if abs(values["q_start"] - stored * self.vdd) > 0.1 * self.vdd:
            raise SimulationError(f"{where}: the run does not start from Q={stored}")
        right = (abs(values["q_end"] - expected * self.vdd) < 0.1 * self.vdd
                 and abs(values["qn_end"] - (1 - expected) * self.vdd) < 0.1 * self.vdd)
        if not right:
            return False, None
        direction = "rise" if expected else "fall"
        crossing = session.values([f"meas tran q_cross when v(q)={self.vdd / 2:.6g} {direction}=LAST"],
                                  ["q_cross"], where)
        return True, crossing["q_cross"] * 1e9 - clock_50


def bisect(race, name):
    """The constraint in ns by the criterion; race(gap) gives (right, clock-to-Q)."""
    right, reference = race(GAP_PASS)
    if not right:
        raise SimulationError(f"{name}: fails even at a gap of {GAP_PASS} ns")
    limit = reference * (1 + PUSH_OUT)
    right, delay = race(GAP_FAIL)
    if right and delay <= limit:
        raise SimulationError(f"{name}: still passes at a gap of {GAP_FAIL} ns, so the bisection has no bracket")
    passing, failing = GAP_PASS, GAP_FAIL
    for _ in range(BISECTION_STEPS):
        middle = (passing + failing) / 2
        right, delay = race(middle)
        if right and delay <= limit:
            passing = middle
        else:
            failing = middle
    return passing


def tolerance(simulated):
    return max(TOLERANCE_SHARE * abs(simulated), TOLERANCE_NS)


def judge(flop, case, stated, workdir):
    """Figures of one case, from its own ngspice process in its own folder."""
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / "races.sp"
    deck.write_text(flop.deck())
    with Session(deck, workdir, log_name="races.log") as session:
        simulated = bisect(lambda gap: flop.race(session, case, gap), f"{flop.cell} {case.name}")
        right, _ = flop.race(session, case, stated)
    return figures(simulated, stated, right)


def figures(simulated, stated, right):
    """What STA reads against the simulated constraint, and whether Q is right at the gap STA accepts."""
    return {"simulated": simulated, "stated": stated, "margin": stated + tolerance(simulated) - simulated,
            "wrong": 0 if right else 1}


def worst_margins(results):
    """The least margin of each constraint and edge that has a case."""
    worst = {}
    for found, figures in results:
        key = f"{found.kind}_{found.edge}"
        worst[key] = min(worst.get(key, figures["margin"]), figures["margin"])
    return worst


def report(results):
    lines = []
    for found, figures in results:
        lines.append(f"{found.name}_simulated_ps = {figures['simulated'] * 1000:.4g}")
        lines.append(f"{found.name}_stated_ps = {figures['stated'] * 1000:.4g}")
        lines.append(f"{found.name}_margin_ps = {figures['margin'] * 1000:.4g}")
        lines.append(f"{found.name}_wrong = {figures['wrong']}")
    for key, margin in sorted(worst_margins(results).items()):
        lines.append(f"{key}_margin_ps = {margin * 1000:.4g}")
    lines.append(f"wrong_at_stated = {sum(figures['wrong'] for _, figures in results)}")
    return lines


def workers():
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True, help="the signoff configuration whose corner names the Liberty")
    parser.add_argument("--cell", required=True, help="full cell name, as kudu_t333__tgdff_1")
    parser.add_argument("--recipes", default=str(ROOT / "char/cells.toml"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--jobs", type=int, default=workers())
    parser.add_argument("cases", nargs="*", help="cases in place of the fixed list, as setup_rise_d350_c10")
    args = parser.parse_args(argv)
    try:
        for key in ("corner", "vdd", "header", "netlist", "work"):
            if getattr(args, key) in (None, ""):
                raise SimulationError(f"no {key}: give --{key} or run under signoff")
        cases = [case(text) for text in args.cases] or list(CASES)
        short = args.cell.split("__", 1)[-1]
        recipes = tomllib.loads(Path(args.recipes).read_text())
        if short not in recipes or recipes[short].get("kind") != "flop":
            raise SimulationError(f"{args.recipes} has no flop recipe {short}")
        recipe = recipes[short]
        cell = find_cell(corner_libraries(args.config, args.corner), args.cell)
        flop = Flop(args.cell, recipe, args.header, args.netlist, float(args.vdd))
        stated = [lookup(constraint_table(cell, recipe["data"], recipe["clock"], found.kind, found.edge),
                         found.data_slew, found.clock_slew) for found in cases]
        work = Path(args.work)
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            runs = [pool.submit(judge, flop, found, value, work / found.name) for found, value in zip(cases, stated)]
            results = [(found, run.result()) for found, run in zip(cases, runs)]
    except (SimulationError, liberty_read.LibertyError, tomllib.TOMLDecodeError, OSError) as error:
        print(f"constraints: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(results)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
