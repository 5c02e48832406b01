#!/usr/bin/env python3
# usage: tests/layout/cross_template.py --cells tgdff_1 inv_1 tap_1 --out build/cross_template

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from check_cases import Tally, miss_pattern, signal_name

TEMPLATES = ("t272", "t333")

# Run guard for one netgen run, which takes well under a second on a flop
RUN_LIMIT = 300

# Cells whose two templates are known to differ, each with the pattern that its failure reason must match
# in full. They still run, so a fix shows up as a pass, and any other failure of these cells is a FAIL.
KNOWN_MISSES = {}

VERDICT = re.compile(r"^Final result:\s*(.*\S)", re.M)
MATCH = "Circuits match uniquely."
# netgen's verdict when a compared cell has no device, which it leaves undecided
NOT_CHECKED = re.compile(r"has no elements and/or nodes\.\s+Not checked\.")
NO_MATCH = ("(no matching element)", "(no matching net)", "(no matching instance)", "(no matching pin)")


# Failures by outcome, of which only "mismatch" can be a known miss
class CheckError(Exception):
    outcome = "error"


class Mismatch(CheckError):
    outcome = "mismatch"


def setup_file():
    return Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/netgen/sky130A_setup.tcl"


# One netlist's subcircuit as element lines, with continuations joined and capacitors dropped
class Netlist:
    def __init__(self, path, name):
        self.path = path
        self.name = name
        if not path.is_file():
            raise CheckError(f"no netlist {path}")
        lines = []
        for line in path.read_text(errors="replace").splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())

        start = next((index for index, line in enumerate(lines)
                      if re.match(rf"\.subckt\s+{re.escape(name)}(\s|$)", line, re.I)), None)
        if start is None:
            raise CheckError(f"{path} has no .subckt {name}")
        end = next((index for index in range(start + 1, len(lines))
                    if re.match(r"\.ends\b", lines[index], re.I)), None)
        if end is None:
            raise CheckError(f"{path}: .subckt {name} has no .ends")

        self.ports = [field for field in lines[start].split()[2:] if "=" not in field]
        self.body = [line for line in lines[start + 1:end]
                     if line and line[0] not in "*;" and line[0] not in "Cc"]
        self.devices = [line for line in self.body if not line.startswith(".")]

    # Copy for netgen
    def write(self, path):
        text = [f"* {self.name} from {self.path}, capacitors dropped",
                f".subckt {self.name} {' '.join(self.ports)}", *self.body, f".ends {self.name}", ""]
        path.write_text("\n".join(text))


# Two-column tables of the report that compare the two top cells, by title, each a list of (left, right) rows
def report_tables(text, first, second):
    lines = text.splitlines()
    tables = {}
    header = re.compile(rf"^Circuit 1: {re.escape(first)}\s*\|Circuit 2: {re.escape(second)}\s*$")
    for index, line in enumerate(lines):
        if not header.match(line):
            continue
        split = line.index("|Circuit 2: ")
        title = next((lines[back].strip() for back in range(index - 1, -1, -1) if lines[back].strip()), "")
        rows = []
        for row in lines[index + 1:]:
            if not row.strip() or set(row.strip()) <= set("-|"):
                if rows and rows[-1] != ("", ""):
                    rows.append(("", ""))
                continue
            if len(row) <= split or row[split] != "|":
                break
            rows.append((row[:split].strip(), row[split + 1:].strip()))
        tables.setdefault(title.split(":")[0], rows)
    return tables


def plain(cell):
    cell = cell.replace("**Mismatch**", "")
    cell = re.sub(r"\((\d+)->(\d+)\)", r"(\2)", cell)
    return " ".join(cell.split())


def side(items):
    return ", ".join(item for item in items if item and item not in NO_MATCH) or "none"


# The first fragment of a mismatch table, as its first line with the rest in brackets
def fragment(rows, column):
    lines = []
    for row in rows:
        if row == ("", ""):
            if lines:
                break
            continue
        if row[column]:
            lines.append(plain(row[column]))
    if not lines:
        return "nothing"
    return lines[0] + (f" ({'; '.join(lines[1:])})" if len(lines) > 1 else "")


# netgen's first difference, from the summary down to the pin table, else its verdict
def first_difference(text, first, second, verdict):
    tables = report_tables(text, first, second)
    one, two = TEMPLATES

    summary = [(plain(left), plain(right)) for left, right in tables.get("Subcircuit summary", [])
               if (left, right) != ("", "") and plain(left) != plain(right)]
    classes = [row for row in summary if not row[0].startswith("Number of")]
    if classes:
        return (f"device classes {side(row[0] for row in classes)} in {one} "
                f"against {side(row[1] for row in classes)} in {two}")
    if summary:
        left, right = summary[0]
        label, _, count = left.rpartition(":")
        return f"{label.lower()} {count.strip()} in {one} against {right.rpartition(':')[2].strip()} in {two}"

    match = re.search(r"with property errors\.\n((?:.*\S.*\n?)+)", text)
    if match:
        lines = [" ".join(line.split()) for line in match.group(1).splitlines()]
        reason = lines[0] + (" " + lines[1] if lines[0].endswith(":") and len(lines) > 1 else "")
        reason = re.sub(r"(\S+) circuit1: (\S+) circuit2: (\S+)", rf"\1 \2 in {one} against \3 in {two}", reason)
        return f"property error {reason}"

    for title in ("NET mismatches", "DEVICE mismatches"):
        rows = tables.get(title)
        if rows:
            return f"{fragment(rows, 0)} in {one} against {fragment(rows, 1)} in {two}"

    for left, right in tables.get("Subcircuit pins", []):
        if "**Mismatch**" in left + right or any(word in left + right for word in ("(no matching pin)", "(no pin")):
            return f"pin {plain(left)} in {one} against {plain(right)} in {two}"

    return f"netgen: {verdict}"


def check_cell(cell, extracted, out):
    names = [f"kudu_{template}__{cell}" for template in TEMPLATES]
    netlists = [Netlist(extracted / f"{name}.spice", name) for name in names]

    setup = setup_file()
    if shutil.which("netgen") is None:
        raise CheckError("netgen is not on PATH")
    if not setup.is_file():
        raise CheckError(f"no netgen setup {setup}")

    folder = out / cell
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / "netgen.report"
    log = folder / "netgen.log"
    for stale in (report, log):
        stale.unlink(missing_ok=True)
    for netlist in netlists:
        netlist.write(folder / f"{netlist.name}.spice")

    # Wide columns keep the longer class names whole in the report tables
    command = ["netgen", "-batch", "lvs", *(f"{name}.spice {name}" for name in names), str(setup), report.name]
    environment = dict(os.environ, NETGEN_COLUMNS="80")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                    stdout=handle, stderr=subprocess.STDOUT, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise CheckError(f"netgen ran past {RUN_LIMIT} s, see {log}")
    except OSError as error:
        raise CheckError(f"netgen could not run: {error}")
    if result.returncode < 0:
        raise CheckError(f"netgen was killed by {signal_name(-result.returncode)}, see {log}")
    if result.returncode != 0:
        raise CheckError(f"netgen exited {result.returncode}, see {log}")
    if not report.is_file():
        raise CheckError(f"netgen wrote no report, see {log}")

    text = report.read_text(errors="replace")
    verdicts = VERDICT.findall(text)
    if not verdicts:
        raise CheckError(f"{report} has no final result")
    verdict = verdicts[-1]
    if not report_tables(text, *names):
        raise CheckError(f"{report} does not compare {names[0]} with {names[1]}")

    # netgen leaves a pair with no device undecided, so we decide it on the ports alone, and only when both
    # sides are empty.
    if NOT_CHECKED.search(verdict):
        counts = [len(netlist.devices) for netlist in netlists]
        if any(counts):
            raise Mismatch(f"{counts[0]} devices in {TEMPLATES[0]} against {counts[1]} in {TEMPLATES[1]}")
        ports = [sorted(netlist.ports) for netlist in netlists]
        if ports[0] != ports[1]:
            raise Mismatch(f"ports {' '.join(ports[0])} in {TEMPLATES[0]} against {' '.join(ports[1])} in "
                           f"{TEMPLATES[1]}")
        return "no devices, ports compared"

    if verdict == MATCH and "Property errors were found" not in text:
        return ""
    if verdict == MATCH or verdict in ("Netlists do not match.", "Top level cell failed pin matching."):
        raise Mismatch(first_difference(text, *names, verdict))
    raise CheckError(f"netgen ended with no verdict of match or mismatch: {verdict}")


# Verdict and the rest of its line for one cell, where expected is None unless the cell is a known miss
def classify(outcome, reason, expected):
    if expected is None:
        if outcome == "pass":
            return "PASS", f"({reason})" if reason else ""
        return "FAIL", reason

    try:
        pattern = miss_pattern(expected)
    except ValueError as problem:
        return "FAIL", f"{problem}, and the cell came out {outcome}: {reason or 'no message'}"
    if outcome == "pass":
        return "PASS", "(known miss: take it off KNOWN_MISSES)"
    if outcome == "mismatch" and pattern.fullmatch(reason):
        return "MISS", reason
    return "FAIL", f"{reason} (a known miss, expected {expected})"


def check_one(cell, extracted, out):
    try:
        return "pass", check_cell(cell, extracted, out)
    except CheckError as error:
        return error.outcome, str(error)
    except Exception as error:
        return "crash", f"checker error {type(error).__name__}: {error}"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="netgen match of each cell's t272 and t333 extracted netlists")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"),
                        help="folder of the extracted netlists")
    parser.add_argument("--out", type=Path, default=Path("build/cross_template"), help="output folder")
    parser.add_argument("--cells", nargs="+", required=True, metavar="NAME", help="cells to match")
    arguments = parser.parse_args(arguments)

    extracted, out = arguments.extracted.resolve(), arguments.out.resolve()
    tally = Tally()
    for cell in arguments.cells:
        outcome, reason = check_one(cell, extracted, out)
        verdict, detail = classify(outcome, reason, KNOWN_MISSES.get(cell))
        tally.add(verdict, cell, detail)
    return tally.finish()


if __name__ == "__main__":
    sys.exit(main())
