#!/usr/bin/env python3
"""Characterise one cell at one corner into a JSON record for the Liberty writer."""

import argparse
import json
import shutil
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from files import read_json, replace_file  # noqa: E402
from spice import SimulationError, find_corner  # noqa: E402
from tasks import LOADS, SLEWS, FlopTask, GateTask  # noqa: E402

KINDS = ("flop", "gate", "tap")


def read_toml(path, what):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"{what} {path}: {error}") from None


def load_recipe(recipes_file, name, pins):
    recipes = read_toml(recipes_file, "recipes")
    if name not in recipes:
        raise SimulationError(f"{recipes_file}: no entry for {name}")
    recipe = recipes[name]
    kind = recipe.get("kind")
    if kind not in KINDS:
        raise SimulationError(f"{recipes_file}: {name} has kind {kind!r}, not one of {', '.join(KINDS)}")
    needed = {"flop": ("clock", "data", "q", "qn", "state"), "gate": ("input", "output", "function"), "tap": ()}[kind]
    for key in needed:
        if key not in recipe:
            raise SimulationError(f"{recipes_file}: {name} has no {key}")
    names = {pin["name"] for pin in pins}
    for key in needed:
        if key in ("state", "function"):
            continue
        if recipe[key] not in names:
            raise SimulationError(f"{recipes_file}: {name}.{key} names {recipe[key]}, which is not a pin of the cell")
    return recipe


def energies_pj(table):
    return [[value / 1e-12 for value in row] for row in table]


def characterise(args):
    corner = find_corner(args.limits, args.corner)
    symbolic = read_toml(args.sym, "symbolic cell")
    pins = [{"name": pin["name"], "direction": pin["direction"]} for pin in symbolic.get("pin", [])]
    name = symbolic.get("name", Path(args.sym).stem)
    cell = f"kudu_{args.template}__{name}"
    recipe = load_recipe(args.recipes, name, pins)
    report = read_json(args.report, SimulationError, "layout report ")
    if report.get("cell") != cell:
        raise SimulationError(f"{args.report} is the report of {report.get('cell')}, not {cell}")

    record = {
        "cell": cell,
        "name": name,
        "template": args.template,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "kind": recipe["kind"],
        "recipe": recipe,
        "pins": pins,
        "width_um": report["width_um"],
        "height_um": report["height_um"],
        "area_um2": round(report["width_um"] * report["height_um"], 6),
        "slews_ns": list(SLEWS),
        "loads_pf": list(LOADS),
    }

    work = Path(args.work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    if recipe["kind"] == "flop":
        task = FlopTask(cell, recipe, corner, args.netlist, work)
        tables = task.clock_to_output()
        for key in ("energy_q_rise", "energy_q_fall"):
            tables[key] = energies_pj(tables[key])
        record["clock_to_output"] = tables
        quiet = task.quiet_energy()
        record["quiet_energy_pj"] = {key: [value / 1e-12 for value in values] for key, values in quiet.items()}
        record["capacitance_pf"] = task.capacitance()
        record["leakage"] = task.leakage()
        record["constraints"] = task.constraints()
    elif recipe["kind"] == "gate":
        task = GateTask(cell, recipe, corner, args.netlist, work)
        tables = task.input_to_output()
        for key in ("energy_rise", "energy_fall"):
            tables[key] = energies_pj(tables[key])
        record["input_to_output"] = tables
        record["negative_unate"] = task.negative()
        record["capacitance_pf"] = task.capacitance()
        record["leakage"] = task.leakage()

    replace_file(args.out, json.dumps(record, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sym", required=True, help="cells/NAME.sym")
    parser.add_argument("--template", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--limits", required=True, help="the locked limits file that names the corners")
    parser.add_argument("--netlist", required=True, help="netlist from signoff extract")
    parser.add_argument("--report", required=True, help="the layout report of kudu-shift")
    parser.add_argument("--recipes", default=str(Path(__file__).resolve().parent / "cells.toml"))
    parser.add_argument("--work", required=True, help="run folder for decks and logs")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        characterise(args)
    except SimulationError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
