"""BSFF_X1 beside the kit's scan flop sg13g2_sdfrbpq_1, both run through the same benches of our own."""

import json
import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

from . import circuits, spice, tech
from .characterise import decks, sequential
from .report import LOAD, SLEW, ReportError, Written

OURS, KIT = "BSFF_X1", "sg13g2_sdfrbpq_1"
CORNERS = ("typ", "slow")

# Energy per cycle: D held low, D held high, and D changing at every second clock cycle
PERIOD = 4e-9
WARM_UP, CYCLES = 2, 4
ACTIVITIES = ("0", "0.5")
COPIES = ("low", "high", "changing")

# Setup and hold: bisection over the characteriser's first bracket, offsets of D's half swing from CLK's. Eight
# steps bring its 1.28 ns down to 5 ps. The kit flop's setup at slow lies near 0.3 ns, so a narrower bracket misses it.
BRACKET = sequential.FIRST_BRACKET
STEPS = 8
GAP = 0.3e-9  # quiet time between the preparing CLK fall and the earliest D edge

KINDS = ("setup", "hold")
EDGES = {1: "rise", 0: "fall"}
WORDS = {1: "rising", 0: "falling"}


class CompareError(RuntimeError):
    pass


@dataclass(frozen=True)
class Flop:
    name: str
    ports: tuple
    ties: dict  # inputs held in functional use
    outputs: tuple = ("Q",)


def flops():
    ours = circuits.get(OURS)
    return {
        OURS: Flop(OURS, tuple(ours.ports), {pin: 0 for pin in ours.inputs if pin not in ("D", "CLK")}, tuple(ours.outputs)),
        KIT: Flop(KIT, ("Q", "CLK", "D", "RESET_B", "SCD", "SCE", "VDD", "VSS"), {"RESET_B": 1, "SCD": 0, "SCE": 0}),
    }


# Area and transistors

def lef_area(path, name):
    """Width times height of the macro's SIZE, in um2."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"LEF not found: {path}")
    macro = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", path.read_text(), re.S | re.M)
    if not macro:
        raise CompareError(f"{path} has no macro {name}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro[1], re.M)
    if not size:
        raise CompareError(f"{path}: macro {name} has no SIZE")
    try:
        width, height = float(size[1]), float(size[2])
    except ValueError:
        raise CompareError(f"{path}: cannot read the SIZE of {name}: {size[0].strip()!r}") from None
    return round(width * height, 4)


def transistors(path, name):
    """Device lines in the .subckt of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"netlist not found: {path}")
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\b(.*?)^\.ends\b", path.read_text(), re.S | re.M | re.I)
    if not found:
        raise CompareError(f"{path} has no .subckt {name}")
    count = sum(1 for line in found[1].splitlines()
                if line[:1] in "MmXx" and re.search(r"\bsg13_(lv|hv)_[np]mos\b", line))
    if count == 0:
        raise CompareError(f"{path}: .subckt {name} holds no transistor")
    return count


# Common deck parts

def value(results, name):
    found = results.get(name)
    if found is None:
        raise CompareError(f"ngspice printed no value for {name}")
    if not number_like(found):
        raise CompareError(f"{name} is {found!r}, not a number")
    return float(found)


def number_like(found):
    return isinstance(found, (int, float)) and not isinstance(found, bool) and math.isfinite(found)


def settled(volts, level, vdd, what):
    if abs(volts - level * vdd) > decks.SETTLED * vdd:
        raise CompareError(f"{what} is at {volts:.4g} V, more than {decks.SETTLED:.0%} of VDD from {level * vdd:.3g} V")


def clock_source(edges, vdd):
    """A CLK that starts low, with one (time, level) for each edge at SLEW."""
    length = decks.ramp(SLEW)
    return sequential.source(0, [(time, level, length) for time, level in edges], vdd)


def copy_lines(netlist, flop, copy, data, vdd_node):
    """One instance of the flop with its D on node data, its Q loaded, and the ties of functional use."""
    nodes = {pin: "high" if level else "0" for pin, level in flop.ties.items()}
    nodes |= {"D": data, "CLK": "clk", "VDD": vdd_node, "VSS": "0"}
    nodes |= {pin: f"{pin.lower()}_{copy}" for pin in flop.outputs}
    return [decks.instance(netlist, copy, nodes), f"cq_{copy} q_{copy} 0 {decks.number(LOAD)}"]


# Clock to Q and energy per cycle

@dataclass(frozen=True)
class Cycles:
    period: float = PERIOD
    warm_up: int = WARM_UP
    cycles: int = CYCLES

    def rise(self, k):
        return k * self.period + self.period / 4

    def fall(self, k):
        return k * self.period + 3 * self.period / 4

    def data(self, k):
        """D of the changing copy before rising edge k: two cycles low, two high."""
        return (k // 2) % 2

    @property
    def window(self):
        # whole cycles, each from just before its D change
        return (self.warm_up * self.period - self.period / 8, (self.warm_up + self.cycles) * self.period - self.period / 8)

    @property
    def edges(self):
        """The first rising CLK edge of the window at which the changing copy's Q rises, and the first at which it falls."""
        found = {}
        for k in range(self.warm_up, self.warm_up + self.cycles):
            if self.data(k) != self.data(k - 1):
                found.setdefault(EDGES[self.data(k)], k)
        if set(found) != {"rise", "fall"}:
            raise CompareError("the window must hold a rising and a falling Q of the changing copy")
        return {edge: found[edge] for edge in ("rise", "fall")}


def cycle_deck(netlist, flop, corner, cycles=Cycles()):
    """Three copies on supplies of their own: D held low, D held high, and D changing at every second rising CLK."""
    if cycles.cycles % 4:
        raise CompareError(f"{cycles.cycles} cycles hold no whole number of D patterns of four cycles")
    vdd, length = corner.vdd, decks.ramp(SLEW)
    count = cycles.warm_up + cycles.cycles
    clock = [edge for k in range(count) for edge in ((cycles.rise(k), 1), (cycles.fall(k), 0))]
    changes = [(k * cycles.period, cycles.data(k), length) for k in range(1, count + 1) if cycles.data(k) != cycles.data(k - 1)]
    lines = [f'.include "{netlist.path}"', sequential.SIMULATOR, "vhigh high 0 {vdd}", f"vclk clk 0 {clock_source(clock, vdd)}",
             f"vd_changing d_changing 0 {sequential.source(0, changes, vdd)}"]
    for copy, data in (("low", "0"), ("high", "high"), ("changing", "d_changing")):
        lines += [f"vdd_{copy} vdd_{copy} 0 {{vdd}}", *copy_lines(netlist, flop, copy, data, f"vdd_{copy}")]
    start, stop = cycles.window
    half = decks.number(vdd / 2)
    control = [".control", sequential.transient(sequential.time_step(length), stop, sequential.MAX_STEP)]
    for copy in COPIES:
        control += [f"meas tran charge_{copy} integ i(vdd_{copy}) from={decks.number(start)} to={decks.number(stop)}",
                    f"meas tran q_{copy}_start find v(q_{copy}) at={decks.number(start)}",
                    f"meas tran q_{copy}_stop find v(q_{copy}) at={decks.number(stop)}"]
    for edge, k in cycles.edges.items():
        begin = decks.number(k * cycles.period)
        control += [f"meas tran clock_q_{edge} trig v(clk) val={half} rise=1 td={begin} targ v(q_changing) val={half} {edge}=1 td={begin}",
                    f"meas tran q_{edge}_before find v(q_changing) at={decks.number(cycles.rise(k) - length)}",
                    f"meas tran q_{edge}_after find v(q_changing) at={decks.number(cycles.fall(k) - length)}"]
    names = [f"charge_{copy}" for copy in COPIES] + [f"q_{copy}_{at}" for copy in COPIES for at in ("start", "stop")]
    names += [f"clock_q_{edge}" for edge in cycles.edges] + [f"q_{edge}_{when}" for edge in cycles.edges for when in ("before", "after")]
    body = "\n".join([*lines, *control, "quit", ".endc"])
    return spice.Deck(flop.name, corner, "cycles", body, tuple(names))


def read_cycles(results, vdd, cycles=Cycles()):
    """{clock_to_q: {rise, fall}, energy: {activity: joules per cycle}, held: {low, high}}.

    Every Q must stand at its rail at both ends of the window and about each measured edge, and every copy must
    draw energy from its supply."""
    for copy, level in (("low", 0), ("high", 1), ("changing", cycles.data(cycles.warm_up - 1))):
        for at in ("start", "stop"):
            settled(value(results, f"q_{copy}_{at}"), level, vdd, f"Q of the copy with D {copy} at the {at} of the window")
    delays = {}
    for edge, (before, after) in (("rise", (0, 1)), ("fall", (1, 0))):
        settled(value(results, f"q_{edge}_before"), before, vdd, f"Q before its {edge}")
        settled(value(results, f"q_{edge}_after"), after, vdd, f"Q after its {edge}")
        delays[edge] = value(results, f"clock_q_{edge}")
        if delays[edge] <= 0:
            raise CompareError(f"Q {edge}s {-delays[edge] * 1e12:.4g} ps before CLK")
    energy = {}
    for copy in COPIES:
        energy[copy] = -vdd * value(results, f"charge_{copy}") / cycles.cycles
        if energy[copy] <= 0:
            raise CompareError(f"the supply of the copy with D {copy} delivers no energy ({energy[copy]:.4g} J)")
    return {"clock_to_q": delays, "energy": {"0": (energy["low"] + energy["high"]) / 2, "0.5": energy["changing"]},
            "held": {"low": energy["low"], "high": energy["high"]}}


# Setup and hold

@dataclass(frozen=True)
class RaceTimes:
    """One CLK pulse stores the level that the race must change, then CLK rises at clock and stays high."""

    reach: float  # furthest D edge from the clock edge

    @property
    def length(self):
        return decks.ramp(SLEW)

    @property
    def prepare_rise(self):
        return decks.LEAD + self.length / 2

    @property
    def prepare_fall(self):
        return self.prepare_rise + sequential.PREPARE

    @property
    def clock(self):
        return self.prepare_fall + self.length + GAP + self.reach

    @property
    def end(self):
        return self.clock + self.reach + self.length / 2 + sequential.TAIL


def race_times():
    return RaceTimes(max(-BRACKET[0], BRACKET[1] + sequential.REFERENCE))


@dataclass(frozen=True)
class Trial:
    kind: str  # setup or hold
    edge: int  # level that D moves to in the race
    offset: float  # setup: D before CLK, hold: D after CLK

    @property
    def expected(self):
        return self.edge if self.kind == "setup" else 1 - self.edge

    def data_at(self, times):
        return times.clock - self.offset if self.kind == "setup" else times.clock + self.offset

    def data(self, times, vdd):
        """D's source. A hold trial first stores the other level with the preparing pulse."""
        length = times.length
        if self.kind == "setup":
            return sequential.source(1 - self.edge, [(self.data_at(times), self.edge, length)], vdd)
        return sequential.source(self.edge, [(times.prepare_fall, 1 - self.edge, length), (self.data_at(times), self.edge, length)], vdd)


def race_deck(netlist, flop, corner, trials, name, times=None):
    """One copy for each trial, all on one CLK and supply; ngspice writes every Q to the waves file."""
    times = times or race_times()
    vdd = corner.vdd
    clock = [(times.prepare_rise, 1), (times.prepare_fall, 0), (times.clock, 1)]
    lines = [f'.include "{netlist.path}"', sequential.PROBE_SIMULATOR, "vdd vdd 0 {vdd}", "vhigh high 0 {vdd}",
             f"vclk clk 0 {clock_source(clock, vdd)}"]
    for copy, trial in enumerate(trials):
        lines += [f"vd_{copy} d_{copy} 0 {trial.data(times, vdd)}", *copy_lines(netlist, flop, copy, f"d_{copy}", "vdd")]
    columns = " ".join(f"v(q_{copy})" for copy in range(len(trials)))
    control = [".control", "set wr_singlescale", sequential.transient(sequential.time_step(times.length), times.end, sequential.PROBE_MAX_STEP),
               f"wrdata {sequential.WAVES} {columns}", "quit", ".endc"]
    return spice.Deck(flop.name, corner, name, "\n".join([*lines, *control]), ())


@dataclass(frozen=True)
class Verdict:
    passed: bool
    delay: float  # from CLK to Q's last crossing of half VDD, None where Q never crosses
    reason: str = ""


def judge(times, volts, vdd, expected, clock, start, reference=None):
    """The characteriser's failure criterion (sequential.judge), with CLK as the edge that moves Q: Q must end within
    WRONG of VDD from its level and, against a reference delay, cross half VDD for the last time no more than
    PUSH_OUT later after CLK."""
    if len(times) != len(volts) or len(times) < 2:
        raise CompareError("a trial needs at least two samples of Q")
    race = sequential.Race("comparison trial", "setup", "D", expected, "CLK", 1, {}, (), "Q", expected, "related")
    try:
        outcome = sequential.judge(times, volts, vdd, race, (start, clock), reference)
    except sequential.SequenceError as error:
        raise CompareError(str(error)) from None
    return Verdict(outcome.passed, outcome.delay, outcome.reason)


class Bisection:
    """One setup or hold of one D edge. The first round tries the reference, both ends of the bracket and the
    middle; each later round one middle. The limit is the smallest offset that passed."""

    def __init__(self, flop, corner, kind, edge, bracket=BRACKET, steps=STEPS):
        unsafe, safe = bracket
        if not safe > unsafe:
            raise CompareError("the safe end of the bracket must lie above the unsafe end")
        self.flop, self.corner, self.kind, self.edge = flop, corner, kind, edge
        self.safe, self.unsafe, self.left = safe, unsafe, steps
        self.reference = None

    @property
    def name(self):
        return f"{self.flop} {self.kind} of a {WORDS[self.edge]} D at {self.corner}"

    def trial(self, offset):
        return Trial(self.kind, self.edge, offset)

    def asked(self):
        """The (role, offset) of each trial of the next round."""
        middle = (self.safe + self.unsafe) / 2
        if self.reference is None:
            return [("reference", self.safe + sequential.REFERENCE), ("safe", self.safe), ("unsafe", self.unsafe), ("step", middle)]
        return [("step", middle)] if self.left else []

    def refer(self, verdict):
        if not verdict.passed or verdict.delay is None or verdict.delay <= 0:
            raise CompareError(f"{self.name}: the reference trial fails ({verdict.reason or 'no delay'})")
        self.reference = verdict.delay

    def record(self, role, offset, passed):
        if self.reference is None:
            raise CompareError(f"{self.name}: a trial was judged before the reference")
        if role == "safe" and not passed:
            raise CompareError(f"{self.name}: fails at the safe end of its bracket, {offset * 1e12:.4g} ps")
        if role == "unsafe" and passed:
            raise CompareError(f"{self.name}: still passes at the unsafe end of its bracket, {offset * 1e12:.4g} ps")
        if role != "step":
            return
        if self.left <= 0:
            raise CompareError(f"{self.name}: its steps are spent")
        self.left -= 1
        if passed:
            self.safe = offset
        else:
            self.unsafe = offset

    @property
    def value(self):
        if self.reference is None or self.left:
            raise CompareError(f"{self.name} is not decided yet")
        return self.safe


def judge_round(searches_of_deck, folder, vdd, times=None):
    """Judge the copies of one race deck, references first, and record each verdict in its search."""
    times = times or race_times()
    try:
        samples, columns = sequential.read_waves(Path(folder) / sequential.WAVES, len(searches_of_deck))
    except sequential.SequenceError as error:
        raise CompareError(str(error)) from None
    judged = list(zip(searches_of_deck, columns))
    judged.sort(key=lambda item: item[0][1] != "reference")
    for (search, role, offset), volts in judged:
        trial = search.trial(offset)
        start = min(trial.data_at(times), times.clock)
        verdict = judge(samples, volts, vdd, trial.expected, times.clock, start, None if role == "reference" else search.reference)
        if role == "reference":
            search.refer(verdict)
        else:
            search.record(role, offset, verdict.passed)


# The whole comparison

def measure(names, corners, netlist_for, root=None, jobs=None, report=print):
    """{(flop, corner): {clock_to_q, energy, held, setup, hold}}, from one pool for every deck."""
    root = Path(root or spice.BUILD / "compare")
    began = time.monotonic()
    known = flops()
    prepared = {}
    for name in names:
        if name not in known:
            raise CompareError(f"no bench description for {name}")
        for corner in corners:
            prepared[name, corner] = decks.prepare(netlist_for(name), known[name], root / name / corner)
    cycle_decks = [cycle_deck(prepared[name, corner], known[name], tech.corner(corner)) for name, corner in prepared]
    searches = [Bisection(name, corner, kind, edge) for name, corner in prepared for kind in KINDS for edge in EDGES]
    turn, runs, cycle_results = 0, 0, None
    while True:
        made = []
        for name, corner in prepared:
            for kind in KINDS:
                entries = [(search, role, offset) for search in searches
                           if (search.flop, search.corner, search.kind) == (name, corner, kind) for role, offset in search.asked()]
                if entries:
                    deck = race_deck(prepared[name, corner], known[name], tech.corner(corner),
                                     [search.trial(offset) for search, _, offset in entries], f"{kind}_turn{turn}")
                    made.append((deck, entries))
        if not made:
            break
        # the long cycle decks go first, so that they do not trail the first round
        batch = (cycle_decks if turn == 0 else []) + [deck for deck, _ in made]
        results = spice.run_all(batch, root, jobs)
        runs += len(batch)
        if turn == 0:
            cycle_results = results[:len(cycle_decks)]
        for deck, entries in made:
            judge_round(entries, deck.folder(root), deck.corner.vdd)
        turn += 1
    figures = {}
    for (name, corner), results in zip(prepared, cycle_results):
        figures[name, corner] = read_cycles(results, tech.corner(corner).vdd)
    for search in searches:
        figures[search.flop, search.corner].setdefault(search.kind, {})[EDGES[search.edge]] = search.value
    report(f"compared {', '.join(names)} at {', '.join(corners)} in {runs} ngspice runs, "
           f"{time.monotonic() - began:.1f} s on {jobs or spice.workers()} workers")
    return figures


def worst(values):
    """(label, value) of the largest of {label: value}."""
    if not values:
        raise CompareError("nothing to pick the worst from")
    for label, found in values.items():
        if not number_like(found):
            raise CompareError(f"{label} is {found!r}, not a number")
    return max(values.items(), key=lambda item: item[1])


def ratio(ours, theirs, what):
    for side, found in ((OURS, ours), (KIT, theirs)):
        if not number_like(found):
            raise CompareError(f"{what} of {side} is {found!r}, not a number")
    if theirs == 0:
        raise CompareError(f"{what} of {KIT} is zero, so there is no ratio")
    return ours / theirs


def summary(figures, areas, counts, run, corners=CORNERS):
    """The content of compare.json: every figure of both flops at each corner, the worst edges and the ratios."""
    flops_found = {}
    for name in (OURS, KIT):
        if name not in areas or name not in counts:
            raise CompareError(f"no area or transistor count for {name}")
        entry = flops_found[name] = {"area": areas[name], "transistors": counts[name], "corners": {}}
        for corner in corners:
            if (name, corner) not in figures:
                raise CompareError(f"{name} was not simulated at {corner}")
            found = figures[name, corner]
            missing = [key for key in ("clock_to_q", "setup", "hold", "energy", "held") if not isinstance(found.get(key), dict)]
            if missing:
                raise CompareError(f"{name} at {corner} has no {', '.join(missing)}")
            entry["corners"][corner] = {
                "clock_to_q": dict(found["clock_to_q"]), "setup": dict(found["setup"]), "hold": dict(found["hold"]),
                "energy": dict(found["energy"]), "held": dict(found["held"]),
                "worst": {kind: list(worst(found[kind])) for kind in ("clock_to_q", "setup", "hold")},
            }
    ratios = {}
    for corner in corners:
        ours, kit = (flops_found[name]["corners"][corner] for name in (OURS, KIT))
        ratios[corner] = {
            "area": ratio(areas[OURS], areas[KIT], "area"),
            "transistors": ratio(counts[OURS], counts[KIT], "transistor count"),
            **{kind: ratio(ours["worst"][kind][1], kit["worst"][kind][1], kind) for kind in ("clock_to_q", "setup", "hold")},
            **{f"energy_{activity}": ratio(ours["energy"].get(activity), kit["energy"].get(activity), f"energy at activity {activity}")
               for activity in ACTIVITIES},
        }
    return {"run": run, "slew": SLEW, "load": LOAD, "period": PERIOD, "warm_up": WARM_UP, "cycles": CYCLES,
            "resolution": (BRACKET[1] - BRACKET[0]) / 2 ** STEPS, "flops": flops_found, "ratios": ratios}


def compare(build, run, root=None, jobs=None, report=print, corners=CORNERS):
    """Simulate both flops from their extracted netlists under build and return the summary."""
    build = Path(build)

    def netlist_for(name):
        return build / "extracted" / f"{name}.spice"

    areas = {OURS: lef_area(build / "lef" / f"{OURS}.lef", OURS), KIT: lef_area(tech.stdcell("lef", "sg13g2_stdcell.lef"), KIT)}
    counts = {name: transistors(netlist_for(name), name) for name in (OURS, KIT)}
    figures = measure((OURS, KIT), corners, netlist_for, root, jobs, report)
    return summary(figures, areas, counts, run, corners)


def write(path, found):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(found, indent=1, sort_keys=True) + "\n")
    return path


def read(path, name, corner):
    """The run, slew and load of a written comparison, with the clock to Q, setup and hold of one flop at one corner."""
    try:
        written = Written(path)
        run = written.entry("run")
        if not isinstance(run, str) or not run:
            raise CompareError(f"{written.path}: run is {run!r}, not a command and revision")
        figures = {kind: {edge: written.number("flops", name, "corners", corner, kind, edge) for edge in EDGES.values()}
                   for kind in ("clock_to_q", "setup", "hold")}
        return {"run": run, "slew": written.number("slew"), "load": written.number("load"), **figures}
    except ReportError as error:
        raise CompareError(str(error)) from None
