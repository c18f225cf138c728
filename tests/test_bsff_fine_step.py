"""BSFF_X1's fastest output edges and its D falling hold at typ, simulated again on the extracted cell with a longest
time step of 1 ps, against the committed Liberty within 5% or 2 ps. signoff re-simulates one grid point of each table,
so the accuracy of the other entries is ours to hold.

Each rise transition comes from the characteriser's own input sequence, cut after the measured edge, at the lightest
load of the tables on Q and SO. The hold is bisected to 1 ps with the characteriser's criterion and load."""

import dataclasses

import pytest
from conftest import ROOT

from iffy_chain import characterise, spice, tech
from iffy_chain.characterise import decks, recheck, sequential
from iffy_chain.circuits import get

EXTRACTED = ROOT / "build" / "extracted" / "BSFF_X1.spice"
LONGEST = 1e-12

# transfer -> (its step on which the output rises, the output); the related pin is the transfer's own
EDGES = {"clk": (2, "Q"), "scb": (2, "SO")}
SLEWS = (20e-12, 200e-12, 1.5e-9)


def cut(transfer, step, output):
    """The transfer up to and including its measured step, with that step's measure of output alone."""
    (measure,) = [measure for measure in transfer.measured if measure.step == step and not measure.when]
    if output not in measure.outputs:
        raise sequential.SequenceError(f"{transfer.name}: step {step} does not measure {output}")
    return dataclasses.replace(transfer, steps=transfer.steps[:step + 1], measured=(dataclasses.replace(measure, outputs=(output,)),))


def fine_transitions(corner, name, root):
    """[(slew, table, simulated)] of the transfer's rising output at the lightest load."""
    circuit = get("BSFF_X1")
    transfer = {transfer.name: transfer for transfer in sequential.scan_flop().transfers}[name]
    step, output = EDGES[name]
    short = cut(transfer, step, output)
    load = characterise.LOADS[0]
    netlist = decks.prepare(EXTRACTED, circuit, root / "netlist")
    made = [sequential.transfer_deck(netlist, circuit, tech.corner(corner), short, slew, (load,), f"{name}_fine{at}", LONGEST)
            for at, slew in enumerate(SLEWS)]
    results = spice.run_all([deck for deck, _ in made], root, jobs=1)
    path = ROOT / "lib" / f"iffy_{corner}.lib"
    found = []
    for slew, (_, times), printed in zip(SLEWS, made, results):
        edges = sequential.read_transfer(printed, short, times, (load,), tech.corner(corner).vdd)
        simulated = edges[output, "rise"][""][0]["transition"]
        found.append((slew, recheck.table_value(path, "BSFF_X1", output, transfer.related, "rising_edge", "rise_transition",
                                                (slew, load)), simulated))
    return found


@pytest.mark.ngspice
@pytest.mark.long
@pytest.mark.parametrize("name", sorted(EDGES))
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_rise_transitions_at_the_lightest_load_hold_with_a_one_ps_step(tmp_path, corner, name):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; make cells extracts it")
    output = EDGES[name][1]
    found = fine_transitions(corner, name, tmp_path)
    wrong = [f"{corner} {output} rise transition behind {name.upper()} at {slew * 1e12:g} ps: table {table * 1e12:.1f} ps, "
             f"simulated {simulated * 1e12:.1f} ps" for slew, table, simulated in found if recheck.miss(simulated, table)]
    assert not wrong, "\n".join(wrong)


@pytest.mark.ngspice
@pytest.mark.long
def test_d_falling_hold_at_typ_holds_with_a_one_ps_step(tmp_path):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; make cells extracts it")
    circuit = get("BSFF_X1")
    storage = sequential.scan_flop()
    (race,) = [race for race in storage.races if race.name == "hold_D_fall"]
    slews = (200e-12, 200e-12)
    table = recheck.table_value(ROOT / "lib" / "iffy_typ.lib", "BSFF_X1", "D", "CLK", "hold_rising", "fall_constraint", slews)
    netlist = decks.prepare(EXTRACTED, circuit, tmp_path / "netlist")
    (value,) = recheck.bisect(netlist, circuit, tech.corner("typ"), [recheck.Point(race, *slews, table)], characterise.LOADS[0],
                              root=tmp_path, jobs=1, apart=storage.apart, span=0.015e-9, longest=LONGEST)
    assert not recheck.miss(value, table), f"typ D fall hold at 200 ps and 200 ps: table {table * 1e12:.1f} ps, bisected {value * 1e12:.1f} ps"
