import pytest

from iffy_chain.circuits import Circuit, Device, get
from iffy_chain.layout import rowcell
from iffy_chain.layout.geometry import Rect
from iffy_chain.layout.placement import orient, place
from iffy_chain.layout.router import Board
from iffy_chain.layout.rules import row


@pytest.fixture(scope="module")
def maj3():
    return rowcell.draw(get("MAJ3_X1"))


def test_cell_is_whole_sites(maj3):
    rules = row()
    assert maj3.width % rules.site == 0 and maj3.height == rules.height


def test_every_shape_is_on_the_grid(maj3):
    for layer, rect, _ in maj3.shapes:
        assert all(value % 5 == 0 for value in (rect.x0, rect.y0, rect.x1, rect.y1)), (layer, rect)


def test_every_port_has_a_pin_and_label(maj3):
    for port in get("MAJ3_X1").ports:
        assert maj3.pins[port] and port in maj3.labels


def test_spacing_just_under_the_rule_is_refused():
    rules = row().rule
    board = Board(rules)
    board.add("Metal1", Rect(0, 0, 160, 1000), "A")
    space = rules["M1_b"]
    assert board.clear("Metal1", Rect(160 + space, 0, 320 + space, 1000), "B")
    assert not board.clear("Metal1", Rect(160 + space - 5, 0, 320 + space - 5, 1000), "B")
    assert board.clear("Metal1", Rect(160 + space - 5, 0, 320 + space - 5, 1000), "A")


def test_wide_rail_needs_the_wider_space():
    rules = row().rule
    board = Board(rules)
    board.add("Metal1", Rect(0, -220, 5000, 220), "VSS", wide=True)
    assert board.clear("Metal1", Rect(0, 220 + rules["M1_e"], 1000, 380 + rules["M1_e"]), "A")
    assert not board.clear("Metal1", Rect(0, 220 + rules["M1_b"], 1000, 380 + rules["M1_b"]), "A")


def test_cuts_of_one_net_keep_their_space():
    rules = row().rule
    board = Board(rules)
    board.add("Via1", Rect(0, 0, 190, 190), "A")
    assert not board.clear("Via1", Rect(190 + rules["V1_b"] - 5, 0, 380 + rules["V1_b"] - 5, 190), "A")


def pair(first_drain, first_source, second_drain, second_source):
    return [(Device("P1", "pmos", first_drain, "G1", first_source, 1.0), None),
            (Device("P2", "pmos", second_drain, "G2", second_source, 1.0), None)]


@pytest.mark.parametrize("devices", [pair("X", "VDD", "Y", "X"), pair("VDD", "X", "X", "Y")])
def test_orientation_shares_diffusion_in_either_order(devices):
    states = orient(devices)
    (first, _), (second, _) = devices
    left = (first.source, first.drain) if states[0][0] else (first.drain, first.source)
    right = (second.source, second.drain) if states[1][0] else (second.drain, second.source)
    assert left[1] == right[0] == "X"


def test_plan_without_every_device_fails():
    circuit = get("MAJ3_X1")
    circuit.plan = circuit.plan[:-1]
    with pytest.raises(ValueError, match="column plan"):
        circuit.check()


def test_forced_break_costs_a_slot():
    circuit = get("MAJ3_X1")
    columns = [entry for entry in circuit.plan if entry]
    circuit.plan = columns
    plain = place(circuit)
    circuit.plan = columns[:3] + [None] + columns[3:]
    broken = place(circuit)
    assert broken.slots == plain.slots + 2


def test_too_narrow_device_fails():
    devices = [Device("MP", "pmos", "Y", "A", "VDD", 0.2), Device("MN", "nmos", "Y", "A", "VSS", 0.5)]
    circuit = Circuit("NARROW", ["A"], ["Y"], devices, {"Y": "!A"}, [("MP", "MN")])
    with pytest.raises(Exception, match="narrow"):
        rowcell.draw(circuit)


@pytest.mark.xfail(strict=True, reason="listed miss in signoff/pending (iffy-chain:generator:tg_flop): "
                                       "the clock pass gates of a 20-transistor flop do not yet route")
def test_transmission_gate_flop_routes():
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).parent / "cases"))
    import tgff
    drawing = rowcell.draw(tgff.circuit().check())
    assert drawing.width % row().site == 0
