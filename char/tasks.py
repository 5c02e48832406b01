"""The characterisation runs of one cell at one corner."""

from bench import NS, STEP, Deck, Wave, crossing_measures, energy_from, energy_measures, seconds
from spice import Session, SimulationError

# Table axes: input slew (20% to 80%, ns) and output load (pF)
SLEWS = (0.01, 0.04, 0.12, 0.35, 1.0)
LOADS = (0.0005, 0.0025, 0.008, 0.02, 0.05)

SLEW_LOW = 0.2
SLEW_HIGH = 0.8
WINDOW = 4.0
FAST_SLEW = 0.05
BISECTION_STEPS = 12
# Gap between the 50% points of D and CLK, in ns; 2.048 ns in 12 halvings ends at 0.5 ps.
GAP_FAIL = -0.6
GAP_PASS = 1.448
GAP_STEP = (GAP_PASS - GAP_FAIL) / 2 ** BISECTION_STEPS
# Points foreseen from their neighbours search a window of 32 steps around the guess first.
WINDOW_STEPS = 32
PUSH_OUT = 0.10
# Setup and hold tables, D slew (constrained pin) by CLK slew (related pin)
CONSTRAINT_GRIDS = {
    "setup": ((0.01, 0.35, 0.47, 0.6, 0.8, 1.0), (0.01, 1.0)),
    "hold": ((0.01, 1.0), (0.01, 0.07, 0.12, 0.2, 0.35, 0.6, 1.0)),
}
# A race starts with its first edge RACE_LEAD after the operating point.
RACE_LEAD = 0.1
RACE_SETTLE = 2.0
# Every run starts still, so its standing current is read once before the first edge.
STANDING = (0.02, 0.18)
# Time left after an unmeasured edge before the next measured one
SETTLE = 1.5


def ramp_of(slew):
    """Full 0-100% ramp of a straight edge whose 20-80% time is the table's slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def tran(stop_ns):
    return f"tran {STEP} {seconds(stop_ns)} 0 {STEP}"


def point_commands(params):
    commands = [f"alterparam {name}={value:.6g}" for name, value in params.items()]
    return commands + ["reset"]


class Task:
    def __init__(self, cell, recipe, corner, netlist, workdir):
        self.cell = cell
        self.recipe = recipe
        self.corner = corner
        self.netlist = netlist
        self.workdir = workdir
        self.vdd = corner.vdd

    def deck(self, title):
        return Deck(f"{self.cell} {title}, {self.corner.name}", self.corner, self.netlist, self.cell)

    def session(self, deck, name):
        path = deck.write(self.workdir / f"{name}.sp")
        return Session(path, self.workdir, log_name=f"{name}.log")

    def crossings(self, prefix, node, rising, after_ns):
        direction = "rise" if rising else "fall"
        levels = {"50": 0.5, "20": SLEW_LOW if rising else SLEW_HIGH, "80": SLEW_HIGH if rising else SLEW_LOW}
        commands = []
        names = []
        for tag, share in levels.items():
            name = f"{prefix}_{tag}"
            commands.append(crossing_measures(name, node, share * self.vdd, direction, after_ns))
            names.append(name)
        return commands, names

    def measure_charges(self, deck, edges, stop_ns):
        """Charge over swing of each (pin, new level, time) edge, in pF."""
        before, after = 0.02, 0.9
        commands = [tran(stop_ns + 0.5)]
        names = []
        for index, (pin, level, at) in enumerate(edges):
            source = f"v{pin.lower()}"
            commands.append(f"meas tran c{index}_q integ i({source}) from={seconds(at - before)} to={seconds(at + after)}")
            commands.append(f"meas tran c{index}_i avg i({source}) from={seconds(at - 0.3)} to={seconds(at - before)}")
            names += [f"c{index}_q", f"c{index}_i"]
        with self.session(deck, "capacitance") as session:
            values = session.values(commands, names, f"{self.cell} pin capacitance")
        result = {}
        for index, (pin, level, at) in enumerate(edges):
            charge = values[f"c{index}_q"] - values[f"c{index}_i"] * (before + after) * NS
            farads = abs(charge) / self.vdd
            result.setdefault(pin, {"rise": [], "fall": []})["rise" if level else "fall"].append(farads / 1e-12)
        return result

    @staticmethod
    def delay_and_slew(values, prefix, input_50_ns):
        delay = values[f"{prefix}_50"] / NS - input_50_ns
        slew = abs(values[f"{prefix}_80"] - values[f"{prefix}_20"]) / NS
        return delay, slew


class FlopTask(Task):
    """Rising-edge D flop with Q and QN.

    Every run starts from an operating point with CLK low that holds a chosen Q, seeded on the
    state nets of the recipe, so no clock pulse is spent on setting the state.
    """

    def hold_state(self, deck, stored):
        deck.params["state"] = stored
        for net, value in self.recipe["state"].items():
            deck.nodesets[net] = "{(1-state)*vdd}" if value.startswith("!") else "{state*vdd}"

    def start_check(self, values, stored, where):
        if abs(values["q_start"] - stored * self.vdd) > 0.1 * self.vdd:
            raise SimulationError(f"{where}: the run does not start from Q={stored}")

    def start_measure(self):
        return f"meas tran q_start find v({self.recipe['q'].lower()}) at=1e-11"

    def output_loads(self, deck, value):
        for pin in (self.recipe["q"], self.recipe["qn"]):
            deck.loads[pin] = value

    # Clock-to-output tables, energy of each output edge
    def clock_to_output(self):
        clock_pin, data_pin = self.recipe["clock"], self.recipe["data"]
        q, qn = self.recipe["q"].lower(), self.recipe["qn"].lower()
        deck = self.deck("clock to output")
        deck.params = {"ramp": ramp_of(SLEWS[0]) * NS, "cload": LOADS[0] * 1e-12}
        self.hold_state(deck, 0)
        fast = ramp_of(FAST_SLEW)
        clock, data = Wave(0), Wave(1)
        # The master takes up the new D after CLK falls; at ss that needs more than 0.5 ns.
        rise_at, fall_at = 0.2, 0.2 + WINDOW + SETTLE
        clock.edge(rise_at, "ramp", 1, ramp_of(SLEWS[-1]))
        data.edge(rise_at + WINDOW, fast, 0, fast)
        clock.edge(rise_at + WINDOW + 0.05, fast, 0, fast)
        clock.edge(fall_at, "ramp", 1, ramp_of(SLEWS[-1]))
        deck.sources = {clock_pin: clock.pwl(), data_pin: data.pwl()}
        self.output_loads(deck, "{cload}")
        supplies = deck.supplies()
        tables = {key: [[0.0] * len(LOADS) for _ in SLEWS] for key in
                  ("q_rise", "q_fall", "q_rise_slew", "q_fall_slew", "qn_rise", "qn_fall",
                   "qn_rise_slew", "qn_fall_slew", "energy_q_rise", "energy_q_fall")}
        with self.session(deck, "clock_to_output") as session:
            for i, slew in enumerate(SLEWS):
                ramp = ramp_of(slew)
                for j, load in enumerate(LOADS):
                    where = f"{self.cell} clock to output, slew {slew} ns, load {load} pF"
                    commands = point_commands({"ramp": ramp * NS, "cload": load * 1e-12}) + [
                        tran(fall_at + WINDOW), self.start_measure()]
                    names = ["q_start"]
                    for prefix, node, rising, after in (("qa", q, True, rise_at), ("qna", qn, False, rise_at),
                                                        ("qc", q, False, fall_at), ("qnc", qn, True, fall_at)):
                        more, more_names = self.crossings(prefix, node, rising, after)
                        commands += more
                        names += more_names
                    for prefix, start in (("ea", rise_at), ("ec", fall_at)):
                        more, more_names = energy_measures(prefix, supplies, start, start + WINDOW - 0.1, STANDING)
                        commands += more
                        names += more_names
                    values = session.values(commands, names, where)
                    self.start_check(values, 0, where)
                    for prefix, delay_key, slew_key, start in (("qa", "q_rise", "q_rise_slew", rise_at),
                                                               ("qna", "qn_fall", "qn_fall_slew", rise_at),
                                                               ("qc", "q_fall", "q_fall_slew", fall_at),
                                                               ("qnc", "qn_rise", "qn_rise_slew", fall_at)):
                        delay, out_slew = self.delay_and_slew(values, prefix, start + ramp / 2)
                        if delay <= 0 or values[f"{prefix}_50"] / NS > start + WINDOW:
                            raise SimulationError(f"{where}: {prefix} crosses outside its window")
                        tables[delay_key][i][j] = delay
                        tables[slew_key][i][j] = out_slew
                    # Both outputs switch on each edge, and each gives back half its load's CV^2.
                    load_energy = 2 * 0.5 * load * 1e-12 * self.vdd ** 2
                    tables["energy_q_rise"][i][j] = energy_from(values, "ea", supplies, self.vdd, WINDOW - 0.1) - load_energy
                    tables["energy_q_fall"][i][j] = energy_from(values, "ec", supplies, self.vdd, WINDOW - 0.1) - load_energy
        return tables

    # Energy of input edges that leave the outputs still
    def quiet_energy(self):
        clock_pin, data_pin = self.recipe["clock"], self.recipe["data"]
        deck = self.deck("quiet input edges")
        deck.params = {"ramp": ramp_of(SLEWS[0]) * NS}
        self.hold_state(deck, 0)
        fast = ramp_of(FAST_SLEW)
        longest = ramp_of(SLEWS[-1])
        clock, data = Wave(0), Wave(0)
        span = 2.5
        # Measured edges in order, with the unmeasured fast ones that set up the next state
        events = [
            ("clock_rise_low", clock, 1), ("clock_fall_low", clock, 0), ("data_rise_open", data, 1),
            (None, clock, 1), ("clock_fall_high", clock, 0), ("clock_rise_high", clock, 1),
            ("data_fall_closed", data, 0), ("clock_fall_flip_low", clock, 0),
            (None, data, 1), ("data_fall_open", data, 0), (None, clock, 1),
            ("data_rise_closed", data, 1), ("clock_fall_flip_high", clock, 0),
        ]
        windows = {}
        start = 0.2
        for name, wave, level in events:
            if name is None:
                wave.edge(start, fast, level, fast)
                start += SETTLE
            else:
                wave.edge(start, "ramp", level, longest)
                windows[name] = start
                start += span
        deck.sources = {clock_pin: clock.pwl(), data_pin: data.pwl()}
        self.output_loads(deck, f"{LOADS[0] * 1e-12:.6g}")
        supplies = deck.supplies()
        q = self.recipe["q"].lower()
        result = {name: [] for name in windows}
        with self.session(deck, "quiet_energy") as session:
            for slew in SLEWS:
                where = f"{self.cell} quiet input edges, slew {slew} ns"
                commands = point_commands({"ramp": ramp_of(slew) * NS}) + [tran(start + 0.2), self.start_measure()]
                names = ["q_start"]
                for name, at in windows.items():
                    more, more_names = energy_measures(name, supplies, at, at + span - 0.05, STANDING)
                    commands += more
                    names += more_names
                # Q is low up to the first fast clock edge, high from the second measured clock fall to
                # the last fast one, and low again at the end.
                stretches = (("q_low", "max", windows["clock_rise_low"], windows["data_rise_open"] + span),
                             ("q_high", "min", windows["clock_fall_high"], windows["data_fall_open"] + span),
                             ("q_end", "max", windows["data_rise_closed"], start))
                for name, kind, begin, finish in stretches:
                    commands.append(f"meas tran {name} {kind} v({q}) from={seconds(begin)} to={seconds(finish)}")
                    names.append(name)
                values = session.values(commands, names, where)
                self.start_check(values, 0, where)
                if values["q_low"] > 0.1 * self.vdd or values["q_high"] < 0.9 * self.vdd or values["q_end"] > 0.1 * self.vdd:
                    raise SimulationError(f"{where}: Q moved during edges that must leave it still")
                for name in windows:
                    result[name].append(energy_from(values, name, supplies, self.vdd, span - 0.05))
        return result

    # Pin capacitance, charge over swing on fast edges
    def capacitance(self):
        clock_pin, data_pin = self.recipe["clock"], self.recipe["data"]
        deck = self.deck("pin capacitance")
        self.hold_state(deck, 0)
        fast = ramp_of(FAST_SLEW)
        clock, data = Wave(0), Wave(0)
        # CLK with Q still, then with Q switching; D with the master open, then closed
        sequence = [(clock, 1), (clock, 0), (data, 1), (clock, 1), (data, 0), (data, 1), (clock, 0), (data, 0)]
        edges = []
        at = 0.4
        for wave, level in sequence:
            wave.edge(at, fast, level, fast)
            edges.append((clock_pin if wave is clock else data_pin, level, at))
            at += 1.0
        deck.sources = {clock_pin: clock.pwl(), data_pin: data.pwl()}
        self.output_loads(deck, f"{LOADS[0] * 1e-12:.6g}")
        return self.measure_charges(deck, edges, at)

    # Leakage of every input state and stored value
    def leakage(self):
        clock_pin, data_pin = self.recipe["clock"], self.recipe["data"]
        deck = self.deck("leakage")
        deck.params = {"clock_level": 0, "data_level": 0}
        deck.sources = {clock_pin: "{clock_level}", data_pin: "{data_level}"}
        self.output_loads(deck, "1f")
        self.hold_state(deck, 0)
        states = []
        q = self.recipe["q"].lower()
        with self.session(deck, "leakage") as session:
            for clock_level in (0, 1):
                for data_level in (0, 1):
                    for stored in (0, 1):
                        when = "&".join([("" if clock_level else "!") + clock_pin, ("" if data_level else "!") + data_pin,
                                         ("" if stored else "!") + self.recipe["q"]])
                        where = f"{self.cell} leakage {when}"
                        commands = point_commands({"clock_level": clock_level * self.vdd,
                                                   "data_level": data_level * self.vdd, "state": stored}) + ["op"]
                        currents = deck.supplies() + [f"v{clock_pin.lower()}", f"v{data_pin.lower()}"]
                        names = [f"i({name})" for name in currents] + [f"v({q})"]
                        values = session.values(commands, names, where)
                        if abs(values[f"v({q})"] - stored * self.vdd) > 0.1 * self.vdd:
                            raise SimulationError(f"{where}: the operating point does not hold Q={stored}")
                        held_high = {"vvpwr": 1, "vvpb": 1, f"v{clock_pin.lower()}": clock_level,
                                     f"v{data_pin.lower()}": data_level}
                        power = sum(-values[f"i({name})"] * self.vdd * held_high[name] for name in currents)
                        states.append({"when": when, "power_nw": power / 1e-9})
        return states

    # Setup and hold over the slews of D and CLK
    def race_deck(self):
        clock_pin, data_pin = self.recipe["clock"], self.recipe["data"]
        deck = self.deck("setup and hold")
        deck.params = {"clock_start": RACE_LEAD * NS, "clock_ramp": ramp_of(SLEWS[0]) * NS, "before": 0, "after": 1,
                       "data_start": RACE_LEAD * NS, "data_ramp": ramp_of(SLEWS[0]) * NS}
        self.hold_state(deck, 0)
        deck.sources = {
            clock_pin: "PWL(0 0 {clock_start} 0 {clock_start+clock_ramp} {vdd})",
            data_pin: "PWL(0 {before*vdd} {data_start} {before*vdd} {data_start+data_ramp} {after*vdd})",
        }
        self.output_loads(deck, f"{LOADS[0] * 1e-12:.6g}")
        return deck

    def race(self, session, kind, rising, gap, data_slew, clock_slew):
        """Clock-to-Q delay of one race in ns, or None where the flop does not store the right value."""
        q, qn = self.recipe["q"].lower(), self.recipe["qn"].lower()
        new = 1 if rising else 0
        if kind == "setup":
            stored, before, after, expected, offset = 1 - new, 1 - new, new, new, -gap
        else:
            stored, before, after, expected, offset = new, 1 - new, new, 1 - new, gap
        data_ramp, clock_ramp = ramp_of(data_slew), ramp_of(clock_slew)
        clock_50 = RACE_LEAD + max(clock_ramp / 2, data_ramp / 2 - offset)
        data_50 = clock_50 + offset
        end = max(clock_50 + clock_ramp / 2, data_50 + data_ramp / 2) + RACE_SETTLE
        params = {"state": stored, "before": before, "after": after, "clock_ramp": clock_ramp * NS,
                  "clock_start": (clock_50 - clock_ramp / 2) * NS, "data_ramp": data_ramp * NS,
                  "data_start": (data_50 - data_ramp / 2) * NS}
        where = (f"{self.cell} {kind} {'rise' if rising else 'fall'} at a gap of {gap * 1000:.1f} ps, "
                 f"D slew {data_slew} ns, CLK slew {clock_slew} ns")
        commands = point_commands(params) + [
            tran(end + 0.02), self.start_measure(),
            f"meas tran q_end find v({q}) at={seconds(end)}",
            f"meas tran qn_end find v({qn}) at={seconds(end)}",
        ]
        values = session.values(commands, ["q_start", "q_end", "qn_end"], where)
        self.start_check(values, stored, where)
        right = (abs(values["q_end"] - expected * self.vdd) < 0.1 * self.vdd and
                 abs(values["qn_end"] - (1 - expected) * self.vdd) < 0.1 * self.vdd)
        if not right:
            return None
        direction = "rise" if expected else "fall"
        crossing = session.values([f"meas tran q_cross when v({q})={0.5 * self.vdd:.6g} {direction}=LAST"],
                                  ["q_cross"], where)
        return crossing["q_cross"] / NS - clock_50

    def bisect(self, session, kind, rising, data_slew, clock_slew, guess=None):
        """The gap on the grid of GAP_STEP at which the race passes, with the next one down failing.

        Without a guess the search runs over the whole bracket. With one it starts from a window of
        WINDOW_STEPS around the guess and moves it, twice as far each time, until it brackets. Where the
        race passes above one gap and fails below it, both searches land on that gap.
        """
        name = f"{self.cell} {kind} {'rise' if rising else 'fall'}, D slew {data_slew} ns, CLK slew {clock_slew} ns"
        reference = self.race(session, kind, rising, GAP_PASS, data_slew, clock_slew)
        if reference is None:
            raise SimulationError(f"{name}: fails even at a gap of {GAP_PASS} ns")
        limit = reference * (1 + PUSH_OUT)
        top = 2 ** BISECTION_STEPS
        known = {top: True}

        def passes(step):
            if step not in known:
                delay = self.race(session, kind, rising, GAP_FAIL + step * GAP_STEP, data_slew, clock_slew)
                known[step] = delay is not None and delay <= limit
            return known[step]

        failing, passing = 0, top
        if guess is not None:
            centre = min(max(round((guess - GAP_FAIL) / GAP_STEP), 1), top - 1)
            failing, passing = max(0, centre - WINDOW_STEPS // 2), min(top, centre + WINDOW_STEPS // 2)
            width = WINDOW_STEPS
            while not passes(passing):
                failing, passing = passing, min(top, passing + width)
                width *= 2
            width = WINDOW_STEPS
            while failing > 0 and passes(failing):
                failing, passing = max(0, failing - width), failing
                width *= 2
        if passes(failing):
            raise SimulationError(f"{name}: still passes at a gap of {GAP_FAIL} ns, so the bisection has no bracket")
        while passing - failing > 1:
            middle = (passing + failing) // 2
            if passes(middle):
                passing = middle
            else:
                failing = middle
        return {"value_ns": round(GAP_FAIL + passing * GAP_STEP, 7), "reference_delay_ns": reference,
                "step_ns": GAP_STEP, "runs": len(known)}

    def constraints(self):
        """Setup and hold of each D edge over the D slew (rows) and the CLK slew (columns)."""
        deck = self.race_deck()
        result = []
        with self.session(deck, "constraints") as session:
            for kind in ("setup", "hold"):
                data_slews, clock_slews = CONSTRAINT_GRIDS[kind]
                for rising in (True, False):
                    points = [[None] * len(clock_slews) for _ in data_slews]
                    for i, data_slew in enumerate(data_slews):
                        for j, clock_slew in enumerate(clock_slews):
                            guess = neighbour_guess(points, i, j)
                            points[i][j] = self.bisect(session, kind, rising, data_slew, clock_slew, guess)
                    result.append({"kind": kind, "edge": "rise" if rising else "fall",
                                   "data_slews_ns": list(data_slews), "clock_slews_ns": list(clock_slews),
                                   "points": points})
        return result


def neighbour_guess(points, i, j):
    """A table point foreseen by a line or plane through the points before it, or None with fewer than two."""
    def value(row, column):
        return points[row][column]["value_ns"]

    if i > 0 and j > 0:
        return value(i - 1, j) + value(i, j - 1) - value(i - 1, j - 1)
    if i > 1:
        return 2 * value(i - 1, j) - value(i - 2, j)
    if j > 1:
        return 2 * value(i, j - 1) - value(i, j - 2)
    return None


class GateTask(Task):
    """A one-input gate (inverter or buffer)."""

    def negative(self):
        function = self.recipe["function"].replace(" ", "")
        if function == "!" + self.recipe["input"]:
            return True
        if function == self.recipe["input"]:
            return False
        raise SimulationError(f"{self.cell}: function {function} is not a one-input gate")

    def input_to_output(self):
        pin, out = self.recipe["input"], self.recipe["output"].lower()
        inverting = self.negative()
        deck = self.deck("input to output")
        deck.params = {"ramp": ramp_of(SLEWS[0]) * NS, "cload": LOADS[0] * 1e-12}
        wave = Wave(0)
        rise_at, fall_at = 1.0, 1.0 + WINDOW
        wave.edge(rise_at, "ramp", 1, ramp_of(SLEWS[-1]))
        wave.edge(fall_at, "ramp", 0, ramp_of(SLEWS[-1]))
        deck.sources = {pin: wave.pwl()}
        deck.loads[self.recipe["output"]] = "{cload}"
        supplies = deck.supplies()
        tables = {key: [[0.0] * len(LOADS) for _ in SLEWS] for key in
                  ("rise", "fall", "rise_slew", "fall_slew", "energy_rise", "energy_fall")}
        with self.session(deck, "input_to_output") as session:
            for i, slew in enumerate(SLEWS):
                ramp = ramp_of(slew)
                for j, load in enumerate(LOADS):
                    where = f"{self.cell} input to output, slew {slew} ns, load {load} pF"
                    commands = point_commands({"ramp": ramp * NS, "cload": load * 1e-12}) + [tran(fall_at + WINDOW)]
                    names = []
                    for prefix, rising, after in (("ya", not inverting, rise_at), ("yb", inverting, fall_at)):
                        more, more_names = self.crossings(prefix, out, rising, after)
                        commands += more
                        names += more_names
                    for prefix, start in (("ea", rise_at), ("eb", fall_at)):
                        more, more_names = energy_measures(prefix, supplies, start, start + WINDOW - 0.1, (0.6, 0.95))
                        commands += more
                        names += more_names
                    values = session.values(commands, names, where)
                    load_energy = 0.5 * load * 1e-12 * self.vdd ** 2
                    for prefix, start, energy_prefix in (("ya", rise_at, "ea"), ("yb", fall_at, "eb")):
                        delay, out_slew = self.delay_and_slew(values, prefix, start + ramp / 2)
                        if delay <= -ramp / 2 or values[f"{prefix}_50"] / NS > start + WINDOW:
                            raise SimulationError(f"{where}: {prefix} crosses outside its window")
                        output_rises = (prefix == "ya") != inverting
                        edge = "rise" if output_rises else "fall"
                        tables[edge][i][j] = delay
                        tables[f"{edge}_slew"][i][j] = out_slew
                        tables[f"energy_{edge}"][i][j] = energy_from(values, energy_prefix, supplies, self.vdd,
                                                                     WINDOW - 0.1) - load_energy
        return tables

    def capacitance(self):
        pin = self.recipe["input"]
        deck = self.deck("pin capacitance")
        fast = ramp_of(FAST_SLEW)
        wave = Wave(0)
        edges = []
        at = 1.0
        for level in (1, 0, 1, 0):
            wave.edge(at, fast, level, fast)
            edges.append((pin, level, at))
            at += 1.0
        deck.sources = {pin: wave.pwl()}
        deck.loads[self.recipe["output"]] = f"{LOADS[0] * 1e-12:.6g}"
        return self.measure_charges(deck, edges, at)

    def leakage(self):
        pin = self.recipe["input"]
        deck = self.deck("leakage")
        deck.params = {"level": 0}
        deck.sources = {pin: "{level}"}
        deck.loads[self.recipe["output"]] = "1f"
        states = []
        with self.session(deck, "leakage") as session:
            for level in (0, 1):
                when = ("" if level else "!") + pin
                currents = deck.supplies() + [f"v{pin.lower()}"]
                values = session.values(point_commands({"level": level * self.vdd}) + ["op"],
                                        [f"i({name})" for name in currents], f"{self.cell} leakage {when}")
                held_high = {"vvpwr": 1, "vvpb": 1, f"v{pin.lower()}": level}
                power = sum(-values[f"i({name})"] * self.vdd * held_high[name] for name in currents)
                states.append({"when": when, "power_nw": power / 1e-9})
        return states
