"""Characterised figures of one cell at one corner, and the choice of what goes into its Liberty."""

from dataclasses import dataclass, field

TIMING = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
DELAYS = ("cell_rise", "cell_fall")
ENERGY = ("rise_energy", "fall_energy")

# Side states whose delays lie further apart than this get an arc each, with its when condition
SPREAD_LIMIT = 0.05


class SelectionError(ValueError):
    pass


@dataclass
class Arc:
    related: str
    output: str
    sense: str  # "" for an arc on a clock edge
    when: str  # "" for the arc that holds whatever the side state
    tables: dict  # TIMING name -> rows over slew, each over load, in seconds
    kind: str = "combinational"  # Liberty timing_type


@dataclass
class Constraint:
    pin: str
    related: str
    kind: str  # setup_rising, hold_falling, min_pulse_width, ...
    tables: dict  # rise_constraint, fall_constraint -> rows over the pin's slew, each over the related pin's; a row for a width


@dataclass
class Power:
    related: str
    output: str  # "" for the energy of the related input's own edges, one row over its slew
    tables: dict  # rise_energy, fall_energy -> rows, in joules


@dataclass
class Model:
    cell: str
    corner: object
    inputs: list
    outputs: list
    functions: dict
    slews: tuple
    loads: tuple
    capacitance: dict = field(default_factory=dict)  # pin -> farads
    edge_capacitance: dict = field(default_factory=dict)  # pin -> (rise, fall) farads, for a pin whose edges differ
    leakage: list = field(default_factory=list)  # (levels, watts)
    arcs: list = field(default_factory=list)
    power: list = field(default_factory=list)
    runs: int = 0
    latches: list = field(default_factory=list)
    clocks: list = field(default_factory=list)
    constraints: list = field(default_factory=list)
    constraint_slews: tuple = ()
    max_capacitance: float = None  # on every output, where it is lighter than the last load

    @property
    def cell_leakage(self):
        if not self.leakage:
            raise SelectionError(f"{self.cell} has no leakage state")
        return sum(watts for _, watts in self.leakage) / len(self.leakage)


def check_shape(rows, slews, loads, what):
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise SelectionError(f"{what} is not {len(slews)} by {len(loads)}")
    if any(value is None for row in rows for value in row):
        raise SelectionError(f"{what} lacks a value")


def elementwise(tables, pick):
    first = tables[0]
    if any(len(other) != len(first) or any(len(a) != len(b) for a, b in zip(other, first)) for other in tables):
        raise SelectionError("tables of different shapes cannot be combined")
    return [[pick(table[i][j] for table in tables) for j in range(len(first[0]))] for i in range(len(first))]


def slowest(measured):
    """{table: rows}, each entry the greatest over the side states. measured is {side state: {table: rows}}."""
    if not measured:
        raise SelectionError("no side state was measured")
    return {name: elementwise([tables[name] for tables in measured.values()], max) for name in TIMING}


def average(values):
    values = list(values)
    return sum(values) / len(values)


def mean(measured, names):
    if not measured:
        raise SelectionError("no side state was measured")
    return {name: elementwise([tables[name] for tables in measured.values()], average) for name in names}


def spread(measured, names=DELAYS):
    """The largest relative difference between side states, over every entry of the named tables."""
    widest = 0.0
    for name in names:
        for i, row in enumerate(next(iter(measured.values()))[name]):
            for j in range(len(row)):
                values = [tables[name][i][j] for tables in measured.values()]
                low, high = min(values), max(values)
                if high > 0:
                    widest = max(widest, (high - low) / high)
    return widest


def arcs_for(related, output, measured, limit=SPREAD_LIMIT):
    """Timing groups for one input and output. measured is {SideState: {table: rows}}.

    Each sense gets one arc of its slowest side state; where the side states differ by more than the limit, every
    state gets its own arc with a when condition as well. An input that moves the output both ways (XOR) gets only
    the arcs with conditions, since no single sense holds."""
    senses = {}
    for state, tables in measured.items():
        if (state.related, state.output) != (related, output):
            raise SelectionError(f"side state of {state.related} to {state.output} given for {related} to {output}")
        senses.setdefault(state.sense, {})[state] = tables
    found = []
    for sense, states in senses.items():
        if len(senses) == 1:
            found.append(Arc(related, output, sense, "", slowest(states)))
        if len(senses) > 1 or (len(states) > 1 and spread(states) > limit):
            found += [Arc(related, output, sense, state.when, {name: tables[name] for name in TIMING}) for state, tables in states.items()]
    return found


def storage_arcs(related, output, kind, sides, limit=SPREAD_LIMIT):
    """The arcs and energy of a storage cell's output, from {when: {table: rows}}, where when is "" for the side
    state in functional use and a condition for one that loads the path more.

    A side state within the spread limit of the functional one (over delays and slews) joins it, each entry the
    greater; one further off gets an arc of its own with its when condition. A path that only one side state
    opens gets one arc without a condition. Energy is the mean of the side states."""
    if kind not in ("rising_edge", "falling_edge", "combinational"):
        raise SelectionError(f"{related} to {output} is of timing type {kind!r}")
    if not sides:
        raise SelectionError(f"{related} to {output}: no side state was measured")
    sense = "positive_unate" if kind == "combinational" else ""
    if len(sides) == 1:
        return [Arc(related, output, sense, "", {name: rows for name, rows in next(iter(sides.values())).items() if name in TIMING}, kind)], \
            Power(related, output, mean(sides, ENERGY))
    if "" not in sides:
        raise SelectionError(f"{related} to {output} has several side states and none in functional use")
    joined, apart = {"": sides[""]}, {}
    for when, tables in sides.items():
        if when:
            (joined if spread({"": sides[""], when: tables}, TIMING) <= limit else apart)[when] = tables
    arcs = [Arc(related, output, sense, "", slowest(joined), kind)]
    arcs += [Arc(related, output, sense, when, {name: tables[name] for name in TIMING}, kind) for when, tables in apart.items()]
    return arcs, Power(related, output, mean(sides, ENERGY))


def power_for(related, output, measured):
    return Power(related, output, mean(measured, ENERGY))


def capacitance(values):
    """Charge over swing, averaged over both edges and every level of the other inputs."""
    if not values:
        raise SelectionError("no capacitance was measured")
    return average(values)


def greatest(first, second):
    """Entry by entry, the greater of two tables of the same shape (rows of rows, or one row)."""
    if isinstance(first, list) != isinstance(second, list) or (isinstance(first, list) and len(first) != len(second)):
        raise SelectionError("constraint tables of different shapes cannot be combined")
    if isinstance(first, list):
        return [greatest(a, b) for a, b in zip(first, second)]
    return max(first, second)


def constraints_for(races, found):
    """Constraint groups from {race name: rows}: one group for each pin, related pin and timing type. Races that
    give the same table (a pulse that stores either level, say) each give their side state, and every entry is
    the greatest of them."""
    groups = {}
    for race in races:
        if race.name not in found:
            raise SelectionError(f"no value was found for {race.name}")
        group = groups.setdefault((race.pin, race.related, race.timing_type), Constraint(race.pin, race.related, race.timing_type, {}))
        rows = found[race.name]
        group.tables[race.table] = greatest(group.tables[race.table], rows) if race.table in group.tables else rows
    return list(groups.values())
