import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from iffy_chain import spice, tech  # noqa: E402
from iffy_chain.characterise import logic, tables  # noqa: E402

CASES = Path(__file__).parent / "cases"


def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice with the kit's models (a few seconds each)")
    config.addinivalue_line("markers", "tools: runs OpenSTA, Yosys or Icarus Verilog")
    config.addinivalue_line("markers", "long: takes half a minute or more, and starts first")


def pytest_collection_modifyitems(items):
    """Long tests first, so that each parallel process takes one of them at the start."""
    items.sort(key=lambda item: item.get_closest_marker("long") is None)


def close(value, rel=1e-6):
    """pytest.approx with no absolute slack, which would swallow femtojoules and picowatts whole."""
    return pytest.approx(value, rel=rel, abs=0)


def ngspice(folder, deck="bench.sp", refuse=r"(?im)^error", timeout=300):
    """ngspice -b on a deck of the tests' own, with the kit's OSDI models and one thread; the text it printed."""
    init = ["set num_threads=1", "set numdgt=10", *(f"osdi {path}" for path in sorted(tech.kit_path("libs.tech", "ngspice", "osdi").glob("*.osdi")))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=timeout,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    said = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(refuse, said), said
    return said


def bench_on_schematic(folder, deck, cells, corner="typ", timeout=600, kit=False):
    """A signoff bench deck run on committed schematics (a cell's name or a list of them), with the header and cells
    that signoff would add; with kit, the kit's cells from its own netlist."""
    folder.mkdir(parents=True)
    cells = [cells] if isinstance(cells, str) else list(cells)
    text = "".join(re.sub(r"(?m)^M", "XM", (ROOT / "cells" / f"{cell}.cdl").read_text()) for cell in cells)
    (folder / "cells.spice").write_text(text)
    lines = deck.splitlines()
    header = [*spice.header(tech.corner(corner)), ".include cells.spice",
              *([f'.include "{tech.stdcell("spice", "sg13g2_stdcell.spice")}"'] if kit else [])]
    (folder / "run.sp").write_text("\n".join([lines[0], *header, *lines[1:]]) + "\n")
    return ngspice(folder, "run.sp", timeout=timeout)


def ramp_wave(start, cross, end, rising=True, step=2e-12, length=40e-12, vdd=1.2):
    """Times and volts of an output that crosses half VDD at cross with a straight edge of the given length."""
    times, volts, time = [], [], start
    while time <= end:
        share = min(1.0, max(0.0, (time - cross) / length + 0.5))
        times.append(time)
        volts.append(vdd * (share if rising else 1 - share))
        time += step
    return times, volts


def grid(base, slews, loads, step=1.0):
    """Rows that grow with slew and load, so that every entry differs."""
    return [[base * (1 + i * 0.5 + j * step) for j in range(len(loads))] for i in range(len(slews))]


@pytest.fixture(scope="session")
def maj3():
    """MAJ3_X1 drawn from its plan once in each pytest process; a test that edits a drawing draws its own."""
    from iffy_chain.circuits import get
    from iffy_chain.layout import rowcell
    return rowcell.draw(get("MAJ3_X1"))


@pytest.fixture
def model():
    """A characterised MAJ3_X1 at typ made of invented figures, for the writers."""
    slews, loads = (20e-12, 100e-12, 400e-12), (1e-15, 10e-15, 50e-15)
    corner = tech.corner("typ")
    result = tables.Model("MAJ3_X1", corner, ["A", "B", "C"], ["Y"], {"Y": "(A&B)|(B&C)|(C&A)"}, slews, loads)
    result.capacitance = {"A": 4.4e-15, "B": 4.5e-15, "C": 2.3e-15}
    result.leakage = [(levels, 100e-12 + 10e-12 * k) for k, levels in enumerate(logic.states(["A", "B", "C"]))]
    for related in ("A", "B", "C"):
        result.arcs.append(tables.Arc(related, "Y", "positive_unate", "", {
            "cell_rise": grid(100e-12, slews, loads), "rise_transition": grid(40e-12, slews, loads),
            "cell_fall": grid(120e-12, slews, loads), "fall_transition": grid(35e-12, slews, loads)}))
        result.power.append(tables.Power(related, "Y", {"rise_energy": grid(3e-15, slews, loads, 0.01),
                                                        "fall_energy": grid(13e-15, slews, loads, 0.01)}))
    return result
