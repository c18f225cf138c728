import os
from pathlib import Path

import pytest

from iffy_chain.circuits import get
from iffy_chain.layout import rowcell
from iffy_chain.layout.board import M1, M2, Board, Channel, heights
from iffy_chain.layout.drafting import grid as maze
from iffy_chain.layout.drafting import propose
from iffy_chain.layout.drafting.channel import RouteError
from iffy_chain.layout.geometry import Rect
from iffy_chain.layout.placement import place
from iffy_chain.layout.rules import row

from test_layout import case, drafted


def two_inverters(router="grid"):
    circuit = case("twoinv")
    circuit.router = router
    return circuit


def grid_cell(name):
    circuit = get(name)
    circuit.router = "grid"
    return circuit


def grid_of(circuit):
    rules = row()
    placement = place(circuit)
    channel = Channel(rules, placement.width)
    board = Board(rules.rule)
    board.add_all(rowcell.fixed_shapes(channel, rowcell.terminals(circuit, placement, rules), rules))
    grid = maze.Grid(channel, placement, board)
    grid.gates = {}
    return grid


# heights

def test_heights_start_at_both_contact_rows_a_half_pitch_apart():
    rules = row()
    channel = Channel(rules, 4800)
    found = heights(channel)
    assert found[0] == rules.n_row and found[-1] == rules.p_row
    steps = {high - low for low, high in zip(found, found[1:])}
    half = (rules.rule["M1_a"] + rules.rule["M1_b"] + 1) // 2
    assert max(steps) <= half + 5 and all(value % 5 == 0 for value in found)


# clashes, judged by the rule at the grid's own spacing

def test_metal1_one_height_apart_clashes_and_two_heights_apart_does_not():
    grid = grid_of(two_inverters())
    ys = grid.ys
    j = 1
    assert ys[j + 2] - ys[j] == 2 * (ys[j + 1] - ys[j])
    clashes = grid.clashes(("m1", 2, j))
    assert ("m1", 2, j + 1) in clashes
    gap = ys[j + 2] - ys[j] - row().rule["M1_a"]
    assert (("m1", 2, j + 2) in clashes) == (gap < row().rule["M1_b"])


def test_clash_is_mutual_in_both_orders():
    grid = grid_of(two_inverters())
    for first, second in ((("m1", 2, 3), ("via", 3, 3)), (("via", 3, 3), ("m1", 2, 3)), (("m2", 2, 4), ("m2", 2, 6))):
        assert (second in grid.clashes(first)) == (first in grid.clashes(second))


def test_input_band_reaches_the_cell_edge_on_its_side():
    grid = grid_of(two_inverters())
    for side, edge in (("up", grid.channel.height), ("down", 0)):
        band = [shape for layer, shape in grid.shapes(("band", 1, 5, side), "A") if layer == M2 and shape.net == "<access A>"]
        assert len(band) == 1 and band[0].virtual
        assert (band[0].rect.y1 if side == "up" else band[0].rect.y0) == edge


def test_own_via_crowds_below_the_cut_spacing_and_not_at_or_beyond_it():
    grid = grid_of(two_inverters())
    rule = row().rule
    here = ("via", 4, 5)
    x, y = grid.point(here)
    gaps = {i: abs(grid.point(("via", i, 5))[0] - x) - rule["V1_a"] for i in range(1, len(grid.xs))}
    near = max(i for i, gap in gaps.items() if i > 4 and gap < rule["V1_b"])
    far = near + 1
    assert gaps[far] >= rule["V1_b"] > gaps[near]
    assert grid.crowds(here, [("via", near, 5)])
    assert not grid.crowds(here, [("via", far, 5)])
    assert grid.crowds(here, [("via", far, 5), ("spot", near, 5)])
    assert grid.crowds(here, [("spot", near, 5), ("via", far, 5)])
    assert not grid.crowds(here, [here])


def test_access_spot_or_band_is_refused_on_own_metal2_in_both_orders():
    grid = grid_of(two_inverters())
    spot, top = ("spot", 4, 5), len(grid.ys) - 1
    far = min(k for k in range(5, len(grid.xs)) if ("m2", k, 5) not in grid.clash_set(spot))
    assert grid.blocks_access(spot, [("via", 4, 5)])
    assert grid.blocks_access(spot, [("m1", 4, 5), ("m2", far - 1, 5)])
    assert grid.blocks_access(("m2", far - 1, 5), [spot])
    assert grid.blocks_access(("via", 4, 5), [("m1", 4, 5), spot])
    assert not grid.blocks_access(spot, [("m2", far, 5), ("m1", 4, 5)])
    assert not grid.blocks_access(("m2", far, 5), [spot])
    assert not grid.blocks_access(("m1", 4, 5), [spot])
    assert grid.blocks_access(("band", 4, 5, "up"), [("via", 4, 5)])
    assert grid.blocks_access(("m2", far - 1, 5), [("band", 4, 5, "down")])
    # the lane is kept clear of other nets only
    assert not grid.blocks_access(("band", 4, 5, "up"), [("m2", 4, top)])


def test_gate_poly_clashes_with_a_gate_contact_of_its_column_at_any_height():
    from test_layout import case as load
    circuit = load("passgate")
    grid = grid_of(circuit)
    rules = row()
    nets = rowcell.terminals(circuit, place(circuit), rules)
    (en,) = [t for t in nets["EN"] if t.kind == "gate" and t.reach is not None]
    (enb,) = [t for t in nets["ENB"] if t.kind == "gate" and t.reach is not None and t.x == en.x]
    i = grid.column[en.x]
    # EN's contact high up, so that its poly from the NMOS passes ENB's contact low down
    high = max(j for j, y in enumerate(grid.ys) if en.low <= y <= en.high)
    low = min(j for j, y in enumerate(grid.ys) if enb.low <= y <= enb.high)
    assert high - low > 3
    grid.gates = {(i, high): [("gate", i, high, en.reach)], (i, low): [("gate", i, low, enb.reach)]}
    assert ("gate", i, low, enb.reach) in grid.clashes(("gate", i, high, en.reach))
    assert ("gate", i, high, en.reach) in grid.clashes(("gate", i, low, enb.reach))


def test_route_is_the_same_under_two_string_hash_seeds():
    import subprocess
    import sys
    script = ("from test_maze import grid_cell; from iffy_chain.layout.drafting import propose; "
              "print(propose.draft(grid_cell('MAJ3_X1'), 'grid'))")
    found = []
    for seed in ("1", "2"):
        result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, check=True,
                                cwd=Path(__file__).parent, env={**os.environ, "PYTHONHASHSEED": seed})
        found.append(result.stdout)
    assert found[0] == found[1] and "style grid" in found[0]


# routing

def test_two_inverters_route_with_a_band_for_the_input_and_a_spot_for_the_output():
    circuit = two_inverters()
    drawing = drafted(circuit, "grid")
    assert drawing.width % row().site == 0
    assert drawing.pins["A"] and drawing.pins["Y"]


def test_maj3_needs_some_rounds_and_fails_with_one_fewer():
    circuit = grid_cell("MAJ3_X1")
    needed = None
    for rounds in range(1, 12):
        try:
            drafted(circuit, "grid", rounds=rounds)
        except RouteError:
            continue
        needed = rounds
        break
    assert needed is not None
    with pytest.raises(RouteError, match=f"no route found in {needed - 1} rounds"):
        propose.draft(circuit, "grid", rounds=needed - 1)


@pytest.mark.long
@pytest.mark.xfail(strict=True, raises=RouteError,
                   reason="listed miss in signoff/pending (iffy-chain:generator:tg_flop)")
def test_transmission_gate_flop_routes_on_the_grid():
    # a quarter of the rounds, to keep CI short: the listed run with 800 fails too
    drawing = drafted(case("tgff"), "grid", rounds=200)
    assert drawing.width % row().site == 0


def test_terminal_walled_in_by_another_net_fails():
    grid = grid_of(two_inverters())
    wall = grid.board
    x, y = grid.point(("m1", 4, 8))
    wall.add(M1, Rect(x - 900, y - 900, x + 900, y + 900), "WALL")
    job = maze.Net("X", [[("m1", 0, 0)], [("m1", 4, 8)]])
    with pytest.raises(RouteError, match="cannot reach"):
        maze.tree(grid, job, lambda resource: 0, {}, 0.5)
