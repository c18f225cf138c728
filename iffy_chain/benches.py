"""Signoff bench decks run through our own ngspice pool, for the pulse cells' figures in reports/cells.md."""

import math
from pathlib import Path

from . import spice, tech

ROOT = Path(__file__).resolve().parent.parent

# cell -> its bench deck
DECKS = {"SYNCGEN_X1": ROOT / "benches" / "syncgen_pulse.sp"}

# printed name -> (report key, scale to SI)
FIGURES = {"t1_t0": ("t1_t0", 1e-12), "t2_t1": ("t2_t1", 1e-12), "energy": ("energy", 1e-15)}


class BenchError(RuntimeError):
    pass


def deck(path, netlist, corner, cell):
    """The deck with its title and .end taken off and the extracted cell included, as signoff runs it."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no bench deck {path}")
    lines = path.read_text().rstrip("\n").splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{path} has no title line")
    if lines[-1].strip().lower() != ".end":
        raise BenchError(f"{path} does not end with .end")
    body = [f'.include "{netlist}"', *lines[1:-1]]
    return spice.Deck(cell, corner, f"bench_{path.stem}", "\n".join(body), tuple(FIGURES))


def read(results, what):
    found = {}
    for name, (key, scale) in FIGURES.items():
        value = results[name]
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"{what} printed {name} = {value:g}")
        found[key] = value * scale
    return found


def pulse_figures(cell, netlist, corners=tuple(tech.CORNERS), root=None, jobs=None):
    """{corner: {t1_t0, t2_t1 in s, energy in J}} of the cell's bench deck on its extracted netlist."""
    if cell not in DECKS:
        raise BenchError(f"{cell} has no bench deck")
    decks = [deck(DECKS[cell], netlist, tech.corner(corner), cell) for corner in corners]
    try:
        results = spice.run_all(decks, root, jobs)
    except spice.SpiceError as error:
        raise BenchError(f"{cell} bench: {error}") from None
    return {corner: read(found, f"{cell} at {corner}") for corner, found in zip(corners, results)}
