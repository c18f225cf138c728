"""BSFF_X1's D setup and hold tables, bisected again to 1 ps at each of their four points on the extracted cell with
the characteriser's own criterion and load, against the committed Liberty within 5% or 2 ps. signoff disturbs a
constraint by 30% at one grid point, so the tables' accuracy is ours to hold."""

import pytest
from conftest import ROOT

from iffy_chain import characterise, tech
from iffy_chain.characterise import decks, recheck, sequential
from iffy_chain.circuits import get

EXTRACTED = ROOT / "build" / "extracted" / "BSFF_X1.spice"

# race -> (Liberty timing type, table)
RACES = {"setup_D_rise": ("setup_rising", "rise_constraint"), "setup_D_fall": ("setup_rising", "fall_constraint"),
         "hold_D_rise": ("hold_rising", "rise_constraint"), "hold_D_fall": ("hold_rising", "fall_constraint")}


def bisected(corner, root):
    """[(race name, D slew, CLK slew, table, bisected)] of every point of the four tables."""
    circuit = get("BSFF_X1")
    storage = sequential.scan_flop()
    races = {race.name: race for race in storage.races}
    path = ROOT / "lib" / f"iffy_{corner}.lib"
    slews = characterise.CONSTRAINT_SLEWS
    points, labels = [], []
    for name, (timing_type, kind) in RACES.items():
        for pin_slew in slews:
            for clock_slew in slews:
                table = recheck.table_value(path, "BSFF_X1", "D", "CLK", timing_type, kind, (pin_slew, clock_slew))
                points.append(recheck.Point(races[name], pin_slew, clock_slew, table))
                labels.append((name, pin_slew, clock_slew, table))
    netlist = decks.prepare(EXTRACTED, circuit, root / "netlist")
    values = recheck.bisect(netlist, circuit, tech.corner(corner), points, characterise.LOADS[0], root=root, jobs=2,
                            apart=storage.apart, span=0.015e-9)
    return [(*label, value) for label, value in zip(labels, values)]


@pytest.mark.ngspice
@pytest.mark.long
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_d_setup_and_hold_tables_lie_within_five_percent_or_two_ps_of_a_fine_bisection(tmp_path, corner):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; make cells extracts it")
    wrong = [f"{corner} {name} at D {pin * 1e12:g} ps, CLK {clock * 1e12:g} ps: table {table * 1e12:.1f} ps, "
             f"bisected {value * 1e12:.1f} ps" for name, pin, clock, table, value in bisected(corner, tmp_path)
             if recheck.miss(value, table)]
    assert not wrong, "\n".join(wrong)
