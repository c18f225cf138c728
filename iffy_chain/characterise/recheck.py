"""Constraints of a written Liberty bisected again on the extracted cell, to a step of 1 ps, at loads and grid points
of our choosing. signoff disturbs a constraint by 30% at one grid point, so holding the tables to 5% or 2 ps is ours."""

import math
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from ..views import liberty
from . import decks, sequential

RESOLUTION = 1e-12
SPAN = 0.2e-9  # either side of the table's value
SHARE, FLOOR = 0.05, 2e-12


class RecheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    race: sequential.Race
    pin_slew: float
    related_slew: float
    table: float  # the Liberty's value, in seconds


def steps_for(span, resolution=RESOLUTION):
    """Bisection steps that bring a bracket of twice span down to resolution or less."""
    if span <= 0 or resolution <= 0:
        raise RecheckError("a bracket and its resolution must be wider than zero")
    return max(1, math.ceil(math.log2(2 * span / resolution)))


def search(point, span=SPAN, resolution=RESOLUTION, above=False):
    """A search around the table's value. A width keeps its floor, the ramp of its own edges. With above, the table's
    value is the floor and is tried first: where it passes it is the answer, so only a need above it is bisected."""
    steps = steps_for(span, resolution)
    if above:
        floor = max(point.table, decks.ramp(point.pin_slew)) if point.race.kind == "width" else point.table
        slews = (point.pin_slew,) if point.race.kind == "width" else (point.pin_slew, point.related_slew)
        return sequential.Search(point.race, slews, point.pin_slew, point.related_slew, floor + span, floor, steps,
                                 floor, True)
    if point.race.kind == "width":
        floor = decks.ramp(point.pin_slew)
        unsafe = max(floor, point.table - span)
        return sequential.Search(point.race, (point.pin_slew,), point.pin_slew, point.related_slew,
                                 max(point.table + span, unsafe + 2 * resolution), unsafe, steps, floor, unsafe == floor)
    return sequential.Search(point.race, (point.pin_slew, point.related_slew), point.pin_slew, point.related_slew,
                             point.table + span, point.table - span, steps)


def bisect(netlist, circuit, corner, points, load, root=None, jobs=None, apart=(), span=SPAN, resolution=RESOLUTION,
           above=False, longest=sequential.PROBE_MAX_STEP):
    """The bisected value of each point, in its order, with load on every output. With above, a point whose table
    value passes gives that value (see search). longest is the probe decks' longest time step."""
    searches = [search(point, span, resolution, above) for point in points]
    name = f"recheck_{round(load * 1e15)}fF"
    rounds = sequential.rounds(netlist, circuit, corner, searches, load, name, apart, longest)
    wanted = next(rounds, None)
    while wanted is not None:
        spice.run_all(wanted, root, jobs)
        try:
            wanted = rounds.send([deck.folder(root) for deck in wanted])
        except StopIteration:
            wanted = None
    return [found.value for found in searches]


def miss(bisected, table, share=SHARE, floor=FLOOR):
    """Whether a table value lies further from the bisected one than share of it and floor both."""
    return abs(table - bisected) > max(share * abs(bisected), floor)


def cell_group(path, cell):
    path = Path(path)
    found = [group for group in liberty.read(path).all("cell") if group.names == [cell]]
    if len(found) != 1:
        raise RecheckError(f"{path} holds {len(found)} cells named {cell}")
    return found[0]


def max_capacitance(path, cell, pin):
    """The load that the Liberty allows on an output, in farads."""
    for port in cell_group(path, cell).all("pin"):
        if port.names == [pin] and "max_capacitance" in port.attributes:
            try:
                return float(port.attributes["max_capacitance"]) * liberty.CAPACITANCE
            except ValueError:
                break
    raise RecheckError(f"{path} gives no max_capacitance of {cell}/{pin}")


def table_value(path, cell, pin, related, timing_type, kind, index):
    """A table's value in seconds: a constraint at (pin slew, related slew), a width at the related slew, or a delay or
    slew at (input slew, load). Only the arc without a when condition is read."""
    for port in cell_group(path, cell).all("pin"):
        if port.names != [pin]:
            continue
        for timing in port.all("timing"):
            if (timing.attributes.get("related_pin") == related and timing.attributes.get("timing_type") == timing_type
                    and "when" not in timing.attributes):
                tables = timing.all(kind)
                if len(tables) != 1:
                    break
                if timing_type == "min_pulse_width":
                    return liberty.lookup_row(tables[0], index[0], liberty.TIME)
                second = liberty.TIME if kind.endswith("_constraint") else liberty.CAPACITANCE
                return liberty.lookup(tables[0], index[0], index[1], liberty.TIME, second)
    raise RecheckError(f"{path} gives no {kind} of {cell}/{pin} {timing_type} to {related}")
