#!/usr/bin/env python3
"""Size gdidff_1 and gditff_1 on schematics: function at tt and ss with margin, then least power-delay product."""

import argparse
import os
import re
import shlex
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))

from spice import SPICEINIT, Corner, SimulationError, header  # noqa: E402

# GDI cells as (G, P, N, D), named by their Table II function
GDIDFF = {
    "NOT_DI": ("D", "VPWR", "VGND", "db"),
    "MUX_M1": ("CLK", "D", "m2b", "m1"),
    "NOT_M1": ("m1", "VPWR", "VGND", "m1b"),
    "MUX_M2": ("CLK", "db", "m1b", "m2"),
    "NOT_M2": ("m2", "VPWR", "VGND", "m2b"),
    "MUX_S1": ("CLK", "s2b", "m2b", "s1"),
    "NOT_S1": ("s1", "VPWR", "VGND", "s1b"),
    "MUX_S2": ("CLK", "s1b", "m1b", "s2"),
    "NOT_S2": ("s2", "VPWR", "VGND", "s2b"),
    "NOT_Q": ("s1b", "VPWR", "VGND", "Q"),
    "NOT_QN": ("s2b", "VPWR", "VGND", "QN"),
}
GDITFF = {
    "F1_A": ("T", "s2b", "VGND", "ta"),
    "F1_B": ("s2b", "T", "VGND", "tb"),
    "OR_X": ("ta", "tb", "VPWR", "x"),
    "NOT_X": ("x", "VPWR", "VGND", "xb"),
    "MUX_M": ("CLK", "xb", "mf", "m1"),
    "NOT_M1": ("m1", "VPWR", "VGND", "m2"),
    "NOT_M2": ("m2", "VPWR", "VGND", "mf"),
    "MUX_S1": ("CLK", "s2b", "m2", "s1"),
    "NOT_S1": ("s1", "VPWR", "VGND", "QN"),
    "MUX_S2": ("CLK", "QN", "mf", "s2"),
    "NOT_S2": ("s2", "VPWR", "VGND", "s2b"),
    "NOT_Q": ("QN", "VPWR", "VGND", "Q"),
}

# Every cell of a role gets the same sizing. The master inverters read a level passed by a pfet and the slave
# inverters one passed by an nfet, so they are sized apart. The gdidff_1 slave inverters read a high that sits
# near vdd less an nfet threshold, so they may also take a longer pfet to lower their switching point.
FLOPS = {
    "gdidff_1": {
        "input": "D",
        "cells": GDIDFF,
        "roles": {
            "pass": ["MUX_M1", "MUX_M2", "MUX_S1", "MUX_S2"],
            "master": ["NOT_M1", "NOT_M2"],
            "slave": ["NOT_S1", "NOT_S2"],
            "input": ["NOT_DI"],
            "output": ["NOT_Q", "NOT_QN"],
        },
        "initial": {"s1": 0, "s2": 1, "m1": 0, "m2": 1},
        # warm-up edge, then every D transition from both stored states
        "pattern": [0, 1, 0, 0, 1, 1, 0, 1, 0, 0, 1],
    },
    "gditff_1": {
        "input": "T",
        "cells": GDITFF,
        "roles": {
            "pass": ["MUX_M", "MUX_S1", "MUX_S2"],
            "master": ["NOT_M1", "NOT_M2"],
            "slave": ["NOT_S1", "NOT_S2"],
            "toggle": ["F1_A", "F1_B", "OR_X", "NOT_X"],
            "output": ["NOT_Q"],
        },
        "initial": {"s1": 0, "s2": 1, "m1": 1},
        # warm-up edge, then T held and T toggling from Q=0 and Q=1
        "pattern": [0, 0, 1, 0, 0, 1, 1, 1, 0, 1, 1],
    },
}
SLOW_FLOP = "gdidff_1"

# Sizing grid (um) as nfet W, pfet W, pfet L, one finger, within both row templates
NFET = (0.42, 0.53)
PFET = (0.42, 0.62, 0.825)
LENGTH = 0.15
MINIMUM = (0.42, 0.42, LENGTH)
PASSES = 2

# Bench
RAMP = 50e-12
LOAD = 100e-15
BUFFER = (0.42, 0.84)
MARGIN = 0.1


@dataclass(frozen=True)
class Condition:
    corner: Corner
    period: float
    lead: float
    samples: tuple
    text: str


TT = Corner("tt_1v80", "tt", 1.8, 27)
SS = Corner("ss_1v60", "ss", 1.6, 100)
SS_LOW = Corner("ss_1v44", "ss", 1.44, 100)

# D or T moves lead ahead of the edge that samples it, and the samples follow each rising edge.
CONDITIONS = {
    "tt_low": Condition(TT, 2e-9, 0.5e-9, (0.8e-9, 1.8e-9), "mid low phase"),
    "tt_high": Condition(TT, 2e-9, 1.5e-9, (0.8e-9, 1.8e-9), "mid high phase"),
    "ss_1v60": Condition(SS, 4e-9, 1e-9, (1.5e-9,), "mid low phase"),
    "ss_1v44": Condition(SS_LOW, 4e-9, 1e-9, (1.5e-9,), "mid low phase"),
}
BENCH = "tt_low"
LEVELS = "ss_1v44"

# A long high phase gives the slow gdidff_1 output edge time to arrive.
SLOW = {
    "ss_1v60": Condition(SS, 20e-9, 5e-9, (), "mid low phase"),
    "ss_1v44": Condition(SS_LOW, 20e-9, 5e-9, (), "mid low phase"),
}

EDGES = [("Q", 1), ("QN", 0), ("Q", 0), ("QN", 1)]
EDGE_NAMES = ["CLK-Q (LH)", "CLK-QN (HL)", "CLK-Q (HL)", "CLK-QN (LH)"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def device(name, kind, drain, gate, source, body, width, length=LENGTH):
    model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
    return f"X{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g}"


def subckt(name, flop, sizes):
    lines = [f".subckt {name} CLK {flop['input']} Q QN VGND VNB VPB VPWR"]
    for cell, (gate, p, n, out) in flop["cells"].items():
        wn, wp, lp = sizes[cell]
        lines.append(device(cell + "_N", "n", out, gate, n, "VNB", wn))
        lines.append(device(cell + "_P", "p", out, gate, p, "VPB", wp, lp))
    lines.append(".ends")
    return "\n".join(lines)


def cell_sizes(flop, sizing):
    return {cell: sizing[role] for role, cells in flop["roles"].items() for cell in cells}


def internal_nets(flop):
    return [out for _, _, _, out in flop["cells"].values() if out not in ("Q", "QN")]


def expected_states(name, pattern):
    if name == "gdidff_1":
        return list(pattern)
    states, q = [], 0
    for t in pattern:
        q ^= t
        states.append(q)
    return states


def edge_time(k, period):
    return (k + 0.5) * period


def data_wave(pattern, vdd, condition):
    points = [(0.0, pattern[0])]
    for k in range(1, len(pattern)):
        start = edge_time(k, condition.period) - condition.lead
        points += [(start, pattern[k - 1]), (start + RAMP, pattern[k])]
    return "PWL(" + " ".join(f"{t:.6g} {level * vdd:g}" for t, level in points) + ")"


def deck(name, flop, sizes, condition):
    corner, period = condition.corner, condition.period
    vdd = corner.vdd
    pattern = flop["pattern"]
    states = expected_states(name, pattern)
    cycles = len(pattern)
    stop = (cycles + 0.5) * period
    half = vdd / 2
    inverter = "\n".join([
        ".subckt buffer_inv a y vdd vss",
        device("n", "n", "y", "a", "vss", "vss", BUFFER[0]),
        device("p", "p", "y", "a", "vdd", "vdd", BUFFER[1]),
        ".ends",
    ])
    initial = " ".join(f"v(xdut.{net})={level * vdd:g}" for net, level in flop["initial"].items())

    # The T flop has no reset, so both flops start from Q = 0 through .ic.
    text = f"""* {name} sizing bench, {corner.process} {corner.temp:g} C {vdd:g} V, {period * 1e9:g} ns period
{header(corner, "method=gear")}
{subckt(name, flop, sizes)}
{inverter}
Vdut vdut 0 {vdd:g}
Vin vin 0 {vdd:g}
Vreplica vreplica 0 {vdd:g}
Vout vout 0 {vdd:g}
Vclk clk 0 PULSE(0 {vdd:g} {period / 2:.6g} {RAMP:.6g} {RAMP:.6g} {period / 2 - RAMP:.6g} {period:.6g})
Vdata data 0 {data_wave(pattern, vdd, condition)}
Xclk1 clk clkb vin 0 buffer_inv
Xclk2 clkb clkd vin 0 buffer_inv
Xdata1 data datab vin 0 buffer_inv
Xdata2 datab datad vin 0 buffer_inv
Xreplica1 clk rclkb vreplica 0 buffer_inv
Xreplica2 rclkb rclkd vreplica 0 buffer_inv
Xreplica3 data rdatab vreplica 0 buffer_inv
Xreplica4 rdatab rdatad vreplica 0 buffer_inv
Xdut clkd datad q qn 0 0 vdut vdut {name}
Xq q qo vout 0 buffer_inv
Xqn qn qno vout 0 buffer_inv
Cq qo 0 {LOAD:g}
Cqn qno 0 {LOAD:g}
.ic {initial}
.tran 1p {stop:.6g} 0 5p
.control
run
"""

    # samples and delays from CLK at the cell pin
    measures = []
    nets = internal_nets(flop)
    for k in range(1, cycles):
        edge = edge_time(k, period)
        measures.append(f"meas tran clk_{k} when v(clkd)={half:g} rise=1 td={edge - 0.2 * period:.6g}")
        for index, after in enumerate(condition.samples):
            measures.append(f"let at_{k}_{index} = clk_{k} + {after:.6g}")
            for net in ["q", "qn"] + nets:
                probe = net if net in ("q", "qn") else f"xdut.{net}"
                measures.append(f"meas tran {net}_{k}_{index} find v({probe}) at=$&at_{k}_{index}")
        if states[k] != states[k - 1]:
            for pin, rising in (("q", states[k]), ("qn", 1 - states[k])):
                slope = "rise" if rising else "fall"
                measures.append(f"meas tran {pin}_{k} when v({pin})={half:g} {slope}=1 td={edge:.6g}")
    window = f"from={period:.6g} to={cycles * period:.6g}"
    measures += [f"meas tran charge_{source} integ i(v{source}) {window}" for source in ("dut", "in", "replica")]
    return text + "\n".join(measures) + "\n.endc\n.end\n"


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "bench.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exited with {result.returncode}")
    bad = re.search(r"(?im)^.*(timestep too small|singular matrix|fatal|aborted).*$", result.stdout + result.stderr)
    if bad:
        raise SimulationError(f"{folder}: {bad.group(0).strip()}")
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match:
            if not re.fullmatch(NUMBER, match.group(2)):
                raise SimulationError(f"{folder}: {match.group(1)} = {match.group(2)} is not a number")
            values[match.group(1).lower()] = float(match.group(2))
    return values


def need(values, key, folder):
    if key not in values:
        raise SimulationError(f"{folder}: measure {key} is missing (see ngspice.log)")
    return values[key]


def check(name, flop, condition, folder):
    values = simulate(folder, deck(name, flop, flop["sizes"], condition))
    states = expected_states(name, flop["pattern"])
    vdd = condition.corner.vdd
    errors = []
    levels = {net: [None, None] for net in internal_nets(flop)}
    for k in range(1, len(states)):
        for index in range(len(condition.samples)):
            for pin, level in (("q", states[k]), ("qn", 1 - states[k])):
                errors.append(abs(need(values, f"{pin}_{k}_{index}", folder) - level * vdd) / vdd)
            for net, (low, high) in levels.items():
                value = need(values, f"{net}_{k}_{index}", folder)
                if value < vdd / 2:
                    levels[net][0] = value if low is None else max(low, value)
                else:
                    levels[net][1] = value if high is None else min(high, value)
    wrong = sum(error > MARGIN for error in errors)
    return {"pass": wrong == 0, "worst": max(errors), "wrong": wrong, "error": sum(errors), "samples": len(errors),
            "levels": levels, "values": values}


def edge_delays(name, flop, condition, values, folder):
    states = expected_states(name, flop["pattern"])
    delays = [0.0] * len(EDGES)
    for k in range(1, len(states)):
        if states[k] == states[k - 1]:
            continue
        clock = need(values, f"clk_{k}", folder)
        for pin, level in (("Q", states[k]), ("QN", 1 - states[k])):
            delay = need(values, f"{pin.lower()}_{k}", folder) - clock
            if not 0 < delay < condition.period:
                raise SimulationError(f"{folder}: {pin} after edge {k} comes {delay * 1e9:.3g} ns after CLK")
            slot = EDGES.index((pin, level))
            delays[slot] = max(delays[slot], delay)
    if 0.0 in delays:
        raise SimulationError(f"{folder}: the pattern does not time every output edge")
    return delays


def bench_figures(name, flop, condition, values, folder):
    delays = edge_delays(name, flop, condition, values, folder)
    cycles = len(flop["pattern"]) - 1
    charge = sum(need(values, f"charge_{source}", folder) for source in ("dut", "in"))
    charge -= need(values, "charge_replica", folder)
    power = -charge * condition.corner.vdd / (cycles * condition.period)
    return {"power": power, "delays": delays, "max_delay": max(delays), "pdp": power * max(delays)}


def evaluate(name, flop, sizing, folder, counter):
    flop = dict(flop, sizes=cell_sizes(flop, sizing))
    result = {"sizing": sizing, "function": {}}
    for label, condition in CONDITIONS.items():
        outcome = check(name, flop, condition, folder / label)
        counter.append(label)
        if label == BENCH and outcome["pass"]:
            result["bench"] = bench_figures(name, flop, condition, outcome["values"], folder / label)
        del outcome["values"]
        result["function"][label] = outcome
    result["wrong"] = sum(outcome["wrong"] for outcome in result["function"].values())
    result["error"] = sum(outcome["error"] for outcome in result["function"].values())
    result["pass"] = result["wrong"] == 0
    pdp = f"{result['bench']['pdp'] * 1e15:.2f} fJ" if "bench" in result else "no PDP"
    wrong = " ".join(f"{label} {outcome['wrong']}" for label, outcome in result["function"].items())
    print(f"{folder}: {sizing} wrong samples {wrong}, {pdp}", flush=True)
    return result


def slow_edges(name, flop, sizing, folder, counter):
    flop = dict(flop, sizes=cell_sizes(flop, sizing))
    delays = {}
    for label, condition in SLOW.items():
        values = simulate(folder / label, deck(name, flop, flop["sizes"], condition))
        counter.append(label)
        delays[label] = edge_delays(name, flop, condition, values, folder / label)
    return delays


def score(result):
    return result["wrong"], result["bench"]["pdp"] if result["pass"] else result["error"]


def search(name, flop, work, pool, counter):
    roles = list(flop["roles"])
    results = {}

    def key(sizing):
        return tuple(sizing[role] for role in roles)

    def run(sizings):
        fresh = [sizing for sizing in sizings if key(sizing) not in results]
        folders = [work / name / f"{len(results) + index:03d}" for index in range(len(fresh))]
        for sizing, outcome in zip(fresh, pool.map(lambda s, f: evaluate(name, flop, s, f, counter), fresh, folders)):
            results[key(sizing)] = outcome
        return [results[key(sizing)] for sizing in sizings]

    current = {role: MINIMUM for role in roles}
    baseline = run([current])[0]
    for _ in range(PASSES):
        start = key(current)
        for role in roles:
            candidates = [dict(current, **{role: (n, p, LENGTH)}) for n in NFET for p in PFET]
            outcomes = run(candidates)
            best = min(range(len(candidates)), key=lambda index: score(outcomes[index]))
            if score(outcomes[best]) < score(results[key(current)]):
                current = candidates[best]
        if key(current) == start:
            break
    passed = [result for result in results.values() if result["pass"]]
    nominal = [result for result in results.values()
               if all(result["function"][label]["pass"] for label in ("tt_low", "tt_high", "ss_1v60"))]
    return {
        "nominal": len(nominal),
        "baseline": baseline,
        "chosen": min(passed, key=score) if passed else None,
        "closest": min(results.values(), key=score),
        "tried": len(results),
        "passed": len(passed),
    }


def command_output(command):
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"{' '.join(command)} failed: {result.stderr.strip()}")
    return result.stdout


def table(header, rows, indent="   "):
    lines = [".. csv-table::", f"{indent}:header: " + ", ".join(f'"{cell}"' for cell in header), ""]
    lines += [indent + ", ".join(f'"{cell}"' for cell in row) for row in rows]
    return "\n".join(lines) + "\n"


def corner_text(corner):
    return f"{corner.process}, {corner.temp:g} C, {corner.vdd:g} V"


def condition_text(condition):
    return f"{corner_text(condition.corner)}, input {condition.text}"


def function_text(outcome):
    if outcome["pass"]:
        return f"pass, worst sample off by {outcome['worst']:.3%}"
    return f"FAIL, {outcome['wrong']} of {outcome['samples']} samples wrong"


def total_width(flop, sizing):
    return sum(wn + wp for wn, wp, _ in cell_sizes(flop, sizing).values())


def names(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), 110) + "\n"


def volts(value):
    return f"{round(value, 2) + 0:.2f}"


def picoseconds(delays):
    return [f"{delay * 1e12:.0f}" for delay in delays]


def cell_section(name, outcome):
    flop = FLOPS[name]
    chosen, baseline = outcome["chosen"], outcome["baseline"]
    shown = chosen or outcome["closest"]
    label = "Chosen" if chosen else "Closest"
    lines = [name, "-" * len(name), ""]
    text = (f"{outcome['tried']} sizings were tried. {outcome['passed']} of them passed all four runs, and "
            f"{outcome['nominal']} passed both tt runs and ss, 1.6 V.")
    if chosen:
        text += " The chosen sizing is the passing one with the least PDP."
    else:
        text += (" No sizing passed, so none is chosen. The tables give the closest sizing instead, the one with "
                 "the fewest wrong samples over the four runs and, among those, the least summed error.")
    lines.append(paragraph(text))

    sizes = cell_sizes(flop, shown["sizing"])
    role_of = {cell: role for role, cells in flop["roles"].items() for cell in cells}
    rows = [(cell, role_of[cell]) + tuple(f"{value:g}" for value in sizes[cell]) for cell in flop["cells"]]
    lines += [table(["Cell", "Role", "nfet W (um)", "pfet W (um)", "pfet L (um)"], rows)]

    rows = [[condition_text(condition)] + [function_text(result["function"][key]) for result in (shown, baseline)]
            for key, condition in CONDITIONS.items()]
    lines += ["Function in the four runs:", "", table(["Run", label, "All minimum"], rows)]
    if chosen:
        key = max(CONDITIONS, key=lambda key: chosen["function"][key]["worst"])
        vdd = CONDITIONS[key].corner.vdd
        slack = (MARGIN - chosen["function"][key]["worst"]) * vdd
        text = (f"The worst sample of the chosen sizing, in the run at {condition_text(CONDITIONS[key])}, is "
                f"{slack * 1e3:.2f} mV inside the margin.")
        if slack < 0.01 * vdd:
            text += " This pass is marginal, and a small change in the bench or the models can turn it into a fail."
        lines.append(paragraph(text))

    rows = []
    for text, result in ((label, shown), ("All minimum", baseline)):
        if "bench" not in result:
            continue
        bench = result["bench"]
        rows.append([text, f"{total_width(flop, result['sizing']):.2f}", f"{bench['power'] * 1e6:.1f}"]
                    + [f"{delay * 1e12:.1f}" for delay in bench["delays"]]
                    + [f"{bench['max_delay'] * 1e12:.1f}", f"{bench['pdp'] * 1e15:.2f}"])
    if rows:
        header = (["Sizing", "Total width (um)", "Power (uW)"] + [f"{edge} (ps)" for edge in EDGE_NAMES]
                  + ["Max delay (ps)", "PDP (fJ)"])
        lines += [f"Power and delay at {corner_text(TT)}, 500 MHz:", "", table(header, rows)]
    missing = [text for text, result in ((label.lower(), shown), ("all-minimum", baseline)) if "bench" not in result]
    if len(missing) == 1:
        lines.append(paragraph(f"The {missing[0]} sizing fails at tt, so it has no power or delay figures."))
    elif missing:
        lines.append(paragraph(f"The {missing[0]} and the {missing[1]} sizings fail at tt, so they have no power or "
                               "delay figures."))

    if "slow" in outcome:
        rows = []
        for text, delays in outcome["slow"]:
            for key, condition in SLOW.items():
                rows.append([text, corner_text(condition.corner)] + picoseconds(delays[key])
                            + picoseconds([max(delays[key])]))
        header = ["Sizing", "Condition"] + [f"{edge} (ps)" for edge in EDGE_NAMES] + ["Slowest (ps)"]
        period = next(iter(SLOW.values())).period
        lines += [f"Clock-to-output delay at ss with a {period * 1e9:g} ns period:", "", table(header, rows)]

    corner = CONDITIONS[LEVELS].corner
    levels = shown["function"][LEVELS]["levels"]
    rows = [(net, "never low" if low is None else volts(low), "never high" if high is None else volts(high))
            for net, (low, high) in levels.items()]
    stuck = [net for net, (low, high) in levels.items() if low is None or high is None]
    narrow = [net for net, (low, high) in levels.items() if net not in stuck and high - low < corner.vdd / 2]
    text = (f"The internal nets of the {label.lower()} sizing at {corner_text(corner)} are given as the highest "
            "low and the lowest high over all samples.")
    if stuck:
        text += f" The nets {names(stuck)} never cross half the supply at a sample."
    if narrow:
        text += f" The nets {names(narrow)} swing by less than half the supply between these levels."
    lines += [paragraph(text), table(["Net", "Highest low (V)", "Lowest high (V)"], rows)]
    return lines


def write_report(path, command, outcomes, facts):
    grid = f"nfet {', '.join(f'{w:g}' for w in NFET)} um and pfet {', '.join(f'{w:g}' for w in PFET)} um"
    slow = SLOW["ss_1v60"]
    paper = "Design of a Low-Power High-Speed T-Flip-Flop Using the Gate-Diffusion Input Technique"
    texts = [
        f"""gdidff_1 and gditff_1 are sized on their schematic subckts, whose GDI cells are named by their function
        in Table II of {paper}. Both flops capture on the rising edge of CLK without a clock inverter. The master is
        transparent through its pfets while CLK is low and the slave through its nfets while CLK is high.""",
        """gdidff_1 has dual-rail latches. The master and the slave each contain two MUX cells on CLK and two NOT
        cells, cross-coupled through the hold devices of the MUX cells, and NOT_DI gives the master the complement
        of D. The master decides on the rail that its pfets pass high, and its nfets pull the other rail to a clean
        low at the rising edge. The slave decides on the rail that its nfets pull low. Its other rail stays at a
        degraded high, an nfet threshold below the supply, until CLK falls and the slave pfets restore it. The
        output edge that follows the degraded rail is therefore slow at ss. gditff_1 has a single-rail master and a
        dual-rail slave behind the toggle gates, which form T xor Q.""",
        f"""The cells of one role share one sizing. Widths are taken from {grid}, with one finger, so every device
        fits both row templates. Every device has l = 0.15 um, because a longer gate between two contacted
        diffusions does not fit the gate pitch of either template. The search starts from the all-minimum sizing and
        changes one role at a time. It keeps the change that gives the fewest wrong output samples and then the
        least power-delay product (PDP), or the least summed sample error while samples are still wrong, and it
        makes at most {PASSES} passes over the roles.""",
        """Every sizing is simulated in the four runs below. The D pattern is 1 0 0 1 1 0 1 0 0 1 and the T pattern
        is 0 1 0 0 1 1 1 0 1 1, both after a warm-up edge with D or T at 0 from Q = 0, so every state and input
        transition is covered. The ss runs take the timing of the tgdff_1 function testbench. Q and QN are sampled
        at the cell pins, with the sample times counted from CLK crossing half the supply at the cell pin. At tt
        the slave is sampled both transparent (0.8 ns) and holding (1.8 ns).""",
    ]
    rows = [[corner_text(condition.corner), f"{condition.period * 1e9:g}",
             f"{condition.lead * 1e9:g} ({condition.text})",
             " and ".join(f"{after * 1e9:g}" for after in condition.samples)]
            for condition in CONDITIONS.values()]
    criteria = table(["Condition", "Clock period (ns)", "D or T moves ahead of the edge (ns)",
                      "Samples after each rising edge (ns)"], rows)
    after = [
        f"""A sample is right when it is within {MARGIN:.0%} of the supply from its rail. A sizing passes when every
        sample is right in all four runs, and the chosen sizing is the passing one with the least PDP.""",
        f"""The tt run with D or T moving in the low phase is also the Document-1 bench, after Section V of
        {paper} (1.8 V, 500 MHz, 27 C). CLK and D or T reach the cell through two inverters each (nfet
        {BUFFER[0]:g} um, pfet {BUFFER[1]:g} um), and Q and QN each drive one such inverter loaded with
        {LOAD * 1e15:g} fF. Every run uses these buffers and loads. The cell, its input buffers, a replica of the
        input buffers with no cell and the output buffers have their own supplies. Power is the cell's supply plus
        what its input buffers draw beyond the replica, averaged over 10 clock cycles. Each clock-to-output delay
        runs from CLK at 50% to the output at 50%, both at the cell pins, and is the largest of its kind over the
        10 cycles. PDP is the power times the largest of the four delays.""",
        f"""To see how late the slow gdidff_1 edge comes, the chosen and the all-minimum sizings of gdidff_1 are
        also run at ss, 100 C, 1.6 V and 1.44 V with a {slow.period * 1e9:g} ns period, so the high phase lasts
        {slow.period * 5e8:g} ns. D moves {slow.lead * 1e9:g} ns ahead of each edge and the delays are measured as
        at tt.""",
        f"""All figures are from the run of {facts['date']} on a machine with {facts['cpus']} processors, with
        {facts['ngspice']} in batch mode, one thread a run and {facts['jobs']} runs at a time. The run made
        {facts['runs']} ngspice runs in {facts['minutes']:.1f} minutes.""",
    ]
    lines = [f".. Generated by benches/sizing/gdi_sizing.py with: {command}", "", "GDI flop sizing",
             "===============", ""]
    lines += [paragraph(text) for text in texts] + [criteria] + [paragraph(text) for text in after]
    for name, outcome in outcomes.items():
        lines += cell_section(name, outcome)
    Path(path).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "sizing"), help="folder for the decks and logs")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--output", default=str(ROOT / "doc" / "results" / "gdi_sizing.rst"))
    args = parser.parse_args()
    command = shlex.join(["python3", "benches/sizing/gdi_sizing.py"] + sys.argv[1:])
    started = time.monotonic()
    counter = []
    outcomes = {}
    work = Path(args.work)
    pool = ThreadPoolExecutor(args.jobs)
    try:
        facts = {
            "date": command_output(["date", "-u", "+%Y-%m-%d %H:%M UTC"]).strip(),
            "cpus": command_output(["nproc"]).strip(),
            "ngspice": re.search(r"ngspice-\S+", command_output(["ngspice", "-v"])).group(0),
            "jobs": args.jobs,
        }
        for name, flop in FLOPS.items():
            outcomes[name] = search(name, flop, work, pool, counter)

        # slow edge of the chosen and the all-minimum gdidff_1
        outcome = outcomes[SLOW_FLOP]
        runs = [("All minimum", "slow_minimum", outcome["baseline"])]
        if outcome["chosen"]:
            runs.insert(0, ("Chosen", "slow_chosen", outcome["chosen"]))
        jobs = [pool.submit(slow_edges, SLOW_FLOP, FLOPS[SLOW_FLOP], result["sizing"], work / SLOW_FLOP / folder,
                            counter)
                for _, folder, result in runs]
        outcome["slow"] = [(text, job.result()) for (text, _, _), job in zip(runs, jobs)]
    except SimulationError as error:
        pool.shutdown(cancel_futures=True)
        sys.exit(f"gdi_sizing: {error}")
    pool.shutdown()
    facts.update(runs=len(counter), minutes=(time.monotonic() - started) / 60)
    write_report(args.output, command, outcomes, facts)


if __name__ == "__main__":
    main()
