"""Signoff bench decks run through our own ngspice pool, for the pulse cells' figures in reports/cells.md."""

import math
from pathlib import Path

from . import spice, tech

ROOT = Path(__file__).resolve().parent.parent

# cell -> its bench deck, and the other cells that the deck instantiates
DECKS = {"SYNCGEN_X1": ROOT / "benches" / "syncgen_pulse.sp"}
NEIGHBOURS = {"SYNCGEN_X1": ("BSFF_X1", "sg13g2_buf_4")}

# The clock of each case, in the order that the deck prints its figures
CASES = ("ramp", "leaf")

# printed name -> (report key, scale to SI)
FIGURES = {"t1_t0": ("t1_t0", 1e-12), "t2_t1": ("t2_t1", 1e-12), "energy": ("energy", 1e-15)}


class BenchError(RuntimeError):
    pass


def deck(path, netlists, corner, cell):
    """The deck with its title and .end taken off and the extracted cells included, as signoff runs it."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no bench deck {path}")
    lines = path.read_text().rstrip("\n").splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{path} has no title line")
    if lines[-1].strip().lower() != ".end":
        raise BenchError(f"{path} does not end with .end")
    body = [*(f'.include "{netlist}"' for netlist in netlists), *lines[1:-1]]
    return spice.Deck(cell, corner, f"bench_{path.stem}", "\n".join(body), tuple(FIGURES), len(CASES))


def read(results, what):
    """{case: {figure: value in SI}} from the values printed under each name, one for each case."""
    found = {case: {} for case in CASES}
    for name, (key, scale) in FIGURES.items():
        values = results[name]
        if len(values) != len(CASES):
            raise BenchError(f"{what} printed {len(values)} values of {name}, one for each of {', '.join(CASES)} wanted")
        for case, value in zip(CASES, values):
            if not math.isfinite(value) or value <= 0:
                raise BenchError(f"{what} printed {name} = {value:g} for the {case} case")
            found[case][key] = value * scale
    return found


def pulse_figures(cell, folder, corners=tuple(tech.CORNERS), root=None, jobs=None):
    """{corner: {case: {t1_t0, t2_t1 in s, energy in J}}} of the cell's bench deck, on the netlists in folder
    (CELL.spice for the cell and each neighbour)."""
    if cell not in DECKS:
        raise BenchError(f"{cell} has no bench deck")
    netlists = [Path(folder) / f"{name}.spice" for name in (cell, *NEIGHBOURS.get(cell, ()))]
    if missing := [str(path) for path in netlists if not path.is_file()]:
        raise BenchError(f"the {cell} bench needs {', '.join(missing)}")
    decks = [deck(DECKS[cell], netlists, tech.corner(corner), cell) for corner in corners]
    try:
        results = spice.run_all(decks, root, jobs)
    except spice.SpiceError as error:
        raise BenchError(f"{cell} bench: {error}") from None
    return {corner: read(found, f"{cell} at {corner}") for corner, found in zip(corners, results)}
