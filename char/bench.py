"""Decks around one extracted cell: sources, loads and the measures we read back."""

import re
from pathlib import Path

from spice import SimulationError, header

SUPPLIES = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "0", "VNB": "0"}
OPTIONS = "method=gear"
# Maximum transient step
STEP = "1p"

NS = 1e-9


def subckt_ports(netlist, cell):
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", re.IGNORECASE)
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise SimulationError(f"cannot read netlist {netlist}: {error}") from None
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if match:
            return match.group(1).split()
    raise SimulationError(f"{netlist}: no .subckt {cell}")


def seconds(value_ns):
    return f"{value_ns * NS:.6g}"


class Wave:
    """A PWL source built edge by edge; a ramp may name a deck parameter."""

    def __init__(self, level):
        self.level = level
        self.points = [("0", self.volts(level))]
        self.last = 0.0

    @staticmethod
    def volts(level):
        return "{vdd}" if level else "0"

    def edge(self, start_ns, ramp, level, ramp_ns):
        if start_ns < self.last:
            raise SimulationError(f"edge at {start_ns} ns overlaps the one before")
        if level == self.level:
            return
        begin = seconds(start_ns)
        end = f"{{{begin}+{ramp}}}" if isinstance(ramp, str) else seconds(start_ns + ramp)
        self.points.append((begin, self.volts(self.level)))
        self.points.append((end, self.volts(level)))
        self.level = level
        self.last = start_ns + ramp_ns

    def pwl(self):
        return "PWL(" + " ".join(f"{time} {value}" for time, value in self.points) + ")"


class Deck:
    def __init__(self, title, corner, netlist, cell):
        self.title = title
        self.corner = corner
        self.netlist = Path(netlist)
        self.cell = cell
        self.ports = subckt_ports(netlist, cell)
        self.params = {}
        self.sources = {}
        self.loads = {}
        self.nodesets = {}

    def signal_ports(self):
        return [port for port in self.ports if port not in SUPPLIES]

    def write(self, path):
        missing = [port for port in self.signal_ports() if port not in self.sources and port not in self.loads]
        if missing:
            raise SimulationError(f"{self.cell}: ports {' '.join(missing)} have neither a source nor a load")
        lines = [f"* {self.title}", header(self.corner, OPTIONS).rstrip(), f".include {self.netlist.resolve()}"]
        if self.params:
            lines.append(".param " + " ".join(f"{name}={value}" for name, value in self.params.items()))
        lines.append("Vvpwr vpwr 0 {vdd}")
        if "VPB" in self.ports:
            lines.append("Vvpb vpb 0 {vdd}")
        for pin, source in self.sources.items():
            lines.append(f"V{pin.lower()} {pin.lower()} 0 {source}")
        nodes = [SUPPLIES.get(port, port.lower()) for port in self.ports]
        lines.append(f"Xdut {' '.join(nodes)} {self.cell}")
        for pin, value in self.loads.items():
            lines.append(f"C{pin.lower()} {pin.lower()} 0 {value}")
        for net, value in self.nodesets.items():
            lines.append(f".nodeset v(xdut.{net})={value}")
        lines.append(".end")
        Path(path).write_text("\n".join(lines) + "\n")
        return Path(path)

    def supplies(self):
        return ["vvpwr", "vvpb"] if "VPB" in self.ports else ["vvpwr"]


def energy_measures(prefix, supplies, start_ns, stop_ns, standing_ns):
    """Charge from each supply over a window, and its standing current over a still stretch."""
    commands = []
    names = []
    for supply in supplies:
        charge = f"{prefix}_q_{supply}"
        standing = f"{prefix}_i_{supply}"
        commands.append(f"meas tran {charge} integ i({supply}) from={seconds(start_ns)} to={seconds(stop_ns)}")
        commands.append(f"meas tran {standing} avg i({supply}) from={seconds(standing_ns[0])} to={seconds(standing_ns[1])}")
        names += [charge, standing]
    return commands, names


def energy_from(values, prefix, supplies, vdd, window_ns):
    """Energy drawn from the supplies in joules, less the standing current over the window."""
    total = 0.0
    for supply in supplies:
        charge = values[f"{prefix}_q_{supply}"] - values[f"{prefix}_i_{supply}"] * window_ns * NS
        total += -charge * vdd
    return total


def crossing_measures(name, node, level, direction, after_ns):
    return f"meas tran {name} when v({node})={level:.6g} {direction}=1 td={seconds(after_ns)}"
