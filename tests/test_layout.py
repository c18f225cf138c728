import pytest

from iffy_chain.circuits import Circuit, Device, get
from iffy_chain.layout import rowcell
from iffy_chain.layout.geometry import Rect
from iffy_chain.layout.placement import orient, place
from iffy_chain.layout import repairs
from iffy_chain.layout.geometry import merged
from iffy_chain.layout.board import M1, M2, Board, Channel, LayoutError, Shape, Terminal
from iffy_chain.layout.drafting import propose
from iffy_chain.layout.drafting.channel import SPOTS, Candidate, RouteError, access, candidates, hops, solve
from iffy_chain.layout.rules import row
from iffy_chain.tech import KitError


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


@pytest.mark.parametrize("flip", [False, True])
def test_orientation_puts_a_net_in_one_column_on_both_strips(flip):
    nmos = Device("N1", "nmos", "Y", "A", "X", 1.0) if flip else Device("N1", "nmos", "X", "A", "Y", 1.0)
    column = (Device("P1", "pmos", "Y", "A", "X", 1.0), nmos)
    (state,) = orient([column])
    pmos_ends = (column[0].source, column[0].drain) if state[0] else (column[0].drain, column[0].source)
    nmos_ends = (nmos.source, nmos.drain) if state[1] else (nmos.drain, nmos.source)
    assert pmos_ends == nmos_ends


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


def drafted(circuit, router=None, **options):
    """The circuit drawn from a drafting router's proposal, as a plan is first drawn."""
    return rowcell.draw(circuit, wiring=propose.draft(circuit, router, **options))


def case(name):
    import importlib
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).parent / "cases"))
    return importlib.import_module(name).circuit().check()


@pytest.mark.long
@pytest.mark.xfail(strict=True, raises=RouteError,
                   reason="listed miss in signoff/pending (iffy-chain:generator:tg_flop)")
def test_transmission_gate_flop_routes():
    drawing = drafted(case("tgff"), "channel")
    assert drawing.width % row().site == 0


@pytest.mark.long
@pytest.mark.xfail(strict=True, raises=RouteError,
                   reason="listed miss in signoff/pending (iffy-chain:generator:scan_flop)")
def test_scan_flop_routes_in_its_budget():
    circuit = case("scanflop")
    assert place(circuit).width <= 44 * row().site
    drawing = drafted(circuit, "channel")
    assert drawing.width <= 44 * row().site


@pytest.mark.long
@pytest.mark.xfail(strict=True, raises=RouteError,
                   reason="listed miss in signoff/pending (iffy-chain:generator:scan_jam)")
def test_scan_flop_of_pass_gate_latches_routes_in_its_budget():
    drawing = drafted(case("scanjam"), "channel")
    assert drawing.width <= 44 * row().site


def test_scan_flop_places_in_its_budget():
    circuit = case("scanflop")
    assert 40 <= len(circuit.devices) <= 50
    assert not any(column.split for column in place(circuit).columns)
    assert place(circuit).width <= 44 * row().site


def test_scan_flop_of_pass_gate_latches_places_in_its_budget():
    circuit = case("scanjam")
    assert 40 <= len(circuit.devices) <= 50
    assert place(circuit).width <= 44 * row().site


# strip sizing: a gate contact keeps Cnt.e (cut) and Gat.d (pad) from the Activ on both sides
def strips(gap):
    rules = row()
    rule = rules.rule
    need = max(rule["Cnt_e"] + rule["Cnt_a"] // 2, rule["Gat_d"] + rule["Cnt_a"] // 2 + rule["Cnt_d"])
    n_top = 1500
    return rules, need, [Rect(0, rules.n_bottom, 2000, n_top), Rect(0, n_top + 2 * need + gap, 2000, rules.p_top)], n_top


def test_gate_contact_fits_a_gap_of_exactly_twice_the_clearance():
    rules, need, activ, n_top = strips(0)
    assert rowcell.gate_range(1000, activ, rules) == (n_top + need, n_top + need)


def test_gate_contact_refused_in_a_gap_just_too_narrow():
    rules, _, activ, _ = strips(-10)
    assert rowcell.gate_range(1000, activ, rules) is None


def test_device_too_wide_for_a_gate_contact_fails():
    rules = row()
    span = (rules.p_top - rules.n_bottom) / 1000
    devices = [Device("MP", "pmos", "Y", "A", "VDD", round(span / 2, 2)), Device("MN", "nmos", "Y", "A", "VSS", round(span / 2, 2))]
    circuit = Circuit("WIDE", ["A"], ["Y"], devices, {"Y": "!A"}, [("MP", "MN")])
    with pytest.raises(LayoutError, match="no room for a gate contact"):
        rowcell.draw(circuit)


def test_lone_gate_contact_stays_on_its_own_side_of_the_device():
    rules, need, activ, n_top = strips(400)
    assert rowcell.gate_range(1000, activ[:1], rules, reach=2500, part="p") == (n_top + need, 2495)
    assert rowcell.gate_range(1000, activ[1:], rules, reach=900, part="n") == (900, activ[1].y0 - need)


# trunk heights: both contact rows are tracks, and the pitch counts from either
def test_both_contact_rows_are_tracks_on_half_the_metal_pitch():
    rules = row()
    step = (rules.rule["M1_a"] + rules.rule["M1_b"]) // 2
    assert rules.tracks[0] == rules.n_row and rules.tracks[-1] == rules.p_row
    for y in rules.tracks:
        assert (y - rules.n_row) % step == 0 or (rules.p_row - y) % step == 0


@pytest.fixture
def act_c(monkeypatch):
    """Sets Act.c to the given nanometres for the next row(), with the kit's other rules, and clears the cached row
    before and after."""
    from iffy_chain import tech
    kit_rule = tech.rule

    def set_to(value):
        monkeypatch.setattr(tech, "rule", lambda name, *rest, **keywords: value / 1000 if name == "Act_c" else kit_rule(name, *rest, **keywords))
        row.cache_clear()
        return row()

    row.cache_clear()
    yield set_to
    monkeypatch.undo()
    row.cache_clear()


@pytest.mark.parametrize("past", [0, 1])
def test_shared_extension_exactly_at_the_gate_spacing_fits_and_one_nm_more_fails(act_c, past):
    rules = row()
    inner = rules.slot - rules.rule["Gat_a"] // 2
    limit = 2 * inner - rules.rule["Gat_d"]
    assert limit > rules.rule["Act_c"]  # the kit's own Act.c leaves room
    if past:
        with pytest.raises(KitError, match="Act.c and Gat.d"):
            act_c(limit + past)
    else:
        assert act_c(limit).shared_extension == inner - rules.rule["Gat_d"]


def test_trunks_one_pitch_apart_are_clear_and_closer_are_refused():
    rules = row()
    rule = rules.rule
    channel = Channel(rules, 5000)
    board = Board(rule)
    board.add_all([channel.m1(500, 1500, 3000, 1500, "A")])
    pitch = rule["M1_a"] + rule["M1_b"]
    assert board.all_clear([channel.m1(500, 1500 + pitch, 3000, 1500 + pitch, "B")])
    assert not board.all_clear([channel.m1(500, 1500 + pitch - 5, 3000, 1500 + pitch - 5, "B")])


# Metal2 jumpers: kept at the clearance from an input pin's column
def test_jumper_clearance_is_at_least_the_plan_figure_and_follows_the_rules():
    rule = row().rule
    assert row().pin_clearance >= 360
    assert row().pin_clearance >= rule["V1_a"] // 2 + rule["M2_c1"] + rule["M2_b"]


@pytest.mark.parametrize("offset, clear", [(0, True), (-5, False)])
def test_metal2_at_the_clearance_from_a_pin_column(offset, clear):
    rules = row()
    rule = rules.rule
    channel = Channel(rules, 5000)
    board = Board(rule)
    board.add_all([channel.access_band(2000, "<access A>")])
    edge = 2000 + rules.pin_clearance + offset
    jumper = (M2, Shape(Rect(edge, 1000, edge + rule["M2_a"], 3000), "B"))
    assert board.all_clear([jumper]) is clear


def test_hops_need_two_slots_between_own_contacts_and_never_follow_one_another():
    slot = row().slot
    ends = [0, 2 * slot, 3 * slot, 6 * slot, 9 * slot]
    layers = hops(ends, ends[:4], slot)
    assert (M1, M1, M1, M1) in layers
    assert (M2, M1, M1, M1) in layers
    assert not any(layer[1] == M2 for layer in layers)  # one slot only
    assert not any(layer[3] == M2 for layer in layers)  # ends past the last contact
    assert not any(first == second == M2 for layer in layers for first, second in zip(layer, layer[1:]))


def test_a_pinned_net_takes_its_track():
    circuit = get("MAJ3_X1")
    circuit.tracks = {"B": 2.13}
    drawing = drafted(circuit, "channel")
    half = row().rule["M1_a"] // 2
    assert any(rect.y0 == 2130 - half and rect.y1 == 2130 + half and rect.width > 1000 for rect in drawing.pins["B"])


def test_a_net_pinned_onto_a_contact_row_fails():
    circuit = get("MAJ3_X1")
    circuit.tracks = {"B": row().n_row / 1000}
    with pytest.raises(RouteError):
        propose.draft(circuit, "channel")


@pytest.mark.parametrize("height, allowed", [(1140, True), (1110, False)])
def test_metal2_branch_needs_two_slots_of_length(height, allowed):
    rules = row()
    assert rules.n_row + 2 * rules.slot == 1140  # the heights below assume the kit's rule values
    channel = Channel(rules, 5000)
    terminals = [Terminal("X", "bottom", 1000, 2), Terminal("X", "gate", 2000, 5, 1000, 2500)]
    options = candidates(channel, "X", terminals, pinned=height)
    branch = ("X", M2, 1000, rules.n_row, height)
    assert any(key == branch for option in options for key, _ in option.parts) is allowed


def test_dogleg_turns_at_an_inner_column_by_at_most_three_heights():
    rules = row()
    channel = Channel(rules, 5000)
    terminals = [Terminal("X", "gate", x, x // 500, 1000, 2700) for x in (1000, 2000, 3000)]
    turns = {}
    for option in candidates(channel, "X", terminals):
        for key, _ in option.parts:
            if key[1] == "turn":
                turns.setdefault(key[2], set()).add((key[3], key[4]))
    assert set(turns) == {2000}
    heights = list(rules.tracks)
    steps = {heights.index(high) - heights.index(low) for low, high in turns[2000]}
    assert steps == {1, 2, 3}


def route(net, y, x0, x1):
    rules = row()
    channel = Channel(rules, 5000)
    return Candidate(net, y, [((net, M1, x0, x1, y), [channel.m1(x0, y, x1, y, net)])])


def test_search_finds_the_one_height_each_net_can_take():
    board = Board(row().rule)
    options = {"A": [route("A", 1500, 500, 3000), route("A", 2000, 500, 3000)],
               "B": [route("B", 1500, 1000, 4000)],
               "C": [route("C", 2000, 2000, 4000), route("C", 2500, 2000, 4000)]}
    choice = solve(board, options)
    assert {net: option.y for net, option in choice.items()} == {"A": 2000, "B": 1500, "C": 2500}


def test_search_names_the_net_that_runs_out_of_room():
    board = Board(row().rule)
    options = {"A": [route("A", 1500, 500, 3000)], "B": [route("B", 1500, 1000, 4000)]}
    with pytest.raises(RouteError, match="net [AB] ran out of room beside [AB]"):
        solve(board, options)


def test_search_stops_at_its_step_count():
    board = Board(row().rule)
    options = {net: [route(net, 1500 + 340 * k, 500, 3000) for k in range(3)] for net in "ABCD"}
    with pytest.raises(RouteError, match="in 5 search steps"):
        solve(board, options, limit=5)


def test_pin_boxed_in_by_another_net_has_no_via_spot():
    rules = row()
    rule = rules.rule
    channel = Channel(rules, 5000)
    pin = Candidate("A", 1800, [(("A", M1), [channel.m1(2000, 1800, 2200, 1800, "A")])])
    board = Board(rule)
    board.add_all([channel.m1(1500, 1800 - 260, 2700, 1800 - 260, "B"), channel.m1(1500, 1800 + 260, 2700, 1800 + 260, "B")])
    assert access(board, channel, pin) == []
    open_board = Board(rule)
    assert len(access(open_board, channel, pin)) == SPOTS


def test_notch_of_one_net_is_filled_and_one_with_another_net_in_it_fails():
    rules = row()
    board = Board(rules.rule)
    board.add(M1, Rect(0, 1000, 1000, 1160), "A")
    board.add(M1, Rect(1100, 1000, 2000, 1160), "A")
    repairs.fill_notches(board, rules, "CASE")
    assert len(merged(board.shapes("A", M1))) == 1
    blocked = Board(rules.rule)
    blocked.add(M1, Rect(0, 1000, 1000, 1160), "A")
    blocked.add(M1, Rect(1100, 1000, 2000, 1160), "A")
    blocked.add(M1, Rect(1040, 700, 1060, 1500), "B")
    with pytest.raises(LayoutError, match="cannot be filled"):
        repairs.fill_notches(blocked, rules, "CASE")


def test_island_under_the_minimum_area_grows_and_a_boxed_one_fails():
    rules = row()
    least = rules.area(M1)
    board = Board(rules.rule)
    board.add(M1, Rect(1000, 1000, 1160, 1160), "A")
    repairs.fix_areas(board, rules, "CASE")
    assert merged(board.shapes("A", M1)).area() >= least
    boxed = Board(rules.rule)
    boxed.add(M1, Rect(1000, 1000, 1160, 1160), "A")
    space = rules.rule["M1_b"]
    for rect in (Rect(1000 - space - 160, 700, 1000 - space, 1500), Rect(1160 + space, 700, 1160 + space + 160, 1500),
                 Rect(700, 1000 - space - 160, 1500, 1000 - space), Rect(700, 1160 + space, 1500, 1160 + space + 160)):
        boxed.add(M1, rect, "B")
    with pytest.raises(LayoutError, match="minimum area"):
        repairs.fix_areas(boxed, rules, "CASE")
