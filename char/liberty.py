#!/usr/bin/env python3
"""Write one Liberty library from the characterisation records of a template and corner."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from files import read_json, replace_file  # noqa: E402
from spice import SimulationError, corner_label, find_corner  # noqa: E402

SUPPLY_PINS = (
    ("VPWR", "primary_power", True),
    ("VGND", "primary_ground", False),
    ("VPB", "nwell", True),
    ("VNB", "pwell", False),
)


class LibertyError(Exception):
    pass


def number(value, decimals):
    text = f"{value:.{decimals}f}"
    if float(text) == 0:
        return "0"
    return text.rstrip("0").rstrip(".") if "." in text else text


def time(value):
    return number(value, 5)


def cap(value):
    return number(value, 6)


def energy(value):
    return number(value, 6)


def power(value):
    return number(value, 6)


def row(values, format_value):
    return '"' + ", ".join(format_value(value) for value in values) + '"'


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, kind, template, indexes, values, format_value):
        self.open(f'{kind} ("{template}")')
        for number_, index in enumerate(indexes, 1):
            self.line(f"index_{number_} ({row(index, index_value)});")
        if values and isinstance(values[0], list):
            rows = [row(values_row, format_value) for values_row in values]
            self.line("values (" + ", \\\n".join(rows) + ");")
        else:
            self.line(f"values ({row(values, format_value)});")
        self.close()


def index_value(value):
    return number(value, 6)


def check_record(record, template, corner):
    for key in ("cell", "kind", "template", "corner", "area_um2", "pins"):
        if key not in record:
            raise LibertyError(f"{record.get('cell', '?')}: the record has no {key}")
    if record["template"] != template:
        raise LibertyError(f"{record['cell']}: characterised for {record['template']}, not {template}")
    got = record["corner"]
    if (got["name"], got["process"], float(got["vdd"]), float(got["temp"])) != (
            corner.name, corner.process, corner.vdd, corner.temp):
        raise LibertyError(f"{record['cell']}: characterised at {got}, not at corner {corner.name}")


def grid_shape(table, rows, columns, what):
    if len(table) != rows or any(len(line) != columns for line in table):
        raise LibertyError(f"{what}: the table is not {rows} by {columns}")


def supplies(writer, pins=SUPPLY_PINS):
    for name, kind, _ in pins:
        writer.open(f'pg_pin ("{name}")')
        writer.attribute("pg_type", kind)
        writer.attribute("voltage_name", f'"{name}"')
        if kind in ("nwell", "pwell"):
            writer.attribute("physical_connection", "device_layer")
        writer.close()


def leakage(writer, record):
    states = record["leakage"]
    if not states:
        raise LibertyError(f"{record['cell']}: no leakage states")
    mean = sum(state["power_nw"] for state in states) / len(states)
    writer.attribute("cell_leakage_power", power(mean))
    for state in states:
        writer.open("leakage_power ()")
        writer.attribute("when", f'"{state["when"]}"')
        writer.attribute("value", power(state["power_nw"]))
        writer.close()


def worst(values, what):
    """The largest figure over the side states of one edge."""
    if not values:
        raise LibertyError(f"{what}: no side state was measured")
    return max(values)


def input_capacitance(writer, record, pin):
    measured = record["capacitance_pf"].get(pin)
    if not measured:
        raise LibertyError(f"{record['cell']}: no capacitance of pin {pin}")
    # An unbuffered D sees the master node only while CLK is low, so its CLK-low state is the largest.
    rise = worst(measured.get("rise"), f"{record['cell']} {pin} rise capacitance")
    fall = worst(measured.get("fall"), f"{record['cell']} {pin} fall capacitance")
    writer.attribute("capacitance", cap(max(rise, fall)))
    writer.attribute("rise_capacitance", cap(rise))
    writer.attribute("fall_capacitance", cap(fall))


def pin_head(writer, name, direction):
    writer.open(f'pin ("{name}")')
    writer.attribute("direction", direction)
    writer.attribute("related_power_pin", '"VPWR"')
    writer.attribute("related_ground_pin", '"VGND"')


def delay_group(writer, record, related, timing_type, sense, tables, prefix):
    slews, loads = record["slews_ns"], record["loads_pf"]
    writer.open("timing ()")
    writer.attribute("related_pin", f'"{related}"')
    writer.attribute("timing_type", timing_type)
    writer.attribute("timing_sense", sense)
    for kind, key in (("cell_rise", f"{prefix}rise"), ("rise_transition", f"{prefix}rise_slew"),
                      ("cell_fall", f"{prefix}fall"), ("fall_transition", f"{prefix}fall_slew")):
        table = tables[key]
        grid_shape(table, len(slews), len(loads), f"{record['cell']} {key}")
        if kind.endswith("transition") and min(min(line) for line in table) <= 0:
            raise LibertyError(f"{record['cell']} {key}: a transition is not positive")
        writer.table(kind, "delay_5x5", (slews, loads), table, time)
    writer.close()


def power_group(writer, related, when, template, indexes, rise, fall):
    writer.open("internal_power ()")
    if related:
        writer.attribute("related_pin", f'"{related}"')
    if when:
        writer.attribute("when", f'"{when}"')
    writer.table("rise_power", template, indexes, rise, energy)
    writer.table("fall_power", template, indexes, fall, energy)
    writer.close()


def mean_rows(*rows):
    return [sum(values) / len(values) for values in zip(*rows)]


def flop_cell(writer, record):
    recipe = record["recipe"]
    clock, data, q, qn = recipe["clock"], recipe["data"], recipe["q"], recipe["qn"]
    slews, loads = record["slews_ns"], record["loads_pf"]
    tables = record["clock_to_output"]
    quiet = record["quiet_energy_pj"]
    clock_rise = mean_rows(quiet["clock_rise_low"], quiet["clock_rise_high"])
    clock_fall = mean_rows(quiet["clock_fall_low"], quiet["clock_fall_high"])
    clock_fall_flip = mean_rows(quiet["clock_fall_flip_low"], quiet["clock_fall_flip_high"])
    same = f"({data}&{q})|(!{data}&!{q})"
    differ = f"({data}&!{q})|(!{data}&{q})"

    writer.open('ff ("IQ", "IQN")')
    writer.attribute("clocked_on", f'"{clock}"')
    writer.attribute("next_state", f'"{data}"')
    writer.close()

    pin_head(writer, clock, "input")
    writer.attribute("clock", "true")
    input_capacitance(writer, record, clock)
    writer.attribute("max_transition", time(slews[-1]))
    # CLK falling after D has moved opens the master on a new value, which costs a flip of the master
    # loop; a rising CLK there switches Q, and its own share is the quiet edge's.
    power_group(writer, None, same, "energy_5", (slews,), clock_rise, clock_fall)
    power_group(writer, None, differ, "energy_5", (slews,), clock_rise, clock_fall_flip)
    writer.close()

    pin_head(writer, data, "input")
    input_capacitance(writer, record, data)
    writer.attribute("max_transition", time(slews[-1]))
    power_group(writer, None, f"!{clock}", "energy_5", (slews,), quiet["data_rise_open"], quiet["data_fall_open"])
    power_group(writer, None, clock, "energy_5", (slews,), quiet["data_rise_closed"], quiet["data_fall_closed"])
    constraints = {(entry["kind"], entry["edge"]): entry for entry in record["constraints"]}
    for kind in ("setup", "hold"):
        writer.open("timing ()")
        writer.attribute("related_pin", f'"{clock}"')
        writer.attribute("timing_type", f"{kind}_rising")
        for edge in ("rise", "fall"):
            entry = constraints.get((kind, edge))
            if entry is None:
                raise LibertyError(f"{record['cell']}: no {kind} {edge} constraint")
            name, indexes = constraint_template(entry)
            grid_shape(entry["points"], len(indexes[0]), len(indexes[1]), f"{record['cell']} {kind} {edge}")
            writer.table(f"{edge}_constraint", name, indexes,
                         [[point["value_ns"] for point in line] for line in entry["points"]], time)
        writer.close()
    writer.close()

    # Each clock edge that switches Q switches QN too: the energy beyond the quiet clock edge is
    # shared between the two outputs, so a tool that adds CLK's own energy counts it once.
    for pin, function, rise_key, fall_key in ((q, "IQ", "energy_q_rise", "energy_q_fall"),
                                              (qn, "IQN", "energy_q_fall", "energy_q_rise")):
        pin_head(writer, pin, "output")
        writer.attribute("function", f'"{function}"')
        writer.attribute("max_capacitance", cap(loads[-1]))
        rise = [[(value - clock_rise[i]) / 2 for value in line] for i, line in enumerate(tables[rise_key])]
        fall = [[(value - clock_rise[i]) / 2 for value in line] for i, line in enumerate(tables[fall_key])]
        power_group(writer, clock, None, "energy_5x5", (slews, loads), rise, fall)
        delay_group(writer, record, clock, "rising_edge", "non_unate", tables, "q_" if pin == q else "qn_")
        writer.close()


def constraint_template(entry):
    """Template name and indexes of a setup or hold table: D slew by CLK slew."""
    indexes = (tuple(entry["data_slews_ns"]), tuple(entry["clock_slews_ns"]))
    return f"{entry['kind']}_{len(indexes[0])}x{len(indexes[1])}", indexes


def constraint_templates(records):
    templates = {}
    for record in records:
        if record["kind"] != "flop":
            continue
        for entry in record["constraints"]:
            name, indexes = constraint_template(entry)
            if templates.setdefault(name, indexes) != indexes:
                raise LibertyError(f"{record['cell']}: its {entry['kind']} {entry['edge']} table has the size of "
                                   f"template {name} on other slews")
    return templates


def gate_cell(writer, record):
    recipe = record["recipe"]
    slews, loads = record["slews_ns"], record["loads_pf"]
    tables = record["input_to_output"]
    pin_head(writer, recipe["input"], "input")
    input_capacitance(writer, record, recipe["input"])
    writer.attribute("max_transition", time(slews[-1]))
    writer.close()

    pin_head(writer, recipe["output"], "output")
    writer.attribute("function", f'"{recipe["function"]}"')
    writer.attribute("max_capacitance", cap(loads[-1]))
    power_group(writer, recipe["input"], None, "energy_5x5", (slews, loads), tables["energy_rise"], tables["energy_fall"])
    sense = "negative_unate" if record["negative_unate"] else "positive_unate"
    delay_group(writer, record, recipe["input"], "combinational", sense, tables, "")
    writer.close()


def templates(writer, slews, loads, constraints):
    groups = [
        ("delay_5x5", "lu_table_template", ("input_net_transition", "total_output_net_capacitance"), (slews, loads)),
        ("energy_5x5", "power_lut_template", ("input_transition_time", "total_output_net_capacitance"), (slews, loads)),
        ("energy_5", "power_lut_template", ("input_transition_time",), (slews,)),
    ]
    for name, indexes in sorted(constraints.items()):
        groups.append((name, "lu_table_template", ("constrained_pin_transition", "related_pin_transition"), indexes))
    for name, kind, variables, indexes in groups:
        writer.open(f'{kind} ("{name}")')
        for number_, variable in enumerate(variables, 1):
            writer.attribute(f"variable_{number_}", variable)
        for number_, index in enumerate(indexes, 1):
            writer.line(f"index_{number_} ({row(index, index_value)});")
        writer.close()


def library(records, template, corner, sources):
    name = f"kudu_{template}__{corner_label(corner)}"
    writer = Writer()
    writer.line(f"/* Generated by char/liberty.py from {sources}; do not edit. */")
    writer.open(f'library ("{name}")')
    writer.line("technology (cmos);")
    writer.attribute("delay_model", "table_lookup")
    writer.attribute("time_unit", '"1ns"')
    writer.attribute("voltage_unit", '"1V"')
    writer.attribute("current_unit", '"1mA"')
    writer.attribute("pulling_resistance_unit", '"1kohm"')
    writer.attribute("leakage_power_unit", '"1nW"')
    writer.line("capacitive_load_unit (1, pf);")
    for edge in ("rise", "fall"):
        writer.attribute(f"input_threshold_pct_{edge}", "50")
        writer.attribute(f"output_threshold_pct_{edge}", "50")
        writer.attribute(f"slew_lower_threshold_pct_{edge}", "20")
        writer.attribute(f"slew_upper_threshold_pct_{edge}", "80")
    writer.attribute("slew_derate_from_library", "1")
    writer.attribute("nom_process", "1")
    writer.attribute("nom_voltage", number(corner.vdd, 3))
    writer.attribute("nom_temperature", number(corner.temp, 3))
    writer.open(f'operating_conditions ("{corner_label(corner)}")')
    writer.attribute("process", "1")
    writer.attribute("voltage", number(corner.vdd, 3))
    writer.attribute("temperature", number(corner.temp, 3))
    writer.close()
    writer.attribute("default_operating_conditions", f'"{corner_label(corner)}"')
    writer.attribute("default_max_transition", time(records[0]["slews_ns"][-1]) if records else "1")
    for pin, _, powered in SUPPLY_PINS:
        writer.line(f"voltage_map ({pin}, {number(corner.vdd, 3) if powered else '0'});")
    axes = [(tuple(record["slews_ns"]), tuple(record["loads_pf"])) for record in records if record["kind"] != "tap"]
    if len(set(axes)) > 1:
        raise LibertyError("the records do not share one slew and load grid")
    if axes:
        templates(writer, *axes[0], constraint_templates(records))

    for record in records:
        check_record(record, template, corner)
        writer.open(f'cell ("{record["cell"]}")')
        writer.attribute("area", number(record["area_um2"], 4))
        if record["kind"] == "tap":
            writer.attribute("dont_use", "true")
            writer.attribute("dont_touch", "true")
            supplies(writer, SUPPLY_PINS[:2])
        else:
            supplies(writer)
            leakage(writer, record)
            if record["kind"] == "flop":
                flop_cell(writer, record)
            elif record["kind"] == "gate":
                gate_cell(writer, record)
            else:
                raise LibertyError(f"{record['cell']}: unknown kind {record['kind']}")
        writer.close()
    writer.close()
    return "\n".join(writer.lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--template", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--limits", required=True, help="the locked limits file that names the corners")
    parser.add_argument("--sources", required=True, help="the records' folder, named in the first line")
    parser.add_argument("--out", required=True)
    parser.add_argument("records", nargs="+")
    args = parser.parse_args(argv)
    try:
        corner = find_corner(args.limits, args.corner)
        records = [read_json(path, LibertyError) for path in args.records]
        text = library(records, args.template, corner, args.sources)
    except (LibertyError, SimulationError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"liberty: a record has no {error}; characterise it again", file=sys.stderr)
        return 1
    except (TypeError, IndexError, ValueError) as error:
        print(f"liberty: a record does not read: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    expected = f"kudu_{args.template}__{corner_label(corner)}.lib"
    if out.name != expected:
        print(f"liberty: corner {corner.name} of {args.limits} makes {expected}, not {out.name}", file=sys.stderr)
        return 1
    replace_file(out, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
