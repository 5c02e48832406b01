#!/usr/bin/env python3
# usage: tests/layout/check_cases.py --tool build/dev/kudu-shift --out build/cases
# Runs under python3 if it can import klayout.db, else re-runs itself under $PYTHON_EXE.

import argparse
import concurrent.futures
import os
import re
import shutil
import signal
import subprocess
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

# The verdict tests import this file without KLayout, so a missing klayout.db stops main(), not the import.
try:
    import klayout.db as kdb
except ImportError:
    kdb = None

CASES = [
    ("three_gates", "t272"),
    ("break_strips", "t272"),
    ("break_strips", "t333"),
    ("inv_036", "t272"),
    ("inv_036", "t333"),
    ("three_gates", "t333"),
    ("p_at_limit", "t272"),
    ("p_at_limit_t333", "t333"),
    ("split_t272", "t272"),
    ("split_t333", "t333"),
    ("split_jog_t272", "t272"),
    ("nand2", "t272"),
    ("nand2", "t333"),
    ("mux2", "t272"),
    ("mux2", "t333"),
    ("tg_latch", "t272"),
    ("tg_latch", "t333"),
    ("notch_nor2", "t272"),
    ("notch_nor2", "t333"),
    ("notch_flop", "t333"),
    ("notch_oai21", "t272"),
    ("notch_oai21", "t333"),
    ("notch_latch", "t272"),
    ("notch_latch", "t333"),
    ("slot_nor2", "t272"),
    ("slot_nor2", "t333"),
    ("narrow_and2", "t272"),
    ("narrow_and2", "t333"),
    ("narrow_xor2", "t272"),
    ("narrow_xor2", "t333"),
    ("narrow_invchain", "t272"),
    ("narrow_invchain", "t333"),
    ("fresh_icg", "t272"),
    ("fresh_icg", "t333"),
    ("fresh_dlat", "t272"),
    ("fresh_dlat", "t333"),
    ("gdi_dff", "t333"),
    ("cells/inv_1.sym", "t272"),
    ("cells/tgdff_1.sym", "t272"),
]

# Extracted and compared with the .sym by netgen
DEVICE_CASES = {"inv_036", "split_t272", "split_t333", "split_jog_t272", "nand2", "mux2", "tg_latch", "notch_nor2",
                "notch_flop", "notch_oai21", "notch_latch", "slot_nor2", "narrow_invchain", "narrow_and2", "narrow_xor2",
                "fresh_icg", "fresh_dlat", "gdi_dff"}

# Neighbouring contacted gates of different nets, which must stand at different heights
STAGGERED_CASES = {("three_gates", "t272")}

# Library cells between the kit's own tap, whose implants and hvtp meet ours at both sides
KIT_TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
KIT_TAP_CASES = {("inv_1", "t272"), ("tgdff_1", "t272")}

# Cases that the generator cannot route yet, each with the pattern that the last line of the tool's output must
# match in full once the "CELL.sym: " in front is removed, and cases whose only failure is the kit's findings,
# with the pattern of their summary. They still run, so a fix shows up as a pass, and any other failure of these
# cases is a FAIL.
UNROUTED = r"net \S+ is left unrouted after 200 passes \(\d+ nodes in conflict\) in the last of 6 cost schedules"
KNOWN_MISSES = {
    # Its two split transmission gates share m1, so they stand side by side, and the 2.72 um row has no room to
    # route them, with 4 sites added as well.
    ("tg_latch", "t272"): UNROUTED + r", with 4 site\(s\) added",
    # Left unrouted by every cost schedule, and its only free columns are at its right end, so it has no break
    # to widen.
    ("narrow_invchain", "t272"): UNROUTED,
    ("narrow_and2", "t272"): UNROUTED,
    # Left unrouted by every cost schedule, with 4 sites added as well, although the same latch routes as half
    # of tgdff_1 in tgdff_1's t272 order.
    ("fresh_dlat", "t333"): UNROUTED + r", with 4 site\(s\) added",
    # Flops of 28 and 30 devices written once, in the paired style of tgdff_1's t272 order. Each takes 3 to 6
    # CPU minutes to fail, so they stay out of CASES and are run by naming them (fresh_dfrtp:t333).
    **{(flop, template): UNROUTED + r", with 4 site\(s\) added"
       for flop in ("fresh_dfrtp", "fresh_dfstp", "fresh_sdff") for template in ("t272", "t333")},
    # The dual-rail GDI D flop. Its MUX pfets stand apart and CLK reaches six gate columns, and the 2.72 um row
    # leaves too few tracks, in this order and in four others tried at minimum widths. It takes more than 10 CPU
    # minutes to fail, so it stays out of CASES and is run by naming it (gdi_dff:t272).
    ("gdi_dff", "t272"): UNROUTED + r", with 4 site\(s\) added",
}

BOUNDARY = (235, 4)
STANDARDC = (81, 4)

# Rules that only exist in the report when the FEOL, BEOL and off-grid groups ran
SENTINEL_RULES = ("poly.2", "li.3", "m1.2", "li_OFFGRID")
# The same for the kit's periphery deck, sky130A.lydrc, which alone holds hvtp.3 and hvtp.4
PERIPHERY_SENTINEL_RULES = ("hvtp.4", "poly.2", "m1.2", "li_OFFGRID")
# Its front-end group is off and its thread count fixed in the file, so each case runs a copy with these lines
PERIPHERY_SWITCHES = ((r"^FEOL\s*=\s*false\b", "FEOL = true"), (r"^threads\(\d+\)", "threads(1)"))


# Failures by outcome, of which only "tool error" can be a known miss
class CaseError(Exception):
    outcome = "error"


class MissingError(CaseError):
    outcome = "missing"


class SignalError(CaseError):
    outcome = "signal"


class ToolError(CaseError):
    outcome = "tool error"


# The kit's decks or Magic found errors, and every step ran
class FindingsError(CaseError):
    outcome = "findings"


def run(command, log, cwd=None, env=None):
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL,
                                    stdout=handle, stderr=subprocess.STDOUT)
    except OSError as error:
        raise MissingError(f"{command[0]} could not run: {error}")
    name = Path(command[0]).name
    if result.returncode < 0:
        raise SignalError(f"{name} was killed by {signal_name(-result.returncode)}, see {log}")
    if result.returncode != 0:
        raise CaseError(f"{name} exited {result.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def signal_name(number):
    try:
        return signal.Signals(number).name
    except ValueError:
        return f"signal {number}"


# The generator's own reason for stopping is the last line it printed
def tool_reason(log, sym):
    lines = [line for line in Path(log).read_text(errors="replace").splitlines() if line.strip()]
    reason = lines[-1].strip() if lines else "no message"
    return reason.removeprefix(f"{sym}: ")


def miss_pattern(expected):
    if not isinstance(expected, str) or not expected.strip():
        raise ValueError(f"KNOWN_MISSES entry {expected!r} is not a pattern")
    try:
        return re.compile(expected)
    except re.error as error:
        raise ValueError(f"KNOWN_MISSES entry {expected!r} does not compile: {error}")


# Verdict and the rest of its line for one case, where expected is None unless the case is a known miss
def classify(outcome, error, expected):
    if expected is None:
        if outcome == "pass":
            return "PASS", ""
        return "FAIL", error if outcome == "error" else f"{outcome}: {error}"

    try:
        pattern = miss_pattern(expected)
    except ValueError as problem:
        return "FAIL", f"{problem}, and the case came out {outcome}: {error or 'no message'}"
    if outcome == "pass":
        return "PASS", "(a known miss that now passes: take it off KNOWN_MISSES)"
    if outcome in ("tool error", "findings") and pattern.fullmatch(error):
        return "MISS", f"expected {expected}\n  got {error}"
    return "FAIL", f"expected {expected}\n  got {outcome}: {error}"


# Verdict lines and their count
class Tally:
    def __init__(self):
        self.counts = Counter()

    def add(self, verdict, label, detail):
        self.counts[verdict] += 1
        separator = " " if verdict == "PASS" else ": "
        print(f"{verdict} {label}" + (separator + detail if detail else ""), flush=True)

    def finish(self):
        print(f"{self.counts['PASS']} passed, {self.counts['FAIL']} failed, {self.counts['MISS']} known misses")
        return 1 if self.counts["FAIL"] else 0


# The periphery deck with its FEOL group on and one thread
def periphery_deck(text):
    for pattern, line in PERIPHERY_SWITCHES:
        text, count = re.subn(pattern, line, text, flags=re.M)
        if count != 1:
            raise CaseError(f"the kit's sky130A.lydrc has {count} lines matching {pattern}, not one")
    return text


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


class Checker:
    def __init__(self, tool, out):
        self.tool = tool
        self.out = out
        self.pdk = os.environ.get("PDK_ROOT", "")
        self.magicrc = Path(self.pdk) / "sky130A/libs.tech/magic/sky130A.magicrc"
        self.deck = Path(self.pdk) / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
        self.periphery = Path(self.pdk) / "sky130A/libs.tech/klayout/drc/sky130A.lydrc"
        self.netgen_setup = Path(self.pdk) / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
        self.kit_gds = Path(self.pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
        self.kit_lef = Path(self.pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
        self.views = Path("magic/views.tcl").resolve()
        self.built = {}
        self.notes = []

    def require_setup(self):
        missing = []
        if not (self.tool.is_file() and os.access(self.tool, os.X_OK)):
            missing.append(f"tool {self.tool}")
        for program in ("magic", "klayout", "netgen"):
            if shutil.which(program) is None:
                missing.append(program)
        for path in (self.magicrc, self.deck, self.periphery, self.views, self.netgen_setup, self.kit_gds,
                     self.kit_lef):
            if not path.is_file():
                missing.append(str(path))
        if missing:
            raise MissingError("missing " + ", ".join(missing))

    def magic(self, script, log, cwd, env=None):
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(self.magicrc), str(script)]
        return run(command, log, cwd=cwd, env=env)

    # Generator and Magic views
    def build_cell(self, sym, template):
        key = (sym, template)
        if key in self.built:
            return self.built[key]
        folder = self.out / template
        folder.mkdir(parents=True, exist_ok=True)
        cell = f"kudu_{template}__{Path(sym).stem}"
        log = folder / f"{cell}.tool.log"
        self.built[key] = None
        try:
            run([str(self.tool), "--template", f"templates/{template}.toml", "--cell", sym,
                 "--out", str(folder)], log)
        except (MissingError, SignalError):
            raise
        except CaseError:
            raise ToolError(tool_reason(log, sym))
        mag = folder / f"{cell}.mag"
        if not mag.is_file():
            raise CaseError(f"{mag} was not written")

        gds = folder / f"{cell}.gds"
        lef = folder / f"{cell}.lef"
        env = dict(os.environ, CELL=cell, MAGDIR=str(folder.resolve()),
                   GDS=str(gds.resolve()), LEF=str(lef.resolve()))
        self.magic(self.views, folder / f"{cell}.views.log", cwd=folder, env=env)
        if not gds.is_file():
            raise CaseError(f"{gds} was not written")

        width = self.cell_width(cell, mag, gds, lef)
        self.built[key] = (cell, gds, width)
        return self.built[key]

    def cell_width(self, cell, mag, gds, lef):
        match = re.search(r"^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$",
                          mag.read_text(), re.M)
        if not match:
            raise CaseError(f"{mag} has no FIXED_BBOX")
        left, _, right, _ = (int(value) for value in match.groups())
        scale = re.search(r"^magscale (\d+) (\d+)$", mag.read_text(), re.M)
        if not scale:
            raise CaseError(f"{mag} has no magscale line")
        # sky130A lambda is 10 nm, so one .mag unit is 10 * N / D nm
        fixed = round((right - left) * 10 * int(scale.group(1)) / int(scale.group(2)))

        layout = kdb.Layout()
        layout.read(str(gds))
        top = layout.cell(cell)
        layer = layout.find_layer(*BOUNDARY)
        if top is None or layer is None:
            raise CaseError(f"{gds} has no {cell} or no {BOUNDARY[0]}/{BOUNDARY[1]} boundary")
        box = kdb.Region(top.begin_shapes_rec(layer)).bbox()
        if box.width() != fixed:
            raise CaseError(f"{cell}: boundary is {um(box.width() * layout.dbu)} um wide, "
                            f"FIXED_BBOX {um(fixed / 1000)} um")

        match = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", lef.read_text(), re.M)
        if not match or round(float(match.group(1)) * 1000) != box.width():
            raise CaseError(f"{lef}: SIZE does not match the {um(box.width() / 1000)} um boundary")
        return box

    # A kit cell, as wide as its LEF says
    def kit_cell(self, name):
        match = re.search(rf"^MACRO {name}\n(?:(?!^END {name}$).*\n)*?\s*SIZE ([\d.]+) BY ([\d.]+) ;",
                          self.kit_lef.read_text(), re.M)
        if not match:
            raise CaseError(f"{self.kit_lef} has no SIZE for {name}")
        width, height = (round(float(value) * 1000) for value in match.groups())
        return name, self.kit_gds, kdb.Box(0, 0, width, height)

    # Row of tap, cell and mirrored tap
    def build_row(self, case, template, cell, tap):
        folder = self.out / template / "row"
        folder.mkdir(parents=True, exist_ok=True)
        row = folder / f"{case}.gds"

        layout = kdb.Layout()
        layout.dbu = 0.001
        layout.read(str(cell[1]))
        layout.read(str(tap[1]))
        if layout.cell(tap[0]) is None or layout.cell(cell[0]) is None:
            raise CaseError(f"{tap[1]} or {cell[1]} lacks its cell")
        top = layout.create_cell(case)
        tap_cell = layout.cell(tap[0]).cell_index()
        case_cell = layout.cell(cell[0]).cell_index()
        tap_box = tap[2]
        cell_box = cell[2]

        x = 0
        places = [(tap_cell, kdb.Trans(x - tap_box.left, 0))]
        x += tap_box.width()
        places.append((case_cell, kdb.Trans(x - cell_box.left, 0)))
        x += cell_box.width()
        places.append((tap_cell, kdb.Trans(kdb.Trans.M90, x + tap_box.right, 0)))
        for index, trans in places:
            top.insert(kdb.CellInstArray(index, trans))
        # the kit's GDS brings every cell of the library
        used = {top.cell_index(), *top.called_cells()}
        for index in [index for index in range(layout.cells()) if index not in used]:
            layout.delete_cell(index)

        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        options.gds2_libname = case
        layout.write(str(row), options)

        placements = {case: [kdb.DCplxTrans()]}
        for index, trans in places:
            placements.setdefault(layout.cell(index).name, []).append(
                kdb.DCplxTrans(trans.to_dtype(layout.dbu)))
        return row, placements

    # Kit KLayout decks: the manufacturing deck, and the periphery deck for the rules that it lacks
    def klayout_drc(self, case, row, placements):
        report = row.with_suffix(".lyrdb")
        command = ["klayout", "-b",
                   "-rd", f"input={row}", "-rd", f"top_cell={case}", "-rd", f"report={report}",
                   "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1",
                   "-r", str(self.deck)]
        return self.kit_drc(case, command, report, row.with_suffix(".klayout.log"), placements, SENTINEL_RULES)

    def periphery_drc(self, case, row, placements):
        deck = self.out / "sky130A_feol.lydrc"
        if not deck.is_file():
            deck.write_text(periphery_deck(self.periphery.read_text()))
        report = row.with_suffix(".periphery.lyrdb")
        command = ["klayout", "-b", "-rd", f"input={row}", "-rd", f"report={report}", "-r", str(deck)]
        return self.kit_drc(case, command, report, row.with_suffix(".periphery.log"), placements,
                            PERIPHERY_SENTINEL_RULES)

    def kit_drc(self, case, command, report, log, placements, sentinels):
        if report.exists():
            report.unlink()
        run(command, log)
        if not report.is_file():
            raise CaseError(f"KLayout wrote no report {report}")
        try:
            root = ElementTree.parse(report).getroot()
        except ElementTree.ParseError as error:
            raise CaseError(f"{report} does not parse: {error}")
        if root.tag != "report-database" or root.find("categories") is None \
                or root.find("items") is None:
            raise CaseError(f"{report} has no categories or items section")

        names = {category.findtext("name") for category in root.iter("category")}
        absent = [name for name in sentinels if name not in names]
        if absent:
            raise CaseError(f"{report} lacks rules {' '.join(absent)}, so a rule group did not run")

        # Deep mode reports an item once in the cell that holds it, so we map
        # it through every placement of that cell to get row coordinates.
        findings = []
        for item in root.find("items").iter("item"):
            rule = (item.findtext("category") or "?").strip().strip("'")
            cell = item.findtext("cell") or ""
            points = [kdb.DPoint(float(x), float(y))
                      for value in item.iter("value")
                      for x, y in re.findall(r"(-?[\d.]+),(-?[\d.]+)", value.text or "")]
            places = []
            for trans in placements.get(cell) or [kdb.DCplxTrans()]:
                box = kdb.DBox()
                for point in points:
                    box += trans * point
                places.append(f"({um(box.left)},{um(box.bottom)};{um(box.right)},{um(box.top)})")
            where = " and ".join(places) if points else "no position"
            findings.append((rule, where + ("" if cell == case else f" in {cell}")))
        return findings

    # Magic full rules
    def magic_drc(self, case, row, placements):
        script = row.with_suffix(".drc.tcl")
        script.write_text(
            f"gds read {row.name}\n"
            f"load {case}\n"
            "select top cell\n"
            "drc euclidean on\n"
            "drc style drc(full)\n"
            "drc style\n"
            "drc check\n"
            "drc catchup\n"
            "set scale [cif scale out]\n"
            "foreach {why boxes} [drc listall why] {\n"
            "    foreach box $boxes {\n"
            "        set place {}\n"
            "        foreach value $box { lappend place [expr {$value * $scale}] }\n"
            "        puts \"KUDU_DRC\\t$why\\t$place\"\n"
            "    }\n"
            "}\n"
            "drc count total\n"
            "puts \"KUDU_DONE\"\n"
            "quit -noprompt\n")
        text = self.magic(script, row.with_suffix(".magic.log"), cwd=row.parent)
        if 'The current style is "drc(full)"' not in text:
            raise CaseError("Magic log does not show drc style drc(full)")
        if "KUDU_DONE" not in text:
            raise CaseError("Magic DRC script did not finish")

        findings = []
        for line in text.splitlines():
            if line.startswith("KUDU_DRC\t"):
                _, why, place = line.split("\t")
                rule = re.search(r"\(([^()]*)\)\s*$", why)
                numbers = [float(value) for value in place.split()]
                findings.append((rule.group(1) if rule else why,
                                 "({},{};{},{})".format(*(um(value) for value in numbers))))
        # The count is in error tiles and the listing in boxes, so the two
        # differ, and we only require both to be present and to agree on zero.
        totals = re.findall(r"^Total DRC errors found: (\d+)$", text, re.M)
        if not totals:
            raise CaseError("Magic log has no DRC count")
        if int(totals[-1]) and not findings:
            findings.append(("unlisted", f"{totals[-1]} errors counted"))
        return findings

    # Standard-cell area and extracted devices
    def check_devices(self, sym, template, cell):
        name, gds, boundary = cell
        layout = kdb.Layout()
        layout.read(str(gds))
        layer = layout.find_layer(*STANDARDC)
        if layer is None:
            raise CaseError(f"{gds} has no {STANDARDC[0]}/{STANDARDC[1]} areaid.standardc")
        area = kdb.Region(layout.cell(name).begin_shapes_rec(layer))
        if not (kdb.Region(boundary) - area).is_empty():
            raise CaseError(f"{gds}: 81/4 does not cover the cell boundary")

        folder = self.out / template / "extract" / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        shutil.copy(self.out / template / f"{name}.mag", folder)
        script = folder / "extract.tcl"
        script.write_text(
            f"load {name}\n"
            "extract all\n"
            "ext2spice lvs\n"
            f"ext2spice -o {name}.spice\n"
            "puts \"KUDU_DONE\"\n"
            "quit -noprompt\n")
        text = self.magic(script, folder / "extract.log", cwd=folder)
        netlist = folder / f"{name}.spice"
        if "KUDU_DONE" not in text or not netlist.is_file():
            raise CaseError(f"Magic extraction of {name} wrote no netlist")

        self.compare_netlists(sym, template, name, netlist, folder)

    # The .sym as a netlist, with the model that the kit extracts for each width
    def reference_netlist(self, sym, template, name, path):
        cell = tomllib.loads(Path(sym).read_text())
        rules = tomllib.loads(Path("templates/sky130_rules.toml").read_text())
        models = rules["models"]
        special_below = rules["rules"]["special_nfet_below"]
        pins = [pin["name"] for pin in cell.get("pin", [])]
        lines = [f"* {name} as {sym} gives it", f".subckt {name} {' '.join(pins)} VGND VNB VPB VPWR"]
        for device in cell.get("device", []):
            if device["type"] == "nfet":
                model = models["special_nfet"] if device["w"] < special_below else models["nfet"]
                bulk = "VNB"
            else:
                model = models["pfet"]
                bulk = "VPB"
            for finger in range(device.get("fingers", 1)):
                lines.append(f"X{device['name']}_{finger} {device['d']} {device['g']} {device['s']} {bulk} "
                             f"{model} w={device['w']:g} l={device['l']:g}")
        lines += [".ends", ""]
        path.write_text("\n".join(lines))

    # netgen LVS of the extracted cell against its .sym
    def compare_netlists(self, sym, template, name, netlist, folder):
        devices = []
        for line in netlist.read_text().splitlines():
            fields = line.split()
            if fields and fields[0][0] in "XxMm":
                model = next((field for field in fields if field.startswith("sky130_fd_pr__")), "")
                width = next((field[2:] for field in fields if field.startswith("w=")), "")
                gate = fields[2] if len(fields) > 2 else "?"
                devices.append(f"{model.removeprefix('sky130_fd_pr__') or '?'} w={width or '?'} g={gate}")
        seen = ", ".join(devices) or "none"

        reference = folder / f"{name}.sym.spice"
        self.reference_netlist(sym, template, name, reference)
        report = folder / "lvs.report"
        command = ["netgen", "-batch", "lvs", f"{netlist.name} {name}", f"{reference.name} {name}",
                   str(self.netgen_setup), report.name]
        run(command, folder / "lvs.log", cwd=folder)
        text = report.read_text(errors="replace") if report.is_file() else ""
        if "Final result: Circuits match uniquely." not in text:
            raise CaseError(f"extracted {name} does not match {sym} (netgen: {report}; devices: {seen})")
        if "Property errors were found" in text:
            raise CaseError(f"extracted {name} matches {sym} with property errors (netgen: {report}; "
                            f"devices: {seen})")

    # Poly contact heights on neighbouring gate columns
    def check_staggered(self, template, cell):
        name = cell[0]
        text = (self.out / template / f"{name}.mag").read_text()
        scale = re.search(r"^magscale (\d+) (\d+)$", text, re.M)
        nm = 10 * int(scale.group(1)) / int(scale.group(2))
        pitch = tomllib.loads(Path(f"templates/{template}.toml").read_text())["gate_pitch"] * 1000
        contacts = []
        layer = None
        for line in text.splitlines():
            if line.startswith("<< "):
                layer = line.split()[1]
            elif layer == "polycont" and line.startswith("rect "):
                left, bottom, right, top = (int(value) * nm for value in line.split()[1:5])
                contacts.append(((left + right) / 2, (bottom + top) / 2))
        contacts.sort()
        pairs = [(one, two) for one, two in zip(contacts, contacts[1:])
                 if pitch / 2 < two[0] - one[0] < 1.5 * pitch]
        if not pairs:
            raise CaseError(f"{name} has no poly contacts on neighbouring gate columns")
        for one, two in pairs:
            if one[1] == two[1]:
                raise CaseError(f"{name}: poly contacts at x {um(one[0] / 1000)} and {um(two[0] / 1000)} um "
                                f"stand at the same height {um(one[1] / 1000)} um")

    def check(self, case, template):
        self.require_setup()
        sym = case if case.endswith(".sym") else f"tests/cases/{case}.sym"
        if (Path(sym).stem, template) in KIT_TAP_CASES:
            tap = self.kit_cell(KIT_TAP)
        else:
            try:
                tap = self.build_cell("cells/tap_1.sym", template)
            except ToolError as error:
                raise CaseError(f"cells/tap_1.sym did not build: {error}")
        cell = self.build_cell(sym, template)
        case = Path(sym).stem
        if tap is None or cell is None:
            raise CaseError("an earlier build of the same cell failed")
        row, placements = self.build_row(case, template, cell, tap)

        problems = []
        findings_only = True
        for tool_name, step in (("klayout", self.klayout_drc), ("klayout-periphery", self.periphery_drc),
                                ("magic", self.magic_drc)):
            try:
                findings = step(case, row, placements)
            except CaseError as error:
                problems.append(str(error))
                findings_only = False
                continue
            for rule, place in findings:
                self.notes.append(f"  {case} {template} {tool_name} {rule} at {place}")
            counts = Counter(rule for rule, _ in findings)
            if counts:
                problems.append(tool_name + " " + ", ".join(
                    f"{rule} x{count}" for rule, count in sorted(counts.items())))

        if case in DEVICE_CASES:
            try:
                self.check_devices(sym, template, cell)
            except CaseError as error:
                problems.append(str(error))
                findings_only = False

        if (case, template) in STAGGERED_CASES:
            try:
                self.check_staggered(template, cell)
            except CaseError as error:
                problems.append(str(error))
                findings_only = False

        if problems:
            raise (FindingsError if findings_only else CaseError)("; ".join(problems))


# One case in a worker of its own, with its own folder, so no two workers build into one place
def check_one(tool, out, case, template):
    checker = Checker(tool, out / f"{Path(case).stem}-{template}")
    try:
        checker.check(case, template)
    except CaseError as error:
        return error.outcome, str(error), checker.notes
    except Exception as error:
        return "crash", f"checker error {type(error).__name__}: {error}", checker.notes
    return "pass", "", checker.notes


def main():
    if kdb is None:
        other = os.environ.get("PYTHON_EXE", "")
        if other and os.path.realpath(other) != os.path.realpath(sys.executable):
            os.execv(other, [other] + sys.argv)
        sys.exit("check_cases.py: cannot import klayout.db (set PYTHON_EXE to a python that has it)")

    parser = argparse.ArgumentParser(description="Kit DRC and device checks on the layout cases")
    parser.add_argument("--tool", required=True, type=Path, help="kudu-shift executable")
    parser.add_argument("--out", required=True, type=Path, help="output folder")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="cases checked at once")
    parser.add_argument("only", nargs="*", metavar="CASE:TEMPLATE",
                        help="check these instead of the listed cases; CASE may be a .sym path")
    arguments = parser.parse_args()
    cases = CASES
    if arguments.only:
        try:
            cases = [tuple(item.rsplit(":", 1)) for item in arguments.only]
        except ValueError:
            parser.error("cases are given as CASE:TEMPLATE")
        if any(len(case) != 2 for case in cases):
            parser.error("cases are given as CASE:TEMPLATE")

    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    tool, out = arguments.tool.resolve(), arguments.out.resolve()
    tally = Tally()
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(check_one, tool, out, case, template) for case, template in cases]
        for (case, template), future in zip(cases, futures):
            miss = KNOWN_MISSES.get((Path(case).stem, template))
            try:
                outcome, error, notes = future.result()
            except Exception as error:
                outcome, error, notes = "crash", f"worker error {type(error).__name__}: {error}", []
            for note in notes:
                print(note)
            verdict, detail = classify(outcome, error, miss)
            tally.add(verdict, f"{case} {template}", detail)

    return tally.finish()


if __name__ == "__main__":
    sys.exit(main())
