#!/usr/bin/env python3
# usage: char/verilog.py --liberty lib/kudu_t272__tt_025C_1v80.lib --cells cells --template t272 --out build/verilog/kudu_t272.v

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import liberty_read  # noqa: E402
from files import replace_file  # noqa: E402

GENERATOR = "char/verilog.py"

# Specify delays are read at the second slew and second load, a fast edge into the light load of a few gates
DELAY_POINT = (1, 1)

TIME_UNITS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
EDGES = {"rising": "posedge", "falling": "negedge"}
DIRECTIONS = ("input", "output", "inout")
TYPE_WORDS = {"wire", "reg", "logic", "var", "signed", "unsigned", "tri", "supply0", "supply1"}


class ModelError(Exception):
    pass


def number(value):
    text = f"{value:.3f}"
    return "0.000" if text == "-0.000" else text


def limit_number(value):
    """A setup or hold limit in ns, rounded up to 1 ps so that the check is never looser than the table."""
    return number(math.ceil(round(value * 1000, 6)) / 1000)


def time_scale(library):
    unit = library.attribute("time_unit", "1ns")
    match = re.fullmatch(r"\s*(1|10|100)\s*(ps|ns|us)\s*", unit)
    if not match:
        entry = library.entry("time_unit")
        raise library.error(f"time_unit {unit!r} is not read here", entry.line)
    return int(match[1]) * TIME_UNITS[match[2]]


class Cell:
    def __init__(self, group, liberty, scale):
        self.group = group
        self.name = group.name
        self.liberty = liberty
        self.scale = scale

    def fail(self, message):
        raise ModelError(f"{self.liberty}: cell {self.name}: {message}")

    def table_value(self, timing, pin, related, kind, pick):
        found = timing.find(kind)
        if found is None:
            self.fail(f"the arc from {related} to {pin} (line {timing.line}) has no {kind} table")
        return pick(liberty_read.table(found)) * self.scale

    def delay(self, timing, pin, related):
        def at_point(table):
            row = min(DELAY_POINT[0], len(table.values) - 1)
            column = min(DELAY_POINT[1], len(table.values[0]) - 1)
            return table.at(row, column)

        rise = self.table_value(timing, pin, related, "cell_rise", at_point)
        fall = self.table_value(timing, pin, related, "cell_fall", at_point)
        return f"({number(rise)}, {number(fall)})"

    def limit(self, timing, pin, related):
        tables = [group for group in (timing.find("rise_constraint"), timing.find("fall_constraint")) if group]
        if not tables:
            self.fail(f"the {timing.attribute('timing_type')} arc of {pin} (line {timing.line}) has no rise_constraint or fall_constraint")
        return max(liberty_read.table(group).largest() for group in tables) * self.scale

    def edge_target(self, pin, function):
        """Q +: D, Q -: D or plain Q, by the output's function and the flop's next state."""
        flops = self.group.children("ff")
        if len(flops) != 1 or function is None:
            return pin
        flop = flops[0]
        if len(flop.args) != 2:
            return pin
        stored, inverse = flop.args
        function = function.replace(" ", "")
        if function in (stored, f"!{inverse}", f"{inverse}'"):
            sign = "+"
        elif function in (inverse, f"!{stored}", f"{stored}'"):
            sign = "-"
        else:
            return pin
        data = (flop.attribute("next_state") or "").strip()
        if not self.group.find("pin", data):
            return pin
        return f"({pin} {sign}: {data})"

    def specify(self):
        paths = []
        limits = {}
        for pin in self.group.children("pin"):
            for timing in pin.children("timing"):
                kind = timing.attribute("timing_type", "combinational")
                related_pins = (timing.attribute("related_pin") or "").split()
                if not related_pins:
                    self.fail(f"a timing group of pin {pin.name} (line {timing.line}) has no related_pin")
                for related in related_pins:
                    if kind == "combinational":
                        paths.append(f"({related} => {pin.name}) = {self.delay(timing, pin.name, related)};")
                    elif kind in ("rising_edge", "falling_edge"):
                        edge = EDGES[kind.split("_")[0]]
                        target = self.edge_target(pin.name, pin.attribute("function"))
                        paths.append(f"({edge} {related} => {target}) = {self.delay(timing, pin.name, related)};")
                    elif match := re.fullmatch(r"(setup|hold)_(rising|falling)", kind):
                        key = (pin.name, related, EDGES[match[2]])
                        if match[1] in limits.setdefault(key, {}):
                            self.fail(f"pin {pin.name} has two {kind} arcs to {related}")
                        limits[key][match[1]] = self.limit(timing, pin.name, related)
                    else:
                        self.fail(f"timing_type {kind} of pin {pin.name} (line {timing.line}) is not written to Verilog")

        checks = []
        for (data, clock, edge), found in limits.items():
            if "setup" in found and "hold" in found:
                checks.append(f"$setuphold({edge} {clock}, {data}, {limit_number(found['setup'])}, {limit_number(found['hold'])}, notifier);")
            elif "setup" in found:
                checks.append(f"$setup({data}, {edge} {clock}, {limit_number(found['setup'])}, notifier);")
            else:
                checks.append(f"$hold({edge} {clock}, {data}, {limit_number(found['hold'])}, notifier);")
        return paths, checks


def declared_ports(text):
    """(direction, name) of each port declaration, ANSI or not, in both branches of every `ifdef."""
    text = re.sub(r"(?s)/\*.*?\*/|//[^\n]*", " ", text)
    text = re.sub(r"`(?:ifdef|ifndef|elsif)\s+\w+|`(?:else|endif)\b", " ", text)
    ports, direction, skipping = [], None, False
    for token in re.findall(r"[A-Za-z_][\w$]*|\\\S+|\[[^\]]*\]|\S", text):
        if token in DIRECTIONS:
            direction, skipping = token, False
        elif direction is None:
            continue
        elif token in (";", ")"):
            direction = None
        elif token == ",":
            skipping = False
        elif token == "=":
            skipping = True
        elif not skipping and token not in TYPE_WORDS and re.match(r"[A-Za-z_\\]", token):
            ports.append((direction, token.lstrip("\\")))
    return ports


def model(cell, source):
    text = source.read_text(encoding="utf-8").replace("@CELL@", cell.name)

    def fail(message):
        raise ModelError(f"{source}: cell {cell.name}: {message}")

    modules = re.findall(r"^\s*module\s+(\S+?)\s*[(;#]", re.sub(r"//[^\n]*", "", text), re.M)
    if modules != [cell.name]:
        fail(f"must hold one module named @CELL@, and holds {', '.join(modules) or 'none'}")
    if leftover := re.search(r"@\w*@", text.replace("@SPECIFY@", "")):
        fail(f"unknown placeholder {leftover.group()}")

    # Ports against Liberty pins
    pins = {pin.name: pin.attribute("direction") for pin in cell.group.children("pin")
            if pin.attribute("direction") != "internal"}
    supplies = {pin.name for pin in cell.group.children("pg_pin")}
    declared = declared_ports(text)
    for direction, name in declared:
        if name in pins and direction != pins[name]:
            fail(f"declares {name} as {direction}, and Liberty {cell.liberty} has it as {pins[name]}")
        if name not in pins and name not in supplies:
            fail(f"declares port {name}, which the cell lacks in Liberty {cell.liberty}")
    if missing := [name for name in pins if name not in {name for _, name in declared}]:
        fail(f"declares no port {', '.join(missing)}, which Liberty {cell.liberty} has")

    # Specify block
    paths, checks = cell.specify()
    lines = text.split("\n")
    slots = [at for at, line in enumerate(lines) if line.strip() == "@SPECIFY@"]
    if "@SPECIFY@" in text and len(slots) != 1:
        fail("@SPECIFY@ must stand alone on exactly one line")
    if paths or checks:
        if not slots:
            fail(f"has no @SPECIFY@ line, and the cell has timing arcs in {cell.liberty}")
        if checks and not re.search(r"\breg\b[^;]*\bnotifier\b", text):
            fail("declares no reg notifier for its $setuphold")
        indent = lines[slots[0]][:len(lines[slots[0]]) - len(lines[slots[0]].lstrip())]
        block = [f"{indent}specify"] + [f"{indent}    {line}" for line in paths + checks] + [f"{indent}endspecify"]
        lines[slots[0]:slots[0] + 1] = block
    elif slots:
        fail(f"has a @SPECIFY@ line, and the cell has no timing arcs in {cell.liberty}")
    return "\n".join(line.rstrip() for line in lines).strip("\n") + "\n"


def build(liberty, cells, template):
    library = liberty_read.read(liberty)
    scale = time_scale(library)
    groups = library.children("cell")
    if not groups:
        raise ModelError(f"{liberty}: holds no cell")

    modules = []
    for group in groups:
        cell = Cell(group, liberty, scale)
        match = re.fullmatch(rf"kudu_{re.escape(template)}__(\w+)", cell.name or "")
        if not match:
            raise ModelError(f"{liberty}: cell {cell.name} is not named kudu_{template}__NAME")
        source = Path(cells) / f"{match[1]}.v.in"
        if not source.is_file():
            raise ModelError(f"{liberty}: cell {cell.name} has no function model {source}")
        modules.append(model(cell, source))

    header = f"// Generated by {GENERATOR} from {liberty}; do not edit.\n`timescale 1ns/1ps\n"
    return header + "\n" + "\n".join(modules)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the Verilog models of one template from its Liberty.")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--cells", required=True, help="folder of the NAME.v.in function models")
    parser.add_argument("--template", required=True, help="template name, as in kudu_T__NAME")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        text = build(arguments.liberty, arguments.cells, arguments.template)
    except (ModelError, liberty_read.LibertyError, OSError) as error:
        print(f"verilog.py: error: {error}", file=sys.stderr)
        return 1
    replace_file(arguments.out, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
