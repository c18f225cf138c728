"""Storage cells: latch groups, delay decks driven through input sequences, and constraints found by bisection."""

import math
from dataclasses import dataclass, field
from pathlib import Path

from .. import spice
from . import decks

# Failure criterion of every setup, hold and pulse width trial. The judged output is wrong when it ends more than
# WRONG of VDD away from the level that it should hold or, where it should stand, strays that far on the way. Where
# it switches, it also fails when it crosses half VDD more than PUSH_OUT later after its edge than in the reference.
PUSH_OUT = 0.10
WRONG = 0.10

# Bisection: the first grid point of a table from a wide bracket, the others from the points already found.
# The step counts bring every bracket down to about 1 ps at the library's constraint slews (0.6 ps first, 1.0 ps beside
# it, 1.1 ps across, 0.8 ps for a width), so that the safe end that a table takes lies within the 2 ps to which the
# Liberty must re-simulate.
FIRST_BRACKET = (-0.64e-9, 0.64e-9)
FIRST_STEPS = 11
WIDTH_SPAN = 0.384e-9
WIDTH_STEPS = 9
NEIGHBOUR_SHARE, NEIGHBOUR_STEPS = 0.35, 8
PLANE_SHARE, PLANE_STEPS = 0.15, 7
BRACKET_FLOOR = 25e-12

# The step on an output edge is set by gear's truncation error control, not by the longest step. At ngspice's trtol
# of 7, BSFF_X1's Q rose in 53.8 ps at 1 fF where a run with a 1 ps longest step gave 51.1 ps, and internal
# energies at 100 fF lay up to 7.5% off; a 20 ps longest step left that Q edge as it was. With trtol=2 every delay,
# slew and energy of the typ and slow tables lies within 0.7 of the 5% or 2 ps bar of that run (revision a412e8b),
# for 47% more Newton iterations in these decks. Trap was faster, but made an SO edge behind CAPTURE seven times too
# slow.
SIMULATOR = ".option method=gear reltol=1e-3 trtol=2 abstol=1e-14 vntol=1e-7 chgtol=1e-17"

# Probe decks judge a push-out of 10% against a reference in the same deck. reltol 2e-3 ran them in under two thirds
# of the time of 1e-3, and with 300 ps steps every trial of D hold and SI setup races at typ and 200 ps passed or
# failed as at 1e-3.
PROBE_SIMULATOR = ".option method=gear reltol=2e-3 abstol=1e-14 vntol=1e-7 chgtol=1e-17"

# In a marginal race a latch node recovers slowly, and the error control takes long steps across it. With the delay
# decks' 300 ps, the typ D falling hold at 200 ps came to -14.2 ps where the 1 ps run gave -10.9 ps. With 10 ps every
# setup, hold and width of both corners lies within 0.55 of the bar of that run, about what the bisection's own 1 ps
# step allows; 15 ps left one at 0.9 of it.
PROBE_MAX_STEP = 10e-12

# A search whose bracket misses the limit moves the bracket by its first width, at most this often
MOVES = 2

# The reference trial lies this far beyond the safe end of the bracket
REFERENCE = 0.5e-9

# Trials that share a probe deck, each on a copy of its own from the operating point. Run one after another on one
# copy, a trial's delay hung by a few ps on the trials before it, through the keeper stacks' inner nodes, which
# float: at slow one other race before a D setup trial moved its clock to Q by up to 6 ps (1.2%), and the setup by up
# to 2.4 ps. With the probe decks' 10 ps longest step, copies side by side cost more Newton iterations than decks of
# their own: over BSFF_X1's searches at both corners, four to a deck took 26% more than one, and eight 48% more.
TRIALS_PER_DECK = 1

# Quiet time after each step of a delay deck grows with the load, at under the combinational decks' 40 ps/fF. At
# 20 ps/fF the extracted cell's SO, behind CLK, Q and LA at the slow corner, was still 1.85% from its rail at 100 fF
# when the next step began, against the 2% that read_transfer allows.
SETTLE_PER_FARAD = 25e-12 / 1e-15

# Quiet time after each preparation step of a trial, and after its last edge
PREPARE = 0.8e-9
TAIL = 1.0e-9

# Longest step of the delay decks. ngspice keeps every source corner, so quiet stretches can take long steps.
MAX_STEP = 300e-12

# Leakage is the mean supply current over the last stretch of a long quiet spell. The inner nodes of the keeper
# stacks float and drift for microseconds: after 4 ns the supply still carried over 15 times the DC leakage at
# typ, and after 20 us it was within 1% of its value after 60 us.
LEAKAGE_SPELL = 20e-6
LEAKAGE_WINDOW = 1e-6
LEAKAGE_STEP = 1e-6

WAVES = "waves.txt"


class SequenceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Latch:
    name: str  # the storage element of the circuit (PH2)
    variable: str  # the Liberty state variable (IPH2)
    enable: str
    data_in: str
    fought: str = ""  # the forbidden inputs under which the transistors leave the latch's value unknown

    @property
    def inverted(self):
        return f"{self.variable}N"


@dataclass(frozen=True)
class Measure:
    step: int
    outputs: tuple  # the outputs that switch on the step
    when: str = ""  # "" for the side state in functional use, else the Liberty condition that holds on the step


@dataclass(frozen=True)
class Transfer:
    """A delay deck: from the start levels, one input step after another. The related pin moves with the table's
    slew, and the outputs are measured on the measured steps, each in its own side state."""

    name: str
    related: str
    kind: str  # Liberty timing_type: rising_edge or combinational
    start: dict
    steps: tuple  # each a dict of pin: level
    measured: tuple  # Measure


@dataclass(frozen=True)
class Race:
    """A constraint trial: the steps prepare the state, then pin and related move in the order that a long constraint keeps.

    setup: pin edge, then related edge after the offset. hold: related edge, then pin edge after the offset.
    width: pin edge, then the pin back after the offset. The judged output switches at the edge named by moves
    ("pin" or "related"), or stands where moves is None, and must end at expected."""

    name: str
    kind: str  # setup, hold or width
    pin: str
    edge: int  # level that the pin moves to first
    related: str
    related_edge: int
    start: dict
    steps: tuple
    output: str
    expected: int
    moves: str = None

    @property
    def timing_type(self):
        if self.kind == "width":
            return "min_pulse_width"
        return f"{self.kind}_{'rising' if self.related_edge else 'falling'}"

    @property
    def table(self):
        return "rise_constraint" if self.edge else "fall_constraint"


@dataclass(frozen=True)
class LeakageState:
    levels: dict  # inputs at the end; those not named are low
    ways: tuple  # each (start, steps) that stores one pattern before the inputs settle at levels


@dataclass
class Storage:
    latches: list
    functions: dict  # output -> function of the state variables
    clocks: list
    transfers: list
    races: list
    leakage: list = field(default_factory=list)
    apart: list = field(default_factory=list)  # pairs of inputs that are never high together
    max_load: float = None  # the Liberty's max_capacitance on every output, where lighter than the last load


# Sequences of input levels

def edge_times(start, steps, times):
    """({pin: [(time, level)]} for each step that changes the pin, the levels after the last step); step k at times[k]."""
    found = {pin: [] for pin in start}
    levels = dict(start)
    for k, step in enumerate(steps):
        for pin, level in step.items():
            if pin not in levels:
                raise SequenceError(f"step {k} moves {pin}, which has no start level")
            if levels[pin] == level:
                raise SequenceError(f"step {k} sets {pin} to {level}, where it already is")
            levels[pin] = level
            found[pin].append((times[k], level))
    return found, levels


def source(start_level, edges, vdd):
    """A pwl source from its start level through edges [(time at half swing, level, ramp)]."""
    points, level, last = [(0, start_level * vdd)], start_level, 0.0
    for time, new, length in sorted(edges):
        half = length / 2
        if time - half < last - 1e-15:
            raise SequenceError(f"an input edge at {time * 1e9:.4g} ns starts before the one before it ends")
        # a pulse as short as its own edges turns at one point
        if time - half > last + 1e-15:
            points.append((time - half, level * vdd))
        points.append((time + half, new * vdd))
        level, last = new, time + half
    return decks.pwl(points)


def full_levels(circuit, levels):
    unknown = set(levels) - set(circuit.inputs)
    if unknown:
        raise SequenceError(f"{circuit.name} has no input {', '.join(sorted(unknown))}")
    return {pin: levels.get(pin, 0) for pin in circuit.inputs}


def header_lines(netlist, simulator=SIMULATOR):
    return [f'.include "{netlist.path}"', simulator]


def transient(step, end, longest):
    return f"tran {decks.number(step)} {decks.number(end)} 0 {decks.number(longest)}"


def time_step(ramp):
    return min(ramp / 50, 2e-12 + ramp / 200)


# Delay, slew and energy through a sequence

@dataclass(frozen=True)
class TransferTimes:
    at: tuple  # half-swing time of each step
    lengths: tuple  # ramp of each step's slowest edge
    end: float

    def window(self, number):
        """(start, stop) of a step's energy window: from the start of its ramp to the start of the next one's."""
        stop = self.at[number + 1] - self.lengths[number + 1] / 2 if number + 1 < len(self.at) else self.end
        return self.at[number] - self.lengths[number] / 2, stop


def check_transfer(transfer):
    for measure in transfer.measured:
        if measure.step >= len(transfer.steps) or transfer.related not in transfer.steps[measure.step]:
            raise SequenceError(f"{transfer.name}: measured step {measure.step} does not move {transfer.related}")
        if not measure.outputs:
            raise SequenceError(f"{transfer.name}: measured step {measure.step} names no output")


def transfer_times(transfer, slew, loads):
    """Each step lasts as long as its slowest edge, and the outputs get the settling time of the heaviest load after it."""
    check_transfer(transfer)
    settle = decks.SETTLE + SETTLE_PER_FARAD * max(loads)
    lengths = [max([decks.ramp(slew if pin == transfer.related else decks.QUICK_SLEW) for pin in step] or [0.0]) for step in transfer.steps]
    at = [decks.LEAD + lengths[0] / 2]
    for k in range(1, len(lengths)):
        at.append(at[-1] + lengths[k - 1] / 2 + settle + lengths[k] / 2)
    return TransferTimes(tuple(at), tuple(lengths), at[-1] + lengths[-1] / 2 + settle)


def transfer_deck(netlist, circuit, corner, transfer, slew, loads, name, longest=MAX_STEP):
    """A copy of the cell for each load, on its own supply, with that load on every output, run with the given
    longest time step."""
    vdd, times = corner.vdd, transfer_times(transfer, slew, loads)
    start = full_levels(circuit, transfer.start)
    edges, _ = edge_times(start, transfer.steps, times.at)
    lines = header_lines(netlist)
    for k, load in enumerate(loads):
        nodes = {pin: f"{pin.lower()}{k}" for pin in [*circuit.inputs, *circuit.outputs]} | {"VDD": f"vdd{k}", "VSS": "0"}
        lines.append(f"vdd{k} vdd{k} 0 {{vdd}}")
        for pin in circuit.inputs:
            length = decks.ramp(slew if pin == transfer.related else decks.QUICK_SLEW)
            lines.append(f"v{pin.lower()}{k} {pin.lower()}{k} 0 {source(start[pin], [(*edge, length) for edge in edges[pin]], vdd)}")
        lines.append(decks.instance(netlist, k, nodes))
        lines += [f"cload{k}_{pin.lower()} {pin.lower()}{k} 0 {decks.number(load)}" for pin in circuit.outputs]
    control = [".control", transient(time_step(decks.ramp(slew)), times.end + decks.TAIL, longest)]
    threshold, results = decks.output_thresholds(vdd), []
    for measure in transfer.measured:
        number = measure.step
        begin, stop = times.window(number)
        input_word = "rise" if transfer.steps[number][transfer.related] else "fall"
        for k in range(len(loads)):
            control += [f"meas tran charge{number}_{k} integ i(vdd{k}) from={decks.number(begin)} to={decks.number(stop)}",
                        f"meas tran standing{number}_{k} find i(vdd{k}) at={decks.number(stop)}"]
            results += [f"charge{number}_{k}", f"standing{number}_{k}"]
            for output in measure.outputs:
                out, word = f"{output.lower()}{k}", f"{output.lower()}{number}_{k}"
                control += [
                    f"meas tran delay_{word} trig v({transfer.related.lower()}{k}) val={decks.number(threshold['delay'])} {input_word}=1 "
                    f"td={decks.number(begin)} targ v({out}) val={decks.number(threshold['delay'])} cross=1 td={decks.number(begin)}",
                    f"meas tran lower_{word} when v({out})={decks.number(threshold['lower'])} cross=1 td={decks.number(begin)}",
                    f"meas tran upper_{word} when v({out})={decks.number(threshold['upper'])} cross=1 td={decks.number(begin)}",
                    f"meas tran before_{word} find v({out}) at={decks.number(begin)}",
                    f"meas tran settled_{word} find v({out}) at={decks.number(stop)}",
                ]
                results += [f"{kind}_{word}" for kind in ("delay", "lower", "upper", "before", "settled")]
    deck = spice.Deck(circuit.name, corner, name, "\n".join([*lines, *control, "quit", ".endc"]), tuple(results))
    return deck, times


def read_transfer(results, transfer, times, loads, vdd):
    """{(output, "rise" or "fall"): {when: [{delay, transition, energy} for each load]}}, in seconds and joules.

    Energy is what the copy's supply delivers over the step's window less its standing current and the CV2 of
    every load that rises. Where several outputs switch on one step, each takes an equal share of it."""
    found = {}
    for measure in transfer.measured:
        number = measure.step
        begin, stop = times.window(number)
        for k, load in enumerate(loads):
            edges = {}
            for output in measure.outputs:
                word = f"{output.lower()}{number}_{k}"
                before, settled = results[f"before_{word}"], results[f"settled_{word}"]
                for volts in (before, settled):
                    if min(abs(volts), abs(volts - vdd)) > decks.SETTLED * vdd:
                        raise decks.MeasureError(f"{transfer.name}: {output} is at {volts:.4g} V about step {number} (load "
                                                 f"{load * 1e15:.3g} fF), {decks.SETTLED:.0%} of VDD from a rail is allowed")
                if (before > vdd / 2) == (settled > vdd / 2):
                    raise decks.MeasureError(f"{transfer.name}: {output} does not switch on step {number} (load {load * 1e15:.3g} fF)")
                edge = "rise" if settled > vdd / 2 else "fall"
                lower, upper = results[f"lower_{word}"], results[f"upper_{word}"]
                transition = (upper - lower if edge == "rise" else lower - upper) * decks.SLEW_DERATE
                if transition <= 0:
                    raise decks.MeasureError(f"{transfer.name}: {edge}_transition of {output} is {transition:.4g} s, which is not a slew")
                delay = results[f"delay_{word}"]
                if delay <= 0:
                    raise decks.MeasureError(f"{transfer.name}: {output} crosses half VDD {-delay * 1e12:.4g} ps before {transfer.related}")
                edges[output] = (edge, delay, transition)
            charge = results[f"charge{number}_{k}"] - results[f"standing{number}_{k}"] * (stop - begin)
            rising = sum(edge == "rise" for edge, _, _ in edges.values())
            energy = -vdd * charge - rising * load * vdd ** 2
            for output, (edge, delay, transition) in edges.items():
                rows = found.setdefault((output, edge), {}).setdefault(measure.when, [None] * len(loads))
                if rows[k] is not None:
                    raise SequenceError(f"{transfer.name}: two measured steps make {output} {edge} in side state '{measure.when}'")
                rows[k] = {"delay": delay, "transition": transition, "energy": energy / len(edges)}
    return found


# Constraints

@dataclass(frozen=True)
class Trial:
    race: Race
    offset: float
    pin_slew: float
    related_slew: float


@dataclass(frozen=True)
class Segment:
    """Where one trial of a probe deck lies: its pin edge, its related edge (or the pin's return) and its end."""

    trial: Trial
    pin_at: float
    related_at: float
    end: float

    @property
    def events(self):
        return self.pin_at, self.related_at


def offsets(trial):
    """(how far the race reaches before its anchor, and after it)."""
    race, offset = trial.race, trial.offset
    if race.kind == "setup":
        return max(0.0, offset), max(0.0, -offset)
    if race.kind == "hold":
        return max(0.0, -offset), max(0.0, offset)
    if race.kind == "width":
        return 0.0, offset
    raise SequenceError(f"{race.name}: unknown kind {race.kind}")


def segments_of(circuit, trials, apart=()):
    """({pin: [(time, level, ramp)]}, the start levels, [Segment]) for trials run one after another on one copy.

    Each trial first moves the inputs to its own start levels. Where a pin rises while the pin that it must never
    be high with (a pair in apart) falls, the falling pins move one step earlier."""
    if not trials:
        raise SequenceError("a probe deck needs a trial")
    edges = {pin: [] for pin in circuit.inputs}
    levels, found, time = None, [], decks.LEAD
    for trial in trials:
        race = trial.race
        longest = decks.ramp(max(trial.pin_slew, trial.related_slew, decks.QUICK_SLEW))
        spacing = PREPARE + longest
        start = full_levels(circuit, race.start)
        steps = list(race.steps)
        if levels is None:
            first = dict(start)
        else:
            first = levels
            falls = {pin: 0 for pin, level in start.items() if levels[pin] == 1 and level == 0}
            rises = {pin: 1 for pin, level in start.items() if levels[pin] == 0 and level == 1}
            if any((one in rises and other in falls) or (other in rises and one in falls) for one, other in apart):
                entry = [falls, rises]
            else:
                entry = [falls | rises]
            steps = [step for step in entry if step] + steps
        at = [time + longest / 2 + k * spacing for k in range(len(steps))]
        moves, reached = edge_times(first, steps, at)
        for pin, changes in moves.items():
            edges[pin] += [(when, level, decks.ramp(decks.QUICK_SLEW)) for when, level in changes]
        if reached[race.pin] == race.edge or (race.kind != "width" and reached[race.related] == race.related_edge):
            raise SequenceError(f"{race.name}: the steps leave {race.pin} or {race.related} where the race would move it")
        early, late = offsets(trial)
        anchor = time + longest / 2 + len(steps) * spacing + early
        if race.kind == "setup":
            pin_at, related_at = anchor - trial.offset, anchor
        elif race.kind == "hold":
            pin_at, related_at = anchor + trial.offset, anchor
        else:
            pin_at, related_at = anchor, anchor + trial.offset
        edges[race.pin].append((pin_at, race.edge, decks.ramp(trial.related_slew if race.kind == "width" else trial.pin_slew)))
        back = 1 - race.edge if race.kind == "width" else race.related_edge
        edges[race.related].append((related_at, back, decks.ramp(trial.related_slew)))
        reached[race.related] = back
        if race.kind != "width":
            reached[race.pin] = race.edge
        time = anchor + late + longest / 2 + TAIL
        found.append(Segment(trial, pin_at, related_at, time))
        if levels is None:
            begin = start
        levels = reached
    return edges, begin, found


def probe_deck(netlist, circuit, corner, trials, load, name, apart=(), longest=PROBE_MAX_STEP):
    """A copy of the cell for each trial, each from the operating point at its trial's start levels, with the load on
    every output; ngspice writes every output of every copy to WAVES, copy by copy. Returns (deck, [Segment]), a
    segment for each copy in its own times."""
    vdd = corner.vdd
    lines = [*header_lines(netlist, PROBE_SIMULATOR), "vdd vdd 0 {vdd}"]
    segments, columns = [], []
    for copy, trial in enumerate(trials):
        edges, start, (segment,) = segments_of(circuit, [trial], apart)
        nodes = {pin: f"{pin.lower()}{copy}" for pin in [*circuit.inputs, *circuit.outputs]} | {"VDD": "vdd", "VSS": "0"}
        for pin in circuit.inputs:
            lines.append(f"v{pin.lower()}{copy} {pin.lower()}{copy} 0 {source(start[pin], edges[pin], vdd)}")
        lines.append(decks.instance(netlist, copy, nodes))
        lines += [f"cload{copy}_{pin.lower()} {pin.lower()}{copy} 0 {decks.number(load)}" for pin in circuit.outputs]
        segments.append(segment)
        columns += [f"v({pin.lower()}{copy})" for pin in circuit.outputs]
    shortest = min(decks.ramp(min(trial.pin_slew, trial.related_slew)) for trial in trials)
    end = max(segment.end for segment in segments)
    control = [".control", "set wr_singlescale", transient(time_step(shortest), end, longest), f"wrdata {WAVES} {' '.join(columns)}", "quit", ".endc"]
    return spice.Deck(circuit.name, corner, name, "\n".join([*lines, *control]), ()), segments


def cut(times, volts, segment):
    """The samples of one segment, from its first race edge to its end."""
    begin = min(segment.events)
    kept = [(time, value) for time, value in zip(times, volts) if begin - 1e-12 <= time <= segment.end]
    if len(kept) < 2:
        raise SequenceError(f"{segment.trial.race.name}: the waves hold no samples between {begin * 1e9:.4g} and {segment.end * 1e9:.4g} ns")
    return [time for time, _ in kept], [value for _, value in kept]


def read_waves(path, count):
    """(times, [volts of each trial's judged output]) from a wrdata file with one time column."""
    if not path.is_file():
        raise SequenceError(f"ngspice wrote no waves: {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines()):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SequenceError(f"{path}: cannot read line {number + 1}: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in rows[-1]):
            raise SequenceError(f"{path}: line {number + 1} holds a value that is not a number: {line.strip()!r}")
        if len(rows[-1]) != count + 1:
            raise SequenceError(f"{path}: line {number + 1} holds {len(rows[-1])} numbers, not {count + 1}")
    if len(rows) < 2:
        raise SequenceError(f"{path} holds no waves")
    columns = list(zip(*rows))
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise SequenceError(f"{path}: the times do not rise")
    return list(columns[0]), [list(column) for column in columns[1:]]


@dataclass(frozen=True)
class Outcome:
    passed: bool
    delay: float  # from the edge that moves the output to its last crossing of half VDD; None where it stands
    stray: float  # largest move of a standing output away from its level, as a share of VDD
    reason: str


def judge(times, volts, vdd, race, events, reference=None):
    """The failure criterion, for one trial. reference is the delay of the reference trial, or None for that trial."""
    pin_at, related_at = events
    start = min(pin_at, related_at)
    target = race.expected * vdd
    final = volts[-1]
    if times[-1] <= max(pin_at, related_at):
        raise SequenceError(f"{race.name}: the waves end at {times[-1] * 1e9:.4g} ns, before the race")
    if abs(final - target) > WRONG * vdd:
        return Outcome(False, None, 0.0, f"{race.output} ends at {final:.3g} V, not at {target:.3g} V")
    if race.moves is None:
        stray = max(abs(value - target) for time, value in zip(times, volts) if time >= start) / vdd
        if stray > WRONG:
            return Outcome(False, None, stray, f"{race.output} strays {stray:.0%} of VDD from {target:.3g} V")
        return Outcome(True, None, stray, "")
    if race.moves not in ("pin", "related"):
        raise SequenceError(f"{race.name}: moves is {race.moves!r}, not pin or related")
    event = pin_at if race.moves == "pin" else related_at
    half = vdd / 2
    crossings = [times[k - 1] + (times[k] - times[k - 1]) * (half - volts[k - 1]) / (volts[k] - volts[k - 1])
                 for k in range(1, len(times)) if times[k] > start and (volts[k - 1] > half) != (volts[k] > half)]
    if not crossings:
        return Outcome(False, None, 0.0, f"{race.output} never crosses half VDD")
    delay = crossings[-1] - event
    if reference is not None and delay > (1 + PUSH_OUT) * reference:
        return Outcome(False, delay, 0.0, f"{race.output} switches {delay / reference - 1:.0%} later than in the reference")
    return Outcome(True, delay, 0.0, "")


class Search:
    """Bisection of one constraint at one grid point on a fixed count of steps. Offsets grow toward safety.

    Once the steps are spent, an end of the bracket that no trial has tried is tried; where the limit lies outside,
    the bracket moves by its first width (at most MOVES times) and the steps start again. No pulse width is shorter
    than its own edges (the floor): where the floor passes, it is the limit, and with floor_first it is tried
    before the bisection."""

    def __init__(self, race, point, pin_slew, related_slew, safe, unsafe, steps, floor=None, floor_first=False, moves=MOVES,
                 load=None):
        if not safe > unsafe:
            raise SequenceError(f"{race.name}: the safe end of the bracket must lie above the unsafe end")
        if floor is not None and unsafe < floor:
            raise SequenceError(f"{race.name}: the unsafe end lies below the floor of {floor * 1e12:.4g} ps")
        if floor_first and floor is None:
            raise SequenceError(f"{race.name}: a search that tries its floor first needs a floor")
        self.race, self.point, self.pin_slew, self.related_slew = race, point, pin_slew, related_slew
        self.safe, self.unsafe, self.steps, self.left, self.width = safe, unsafe, steps, steps, safe - unsafe
        self.floor, self.floor_first = floor, floor_first
        self.moves = moves
        self.load = load  # on every output, where it differs from the load of the round
        self.tried = {"safe": False, "unsafe": False}
        self.referenced = False
        self.reference = None  # delay of the reference trial, where the output switches

    def trial(self, offset):
        return Trial(self.race, offset, self.pin_slew, self.related_slew)

    def reference_trial(self):
        return self.trial(self.safe + REFERENCE)

    def next_offset(self):
        if self.floor_first and self.unsafe <= self.floor and not self.tried["unsafe"]:
            return self.unsafe
        if self.left > 0:
            return (self.safe + self.unsafe) / 2
        if not self.tried["safe"]:
            return self.safe
        if not self.tried["unsafe"]:
            return self.unsafe
        return None

    def record(self, offset, passed):
        if offset != self.next_offset():
            raise SequenceError(f"{self.race.name} at {self.where}: {offset * 1e12:.4g} ps is not the next trial")
        if self.floor_first and offset == self.unsafe <= self.floor and not self.tried["unsafe"]:
            self.tried["unsafe"] = True
            if passed:
                self.safe, self.left, self.tried["safe"] = offset, 0, True
            return
        if self.left > 0:
            self.left -= 1
            if passed:
                self.safe, self.tried["safe"] = offset, True
            else:
                self.unsafe, self.tried["unsafe"] = offset, True
            return
        end = "safe" if offset == self.safe and not self.tried["safe"] else "unsafe"
        self.tried[end] = True
        if end == "safe" and not passed:
            self.move(+1)
        elif end == "unsafe" and passed:
            if self.floor is not None and offset <= self.floor:
                self.safe = offset
            else:
                self.move(-1)

    def move(self, sign):
        if self.moves == 0:
            end = "fails at the safe" if sign > 0 else "still passes at the unsafe"
            raise SequenceError(f"{self.race.name} at {self.where}: {end} end of its bracket, "
                                f"{(self.safe if sign > 0 else self.unsafe) * 1e12:.4g} ps, with no move left")
        width = self.width
        self.moves -= 1
        if sign > 0:
            self.safe, self.unsafe = self.safe + width, self.safe
            self.tried = {"safe": False, "unsafe": True}
        else:
            self.safe, self.unsafe = self.unsafe, self.unsafe - width
            if self.floor is not None:
                self.unsafe = max(self.unsafe, self.floor)
            self.tried = {"safe": True, "unsafe": False}
        self.left = self.steps

    @property
    def where(self):
        return f"slews {self.pin_slew * 1e12:.4g} ps and {self.related_slew * 1e12:.4g} ps"

    @property
    def value(self):
        if self.next_offset() is not None:
            raise SequenceError(f"{self.race.name} at {self.where} is not decided yet")
        return self.safe


def grid_waves(race):
    """The grid points of the race's table in the order in which they are found: those of one wave at once."""
    if race.kind == "width":
        return [[(0,)], [(1,)]]
    return [[(0, 0)], [(0, 1), (1, 0)], [(1, 1)]]


def bracket(race, point, found, slews):
    """(safe, unsafe, steps, floor, whether to try the floor first) for a point, from the points already found
    around it. A width whose seeded bracket reaches down to its floor tries the floor first."""
    ramps = [decks.ramp(slew) for slew in slews]
    spread = ramps[-1] - ramps[0]
    if race.kind == "width":
        floor = ramps[point[0]]
        if point == (0,):
            return floor + WIDTH_SPAN, floor, WIDTH_STEPS, floor, False
        seed, half = found[(0,)], NEIGHBOUR_SHARE * spread + BRACKET_FLOOR
        unsafe = max(floor, seed - half)
        return max(seed + half, unsafe + 2 * BRACKET_FLOOR), unsafe, NEIGHBOUR_STEPS, floor, unsafe == floor
    if point == (0, 0):
        return FIRST_BRACKET[1], FIRST_BRACKET[0], FIRST_STEPS, None, False
    if point == (1, 1):
        seed, half, steps = found[(0, 1)] + found[(1, 0)] - found[(0, 0)], PLANE_SHARE * spread + BRACKET_FLOOR, PLANE_STEPS
    else:
        seed, half, steps = found[(0, 0)], NEIGHBOUR_SHARE * spread + BRACKET_FLOOR, NEIGHBOUR_STEPS
    return seed + half, seed - half, steps, None, False


def slews_at(race, point, slews):
    """(pin slew, related slew) of a grid point: rows over the constrained pin's slew, columns over the related pin's."""
    if race.kind == "width":
        return slews[point[0]], slews[point[0]]
    return slews[point[0]], slews[point[1]]


def rounds(netlist, circuit, corner, searches, load, name, apart=(), longest=PROBE_MAX_STEP):
    """A generator that runs searches to their end: it yields lists of decks and is sent the run folder of each.
    Every search puts one trial into each round, and its reference trial into the first. A deck holds the trials of
    one load."""
    turn = 0
    while True:
        asked = []  # (search, offset or None for its reference, trial)
        for search in searches:
            offset = search.next_offset()
            if offset is None:
                continue
            if not search.referenced:
                asked.append((search, None, search.reference_trial()))
            asked.append((search, offset, search.trial(offset)))
        if not asked:
            return
        made = []
        groups = {}
        for entry in asked:
            groups.setdefault(load if entry[0].load is None else entry[0].load, []).append(entry)
        for number, (chosen, group) in enumerate(groups.items()):
            tag = "" if chosen == load else f"_load{number}"
            for first in range(0, len(group), TRIALS_PER_DECK):
                entries = group[first:first + TRIALS_PER_DECK]
                deck, segments = probe_deck(netlist, circuit, corner, [trial for _, _, trial in entries], chosen,
                                            f"{name}_turn{turn}{tag}_{first // TRIALS_PER_DECK}", apart, longest)
                made.append((deck, list(zip(entries, segments))))
        folders = yield [deck for deck, _ in made]
        if folders is None or len(folders) != len(made):
            raise SequenceError(f"{len(made)} probe decks were run, and {len(folders or ())} folders came back")
        judged = []
        width = len(circuit.outputs)
        for (deck, pairs), folder in zip(made, folders):
            times, columns = read_waves(Path(folder) / WAVES, width * len(pairs))
            for copy, (entry, segment) in enumerate(pairs):
                waves = dict(zip(circuit.outputs, columns[copy * width:(copy + 1) * width]))
                judged.append((entry, segment, folder, *cut(times, waves[entry[0].race.output], segment)))
        # references first, since a trial is judged against its own
        judged.sort(key=lambda item: item[0][1] is not None)
        for (search, offset, trial), segment, folder, times, volts in judged:
            if offset is None:
                outcome = judge(times, volts, corner.vdd, search.race, segment.events)
                if not outcome.passed or (search.race.moves and outcome.delay <= 0):
                    raise SequenceError(f"{search.race.name} at {search.where}: the reference trial fails "
                                        f"({outcome.reason or 'no delay'}); see {folder}")
                search.referenced, search.reference = True, outcome.delay
            else:
                search.record(offset, judge(times, volts, corner.vdd, search.race, segment.events, search.reference).passed)
        turn += 1


def reference_key(search):
    """What the reference delay of a search depends on, so that points of a table that share it share one reference
    trial: the slew of the edge that moves the output, or nothing where the output stands."""
    race = search.race
    if race.kind == "width":
        return race.name, search.pin_slew
    if race.moves == "related":
        return race.name, search.related_slew
    if race.moves == "pin":
        return race.name, search.pin_slew
    return (race.name,)


def constraint_runs(netlist, circuit, corner, races, slews, load, name="race", apart=(), width_load=None):
    """A generator that yields lists of decks, is sent the run folder of each, and returns {race name: rows}, rows
    over the constrained slew by the related slew (a list over the related slew for a width). Pulse widths are
    found at width_load where one is given, since a width has no load index and must hold up to it."""
    if len(slews) != 2:
        raise SequenceError(f"constraint tables are 2 by 2; {len(slews)} slews were given")
    names = [race.name for race in races]
    if len(set(names)) != len(names):
        raise SequenceError("two races share a name")
    found = {race.name: {} for race in races}
    references = {}
    for wave in range(max(len(grid_waves(race)) for race in races)):
        searches = [Search(race, point, *slews_at(race, point, slews), *bracket(race, point, found[race.name], slews),
                           load=width_load if race.kind == "width" else None)
                    for race in races if wave < len(grid_waves(race)) for point in grid_waves(race)[wave]]
        for search in searches:
            if (key := reference_key(search)) in references:
                search.referenced, search.reference = True, references[key]
        yield from rounds(netlist, circuit, corner, searches, load, f"{name}{wave}", apart)
        for search in searches:
            found[search.race.name][search.point] = search.value
            references[reference_key(search)] = search.reference
    tables = {}
    for race in races:
        points = found[race.name]
        if race.kind == "width":
            tables[race.name] = [points[(j,)] for j in range(len(slews))]
        else:
            tables[race.name] = [[points[(i, j)] for j in range(len(slews))] for i in range(len(slews))]
    return tables


# Leakage in named states

def leakage_deck(netlist, circuit, corner, states, name):
    """A copy of the cell, on its own supply, for each way into each state; the mean supply current over the last
    LEAKAGE_WINDOW of a quiet spell is its leakage."""
    vdd = corner.vdd
    length = decks.ramp(decks.QUICK_SLEW)
    count = max(len(steps) + 2 for state in states for _, steps in state.ways)
    times = [decks.LEAD + length / 2 + k * (PREPARE + length) for k in range(count)]
    end = times[-1] + length / 2 + LEAKAGE_SPELL
    lines = header_lines(netlist)
    results, cases = [], []
    for state in states:
        final = full_levels(circuit, state.levels)
        for start, steps in state.ways:
            k = len(cases)
            begin = full_levels(circuit, start)
            _, reached = edge_times(begin, steps, times)
            # pins that fall go first, so that a clock that rises takes the final data
            settle = [{pin: level for pin, level in final.items() if reached[pin] != level and level == rail} for rail in (0, 1)]
            edges, _ = edge_times(begin, (*steps, *(step for step in settle if step)), times)
            nodes = {pin: f"{pin.lower()}{k}" for pin in [*circuit.inputs, *circuit.outputs]} | {"VDD": f"vdd{k}", "VSS": "0"}
            lines.append(f"vdd{k} vdd{k} 0 {{vdd}}")
            for pin in circuit.inputs:
                lines.append(f"v{pin.lower()}{k} {pin.lower()}{k} 0 {source(begin[pin], [(*edge, length) for edge in edges[pin]], vdd)}")
            lines.append(decks.instance(netlist, k, nodes))
            results.append(f"leakage{k}")
            cases.append((state, final))
    control = [".control", f"tran 10p {decks.number(end)} 0 {decks.number(LEAKAGE_STEP)}"]
    control += [f"meas tran leakage{k} avg i(vdd{k}) from={decks.number(end - LEAKAGE_WINDOW)} to={decks.number(end)}" for k in range(len(cases))]
    return spice.Deck(circuit.name, corner, name, "\n".join([*lines, *control, "quit", ".endc"]), tuple(results)), cases


def read_leakage(results, cases, vdd):
    """[(levels of every input, watts)] for each state, the mean over its ways in."""
    found = {}
    for k, (state, final) in enumerate(cases):
        watts = -vdd * results[f"leakage{k}"]
        if watts <= 0:
            raise decks.MeasureError(f"the supply delivers no power in state {final} ({watts:.4g} W)")
        found.setdefault(id(state), (final, []))[1].append(watts)
    return [(dict(final), sum(values) / len(values)) for final, values in found.values()]


# BSFF_X1

def scan_flop():
    """BSFF_X1. Its legal inputs never hold CLK and UPDATE high together, nor SCA and CAPTURE, because the two
    pass gates into PH1 (and into LA) would then fight. With CLK and UPDATE high, MB reaches LB's node too through
    the UPDATE gate and can overwrite it, so LB is left unknown as well as PH1."""
    latches = [
        Latch("PH2", "IPH2", "!CLK", "D"),
        Latch("LA", "ILA", "SCA | CAPTURE", "(SCA & SI) | (!SCA & Q)", "SCA & CAPTURE"),
        Latch("LB", "ILB", "SCB", "ILA", "CLK & UPDATE"),
        Latch("PH1", "IPH1", "CLK | UPDATE", "(CLK & IPH2) | (!CLK & ILB)", "CLK & UPDATE"),
    ]

    # delay decks: each path in functional use and then, where a side input loads it more, with that input high
    scan = {"SCA": 1, "SCB": 1}
    shift = ({"SCB": 0}, {"SI": 1}, {"SCB": 1}, {"SCB": 0}, {"SI": 0}, {"SCB": 1})
    open_la = ({"SCA": 0}, {"SI": 1}, {"SCA": 1}, {"SCA": 0}, {"SI": 0}, {"SCA": 1})
    transfers = [
        Transfer("clk", "CLK", "rising_edge", {}, (
            {"CLK": 1}, {"CLK": 0, "D": 1}, {"CLK": 1}, {"CLK": 0, "D": 0}, {"CLK": 1},
            {"CLK": 0, "D": 1, "CAPTURE": 1, "SCB": 1}, {"CLK": 1}, {"CLK": 0, "D": 0}, {"CLK": 1}), (
            Measure(2, ("Q",)), Measure(4, ("Q",)), Measure(6, ("Q", "SO"), "CAPTURE"), Measure(8, ("Q", "SO"), "CAPTURE"))),
        # CAPTURE high as well made UPDATE to Q up to 11% slower at typ, since Q then drives LA too; the scan
        # sequence never raises the two together, so the arc is taken with CAPTURE low alone.
        Transfer("update", "UPDATE", "rising_edge", scan | {"D": 1}, (
            {"CLK": 1, "SCA": 0, "SCB": 0}, {"CLK": 0}, {"UPDATE": 1}, {"UPDATE": 0, "SI": 1}, {"SCA": 1, "SCB": 1}, {"SCA": 0, "SCB": 0},
            {"UPDATE": 1}), (Measure(2, ("Q",)), Measure(6, ("Q",)))),
        Transfer("scb", "SCB", "rising_edge", scan, (*shift, {"SCB": 0, "UPDATE": 1}, *shift[1:]), (
            Measure(2, ("SO",)), Measure(5, ("SO",)), Measure(8, ("Q", "SO"), "UPDATE"), Measure(11, ("Q", "SO"), "UPDATE"))),
        # SCA and SI reach SO only while SCA and SCB overlap, which the scan sequence never does, so their paths are
        # taken with UPDATE high alone, where Q switches too and SO was up to 25% slower at typ.
        Transfer("sca", "SCA", "rising_edge", scan | {"UPDATE": 1}, open_la, (Measure(2, ("Q", "SO"), "UPDATE"), Measure(5, ("Q", "SO"), "UPDATE"))),
        Transfer("si", "SI", "combinational", scan | {"UPDATE": 1}, ({"SI": 1}, {"SI": 0}), (
            Measure(0, ("Q", "SO"), "UPDATE"), Measure(1, ("Q", "SO"), "UPDATE"))),
        Transfer("capture", "CAPTURE", "rising_edge", scan | {"D": 1}, (
            {"CLK": 1, "SCA": 0}, {"CLK": 0, "D": 0}, {"CAPTURE": 1}, {"CAPTURE": 0}, {"CLK": 1}, {"CAPTURE": 1}), (
            Measure(2, ("SO",)), Measure(5, ("SO",)))),
    ]

    # constraint races. Each pulse width and each constraint of a strobe is run for both levels that it can store,
    # with the side input that loads the latch most high, and the longer of the two is taken. LA is judged on SO with
    # LB open.
    flop = ({"CLK": 1}, {"CLK": 0})
    races = [
        Race("setup_D_rise", "setup", "D", 1, "CLK", 1, {"D": 0}, flop, "Q", 1, "related"),
        Race("setup_D_fall", "setup", "D", 0, "CLK", 1, {"D": 1}, flop, "Q", 0, "related"),
        Race("hold_D_rise", "hold", "D", 1, "CLK", 1, {"D": 1}, ({"CLK": 1}, {"CLK": 0, "D": 0}), "Q", 0, "related"),
        Race("hold_D_fall", "hold", "D", 0, "CLK", 1, {"D": 0}, ({"CLK": 1}, {"CLK": 0, "D": 1}), "Q", 1, "related"),
        Race("setup_SI_rise", "setup", "SI", 1, "SCA", 0, scan, (), "SO", 1, "pin"),
        Race("setup_SI_fall", "setup", "SI", 0, "SCA", 0, scan | {"SI": 1}, (), "SO", 0, "pin"),
        Race("hold_SI_rise", "hold", "SI", 1, "SCA", 0, scan, (), "SO", 0),
        Race("hold_SI_fall", "hold", "SI", 0, "SCA", 0, scan | {"SI": 1}, (), "SO", 1),
    ]
    # Q into LA: the rising CLK that changes Q against the closing CAPTURE
    for level in (1, 0):
        start, steps = {"CAPTURE": 1, "SCB": 1, "D": 1 - level}, ({"CLK": 1}, {"CLK": 0, "D": level})
        races += [Race(f"setup_CLK_CAPTURE_SO{level}", "setup", "CLK", 1, "CAPTURE", 0, start, steps, "SO", level, "pin"),
                  Race(f"hold_CLK_CAPTURE_SO{1 - level}", "hold", "CLK", 1, "CAPTURE", 0, start, steps, "SO", 1 - level)]
    # pulse widths
    for level in (1, 0):
        races += [
            Race(f"width_CLK_high_Q{level}", "width", "CLK", 1, "CLK", 1, {"D": 1 - level, "CAPTURE": 1, "SCB": 1},
                 ({"CLK": 1}, {"CLK": 0, "D": level}), "Q", level, "pin"),
            Race(f"width_CLK_low_Q{level}", "width", "CLK", 0, "CLK", 0, {"CLK": 1, "D": 1 - level},
                 ({"CLK": 0}, {"CLK": 1}, {"D": level}), "Q", level, "related"),
            Race(f"width_SCA_SO{level}", "width", "SCA", 1, "SCA", 1, {"SCB": 1, "UPDATE": 1, "SI": 1 - level},
                 ({"SCA": 1}, {"SCA": 0}, {"SI": level}), "SO", level, "pin"),
            Race(f"width_SCB_SO{level}", "width", "SCB", 1, "SCB", 1, {"SCA": 1, "UPDATE": 1, "SI": 1 - level},
                 ({"SCB": 1}, {"SCB": 0}, {"SI": level}), "SO", level, "pin"),
            Race(f"width_CAPTURE_SO{level}", "width", "CAPTURE", 1, "CAPTURE", 1, scan | {"D": level, "SI": 1 - level},
                 ({"SCA": 0, "CLK": 1}, {"CLK": 0}), "SO", level, "pin"),
            Race(f"width_UPDATE_Q{level}", "width", "UPDATE", 1, "UPDATE", 1, {"SCA": 1, "SI": level, "D": 1 - level},
                 ({"SCB": 1, "CLK": 1}, {"SCB": 0, "CLK": 0, "SCA": 0}, {"CAPTURE": 1}), "Q", level, "pin"),
        ]

    # leakage in three input states, each the mean over the two patterns with Q and SO at opposite levels
    ways = tuple(({"D": q, "SI": 1 - q}, ({"CLK": 1, "SCA": 1, "SCB": 1}, {"CLK": 0, "SCA": 0, "SCB": 0})) for q in (0, 1))
    leakage = [LeakageState({}, ways), LeakageState({"CLK": 1}, ways), LeakageState({"D": 1, "SI": 1}, ways)]

    # Q and SO are allowed 35 fF, and every pulse width is found there, because a width has no load index and grows
    # with the load on the output. In the recheck of tests/test_bsff_widths.py on the cell of revision 48ea364, SCB
    # needed 363 ps at 1 fF, 457 ps at 35 fF and 993 ps at 100 fF at slow.
    return Storage(latches, {"Q": "IPH1", "SO": "ILB"}, ["CLK", "SCA", "SCB", "CAPTURE", "UPDATE"], transfers, races, leakage,
                   [("CLK", "UPDATE"), ("SCA", "CAPTURE")], 35e-15)


STORAGE = {"BSFF_X1": scan_flop}
