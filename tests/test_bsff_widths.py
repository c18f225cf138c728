"""BSFF_X1's minimum pulse widths of CLK, UPDATE and SCB, bisected again to 1 ps on the extracted cell with the
characteriser's own criterion, against the committed Liberty. min_pulse_width has no load index, so each width must
hold, to 5% or 2 ps, at the lightest load and at the heaviest that the Liberty allows on Q and SO, and lie within 5% or
2 ps of the width needed at the heaviest. signoff judges a width at one grid point and leaves max_capacitance to us.
At the lightest load only a need above the table's value is bisected: the table's value is tried first and, where it
stores, taken as the answer."""

import pytest
from conftest import ROOT

from iffy_chain import tech
from iffy_chain.characterise import decks, recheck, sequential
from iffy_chain.circuits import get
from iffy_chain.views import liberty

EXTRACTED = ROOT / "build" / "extracted" / "BSFF_X1.spice"

# the races of each pin, one for each level that its pulse can store
PINS = {"CLK": ("width_CLK_high_Q1", "width_CLK_high_Q0"), "UPDATE": ("width_UPDATE_Q1", "width_UPDATE_Q0"),
        "SCB": ("width_SCB_SO1", "width_SCB_SO0")}


def width_slews(path):
    cell = recheck.cell_group(path, "BSFF_X1")
    for port in cell.all("pin"):
        for timing in port.all("timing"):
            if timing.attributes.get("timing_type") == "min_pulse_width":
                return [value * liberty.TIME for value in liberty.numbers(timing.all("rise_constraint")[0].attributes["index_1"][0])]
    raise recheck.RecheckError(f"{path} has no min_pulse_width of BSFF_X1")


def loads_of(path):
    """(the lightest load of the delay tables, the heaviest that the Liberty allows on both outputs)."""
    cell = recheck.cell_group(path, "BSFF_X1")
    tables = [table for port in cell.all("pin") for timing in port.all("timing") for table in timing.all("cell_rise")]
    if not tables:
        raise recheck.RecheckError(f"{path} has no delay table of BSFF_X1")
    lightest = min(liberty.numbers(tables[0].attributes["index_2"][0])) * liberty.CAPACITANCE
    return lightest, min(recheck.max_capacitance(path, "BSFF_X1", pin) for pin in ("Q", "SO"))


def bisected(corner, pin, load, slews, root, above):
    circuit = get("BSFF_X1")
    storage = sequential.scan_flop()
    races = {race.name: race for race in storage.races}
    path = ROOT / "lib" / f"iffy_{corner}.lib"
    points, labels = [], []
    for slew in slews:
        table = recheck.table_value(path, "BSFF_X1", pin, pin, "min_pulse_width", "rise_constraint", (slew,))
        for name in PINS[pin]:
            points.append(recheck.Point(races[name], slew, slew, table))
            labels.append((pin, slew, table))
    netlist = decks.prepare(EXTRACTED, circuit, root / "netlist")
    values = recheck.bisect(netlist, circuit, tech.corner(corner), points, load, root=root, jobs=1, apart=storage.apart,
                            span=0.05e-9, above=above)
    found = {}
    for (pin, slew, table), value in zip(labels, values):
        found.setdefault((pin, slew), [table, []])[1].append(value)
    return {key: (table, max(values)) for key, (table, values) in found.items()}


@pytest.mark.ngspice
@pytest.mark.long
@pytest.mark.parametrize("load_name", ["lightest", "heaviest"])
@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("pin", sorted(PINS))
def test_widths_of_clk_update_and_scb_hold_at_every_load_that_the_liberty_allows(tmp_path, pin, corner, load_name):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; make cells extracts it")
    path = ROOT / "lib" / f"iffy_{corner}.lib"
    lightest, heaviest = loads_of(path)
    load = heaviest if load_name == "heaviest" else lightest
    found = bisected(corner, pin, load, width_slews(path), tmp_path, above=load_name == "lightest")
    wrong = []
    for (pin, slew), (table, needed) in found.items():
        where = f"{corner} {pin} at {slew * 1e12:g} ps and {load * 1e15:g} fF: table {table * 1e12:.1f} ps, needed {needed * 1e12:.1f} ps"
        if table < needed and recheck.miss(needed, table):
            wrong.append(f"{where}, so the width does not hold")
        elif load == heaviest and recheck.miss(needed, table):
            wrong.append(f"{where}, outside 5% or 2 ps")
    assert not wrong, "\n".join(wrong)
