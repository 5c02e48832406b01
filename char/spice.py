"""ngspice sessions for characterisation: one process, fed commands through a pipe."""

import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

# The same settings as signoff's arcs runs, so both simulations share their numerics.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.()#]*)\s*=\s*({NUMBER})\s*$")
BAD_LINE = re.compile(r"(?i)\b(error|failed|fatal|singular|timestep too small|aborted)\b")


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corner_label(corner):
    """tt_025C_1v80, as the kit names its Liberty files."""
    whole, fraction = f"{corner.vdd:.2f}".split(".")
    temp = f"n{-corner.temp:02.0f}C" if corner.temp < 0 else f"{corner.temp:03.0f}C"
    return f"{corner.process}_{temp}_{whole}v{fraction}"


def load_corners(limits_file):
    path = Path(limits_file)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"{path}: {error}") from None
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError) as error:
            raise SimulationError(f"{path}: corner {entry.get('name', '?')}: bad or missing {error}") from None
    if not corners:
        raise SimulationError(f"{path}: no [[corner]] entries")
    return corners


def find_corner(limits_file, name):
    for corner in load_corners(limits_file):
        if corner.name == name:
            return corner
    raise SimulationError(f"{limits_file}: no corner named {name}")


def model_section(process):
    """The lines of the kit's sky130.lib.spice section for a process, with its includes made absolute."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    library = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    try:
        text = library.read_text()
    except OSError as error:
        raise SimulationError(f"cannot read {library}: {error}") from None
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".lib", process]:
            inside = True
        elif words[:2] == [".endl", process]:
            return lines
        elif inside and words and not words[0].startswith("*"):
            if words[0].lower() == ".include":
                model = library.parent / words[1].strip("'\"")
                if not model.is_file():
                    raise SimulationError(f"no model file {model}")
                line = f".include {model}"
            lines.append(line.strip())
    raise SimulationError(f"{library} has no complete section {process}")


def header(corner, options=""):
    """Models of the corner's process as signoff loads them, flattened, with its temperature and supply."""
    lines = model_section(corner.process)
    lines.append(f".option seed=1 {options}".rstrip())
    lines.append(f".temp {corner.temp:g}")
    lines.append(f".param vdd={corner.vdd:g}")
    return "\n".join(lines) + "\n"


PROMPT = re.compile(r"^ngspice \d+ -> (.*)$")


def split_blocks(lines):
    """Output lines grouped under the command that printed them, as (command, lines)."""
    blocks = [("", [])]
    for line in lines:
        match = PROMPT.match(line.rstrip("\n"))
        if match:
            blocks.append((match.group(1).strip(), []))
        else:
            blocks[-1][1].append(line.rstrip("\n"))
    return blocks


def parse_values(lines, names, where):
    """Values of 'print NAME' commands; a failed measure or a line that does not read fails by name."""
    failed = {}
    printed = {}
    for command, output in split_blocks(lines):
        words = command.split()
        text = " ".join(line.strip() for line in output if line.strip())
        if len(words) >= 3 and words[0] == "meas":
            if "failed" in text or "Error" in text:
                failed[words[2].lower()] = text
        elif len(words) == 2 and words[0] == "print":
            printed[words[1].lower()] = [line.strip() for line in output if line.strip()]
        elif words and words[0] in ("tran", "op", "reset", "alterparam") and BAD_LINE.search(text):
            raise SimulationError(f"{where}: '{command}' failed: {text[:300]}")
    values = {}
    for name in names:
        key = name.lower()
        if key in failed:
            raise SimulationError(f"{where}: measure {name} failed: {failed[key][:200]}")
        output = printed.get(key)
        if output is None:
            raise SimulationError(f"{where}: no result for {name}")
        if len(output) != 1:
            raise SimulationError(f"{where}: cannot read {name} from '{' / '.join(output)[:200]}'")
        match = VALUE_LINE.match(output[0])
        if not match or match.group(1).lower() != key:
            raise SimulationError(f"{where}: cannot read {name} from '{output[0][:200]}'")
        values[name] = float(match.group(2))
    return values


class Session:
    """One ngspice process in pipe mode; each call sends commands and waits for a marker."""

    MARKER = "@kudu-done"

    def __init__(self, deck, workdir, log_name="ngspice.log", command="ngspice"):
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        (self.workdir / ".spiceinit").write_text(SPICEINIT)
        self.deck = Path(deck)
        self.log = open(self.workdir / log_name, "w")
        try:
            self.process = subprocess.Popen(
                [command, "-p", str(self.deck.resolve())],
                cwd=self.workdir,
                stdin=subprocess.PIPE,
                stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT,
                text=True,
                bufsize=1,
            )
        except OSError as error:
            self.log.close()
            raise SimulationError(f"cannot start {command}: {error}") from None
        loaded = self.run([], where=f"loading {self.deck.name}")
        if bad := [line.strip() for line in loaded if BAD_LINE.search(line)]:
            self.close()
            raise SimulationError(f"loading {self.deck}: ngspice says: {bad[0][:300]}")

    def run(self, commands, where):
        if self.process.poll() is not None:
            raise SimulationError(f"{where}: ngspice has stopped")
        for command in commands:
            self.process.stdin.write(command + "\n")
        self.process.stdin.write(f"echo {self.MARKER}\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                said = next((text.strip() for text in output if BAD_LINE.search(text)), "")
                raise SimulationError(f"{where}: ngspice ended before answering: {said[:300]}")
            if line.strip() == self.MARKER:
                break
            output.append(line)
        self.log.write(f"* {where}\n" + "".join(output))
        self.log.flush()
        return output

    def values(self, commands, names, where):
        prints = [f"print {name}" for name in names]
        return parse_values(self.run(list(commands) + prints, where), names, where)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
