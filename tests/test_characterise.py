import copy
import itertools
import re
import shutil

import pytest
from conftest import CASES, ROOT, close

from iffy_chain import characterise, circuits, tech
from iffy_chain.characterise import decks, logic, tables

MAJ3 = "(A&B)|(B&C)|(C&A)"


# Functions and side states

@pytest.mark.parametrize("text, python", [
    ("(A&B)|(B&C)|(C&A)", lambda a, b, c: (a and b) or (b and c) or (c and a)),
    ("A B' + !C ^ A", lambda a, b, c: (a and not b) or ((not c) != a)),
    ("!(A*B+C)", lambda a, b, c: not ((a and b) or c)),
    ("A^B^C", lambda a, b, c: (a + b + c) % 2 == 1),
    ("(A)' | 1 & 0", lambda a, b, c: not a),
])
def test_functions_evaluate_as_liberty_reads_them(text, python):
    tree = logic.parse(text)
    for a, b, c in itertools.product((0, 1), repeat=3):
        assert logic.evaluate(tree, {"A": a, "B": b, "C": c}) == int(bool(python(a, b, c))), (text, a, b, c)


@pytest.mark.parametrize("text", ["", "A & (B", "A $ B", "A &", "(A B))"])
def test_garbled_functions_raise(text):
    with pytest.raises(logic.FunctionError):
        logic.parse(text)


def test_maj3_side_states_are_the_two_opposite_levels_and_positive():
    found = logic.side_states(MAJ3, ["A", "B", "C"], "A", "Y")
    assert [(dict(state.levels), state.sense) for state in found] == [
        ({"B": 0, "C": 1}, "positive_unate"), ({"B": 1, "C": 0}, "positive_unate")]
    assert [state.when for state in found] == ["!B&C", "B&!C"]
    assert logic.quiet_states(MAJ3, ["A", "B", "C"], "A") == [{"B": 0, "C": 0}, {"B": 1, "C": 1}]


def test_senses_of_an_inverting_and_a_binate_function():
    nand = logic.side_states("!(A&B)", ["A", "B"], "A", "Y")
    assert [(dict(state.levels), state.sense) for state in nand] == [({"B": 1}, "negative_unate")]
    assert nand[0].output_edge(1) == 0
    xor = logic.side_states("A^B", ["A", "B"], "A", "Y")
    assert sorted(state.sense for state in xor) == ["negative_unate", "positive_unate"]


def test_function_naming_a_pin_that_is_no_input_raises():
    with pytest.raises(logic.FunctionError, match="D"):
        logic.side_states("A&D", ["A", "B"], "A", "Y")


def test_verilog_expression_of_a_function():
    assert logic.verilog(logic.parse("!A&B' | 1")) == "((~A & ~B) | 1'b1)"


# Choosing what goes into Liberty

def timing(delay, slew=30e-12):
    return {"cell_rise": [[delay, delay * 2]], "rise_transition": [[slew, slew * 3]],
            "cell_fall": [[delay * 1.1, delay * 2.1]], "fall_transition": [[slew, slew * 2]]}


def states_of(function="(A&B)|(B&C)|(C&A)"):
    return logic.side_states(function, ["A", "B", "C"], "A", "Y")


def test_slowest_takes_the_greater_entry_whichever_state_comes_first():
    first, second = states_of()
    slow, fast = timing(100e-12), timing(90e-12)
    fast["cell_fall"] = [[200e-12, 1e-12]]  # fast state slower in one entry
    for order in ((first, slow, second, fast), (second, fast, first, slow)):
        chosen = tables.slowest({order[0]: order[1], order[2]: order[3]})
        assert chosen["cell_rise"] == [[100e-12, 200e-12]]
        assert chosen["cell_fall"] == [[200e-12, close(210e-12)]]


def test_slowest_of_nothing_raises():
    with pytest.raises(tables.SelectionError):
        tables.slowest({})


def test_spread_is_relative_to_the_greater_in_either_order():
    first, second = states_of()
    assert tables.spread({first: timing(100e-12), second: timing(95e-12)}) == close(0.05)
    assert tables.spread({first: timing(95e-12), second: timing(100e-12)}) == close(0.05)
    wide = timing(100e-12)
    wide["cell_fall"] = [[110e-12, 300e-12]]
    assert tables.spread({first: wide, second: timing(100e-12)}) == close(1 - 210 / 300)
    assert tables.spread({first: timing(100e-12), second: wide}) == close(1 - 210 / 300)


def arcs_at(spread):
    first, second = states_of()
    return tables.arcs_for("A", "Y", {first: timing(100e-12), second: timing(100e-12 * (1 - spread))})


def test_side_states_just_past_the_spread_limit_get_arcs_with_conditions():
    arcs = arcs_at(tables.SPREAD_LIMIT * 1.01)
    assert [arc.when for arc in arcs] == ["", "!B&C", "B&!C"]
    assert arcs[0].tables["cell_rise"] == [[100e-12, 200e-12]]
    assert arcs[2].tables["cell_rise"][0][0] < arcs[1].tables["cell_rise"][0][0]


@pytest.mark.parametrize("spread, conditional", [(0.04, False), (0.06, True)])
def test_spread_limit_is_five_percent(spread, conditional):
    arcs = arcs_at(spread)
    assert any(arc.when for arc in arcs) is conditional


def test_side_states_just_inside_the_spread_limit_share_the_slowest_arc():
    arcs = arcs_at(tables.SPREAD_LIMIT * 0.99)
    assert [(arc.when, arc.sense) for arc in arcs] == [("", "positive_unate")]
    assert arcs[0].tables["cell_rise"] == [[100e-12, 200e-12]]


def test_binate_input_gets_only_arcs_with_conditions():
    found = logic.side_states("A^B", ["A", "B"], "A", "Y")
    arcs = tables.arcs_for("A", "Y", {state: timing(100e-12) for state in found})
    assert sorted((arc.when, arc.sense) for arc in arcs) == [("!B", "positive_unate"), ("B", "negative_unate")]


def test_state_of_another_arc_is_refused():
    state = logic.side_states(MAJ3, ["A", "B", "C"], "B", "Y")[0]
    with pytest.raises(tables.SelectionError):
        tables.arcs_for("A", "Y", {state: timing(1e-10)})


def test_energy_is_the_mean_of_the_side_states():
    first, second = states_of()
    power = tables.power_for("A", "Y", {first: {"rise_energy": [[2.0]], "fall_energy": [[10.0]]},
                                        second: {"rise_energy": [[4.0]], "fall_energy": [[12.0]]}})
    assert power.tables == {"rise_energy": [[3.0]], "fall_energy": [[11.0]]}


def test_capacitance_and_cell_leakage_are_means(model):
    assert tables.capacitance([2e-15, 4e-15]) == close(3e-15)
    assert model.cell_leakage == close(135e-12)
    with pytest.raises(tables.SelectionError):
        tables.capacitance([])
    model.leakage = []
    with pytest.raises(tables.SelectionError):
        _ = model.cell_leakage


def test_table_of_the_wrong_shape_raises():
    with pytest.raises(tables.SelectionError):
        tables.check_shape([[1.0, 2.0]], (1e-12,), (1e-15, 2e-15, 3e-15), "cell_rise")
    with pytest.raises(tables.SelectionError):
        tables.elementwise([[[1.0]], [[1.0, 2.0]]], max)


# The input edge

def crossing(points, volts):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 < volts <= v1:
            return t0 + (volts - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError("no crossing")


def test_input_ramp_meets_the_slew_between_thresholds_and_the_delay_threshold_on_time():
    vdd, slew = 1.2, 200e-12
    timeline = decks.Timeline(slew)
    words = timeline.source(vdd)[4:-1].split()
    points = [(float(time), float(volts)) for time, volts in zip(words[::2], words[1::2])][:3]
    assert crossing(points, 0.8 * vdd) - crossing(points, 0.2 * vdd) == close(slew)
    assert crossing(points, 0.5 * vdd) == close(timeline.rise)
    assert timeline.fall - timeline.rise > timeline.length + timeline.settle * 0.99


def test_falling_ramp_has_ended_and_settled_by_the_last_time_at_the_largest_slew():
    from iffy_chain import characterise
    timeline = decks.Timeline(characterise.SLEWS[-1])
    assert timeline.last == close(timeline.fall + timeline.length / 2 + timeline.settle)
    assert timeline.windows()[1][1] - timeline.windows()[1][0] > timeline.length


# Reading measurements

VDD = 1.2
LOADS = (1e-15, 10e-15)


def measured(state, settled=(VDD, 0.0), slew=50e-12):
    results = {}
    for k, _ in enumerate(LOADS):
        for word, level in zip(("rise", "fall"), settled):
            results |= {f"cell_{word}{k}": 100e-12 + k * 1e-11, f"{word}_transition{k}": slew, f"{word}_charge{k}": -20e-15,
                        f"{word}_standing{k}": -1e-9, f"{word}_settled{k}": level}
    return results


@pytest.mark.parametrize("word, rail", [("rise", VDD), ("fall", 0.0)])
def test_output_just_short_of_settled_raises_and_just_settled_passes(word, rail):
    state, timeline = states_of()[0], decks.Timeline(50e-12)
    away = (-1 if rail else 1) * decks.SETTLED * VDD
    for share, fails in ((1.01, True), (0.99, False)):
        levels = {"rise": VDD, "fall": 0.0} | {word: rail + away * share}
        results = measured(state, (levels["rise"], levels["fall"]))
        if fails:
            with pytest.raises(decks.MeasureError, match="settle"):
                decks.read_timing(results, state, timeline, LOADS, VDD)
        else:
            assert len(decks.read_timing(results, state, timeline, LOADS, VDD)) == len(LOADS)


def test_zero_slew_raises():
    state = states_of()[0]
    with pytest.raises(decks.MeasureError, match="not a slew"):
        decks.read_timing(measured(state, slew=0.0), state, decks.Timeline(50e-12), LOADS, VDD)


def test_energy_takes_out_standing_current_and_the_load_on_the_rising_output():
    state, timeline = states_of()[0], decks.Timeline(50e-12)
    rows = decks.read_timing(measured(state), state, timeline, LOADS, VDD)
    (rise_start, rise_stop), (fall_start, fall_stop) = timeline.windows()
    for row, load in zip(rows, LOADS):
        assert row["rise_energy"] == close(VDD * (20e-15 - 1e-9 * (rise_stop - rise_start)) - load * VDD ** 2)
        assert row["fall_energy"] == close(VDD * (20e-15 - 1e-9 * (fall_stop - fall_start)))


def test_inverting_arc_files_its_first_window_as_the_output_fall():
    state, timeline = logic.side_states("!(A&B)", ["A", "B"], "A", "Y")[0], decks.Timeline(50e-12)
    rows = decks.read_timing(measured(state), state, timeline, LOADS, VDD)
    (first, first_end), _ = timeline.windows()
    assert rows[0]["fall_energy"] == close(VDD * (20e-15 - 1e-9 * (first_end - first)))


def test_capacitance_is_charge_over_swing_and_no_charge_raises():
    timeline, cases = decks.Timeline(decks.QUICK_SLEW), [("A", {"B": 0})]
    results = {"rise_input0": -6e-15, "rise_input_standing0": 0.0, "fall_input0": 6e-15, "fall_input_standing0": 0.0}
    assert decks.read_capacitance(results, timeline, cases, VDD) == {"A": [close(5e-15)] * 2}
    results["fall_input0"] = 0.0
    with pytest.raises(decks.MeasureError, match="no charge"):
        decks.read_capacitance(results, timeline, cases, VDD)


def test_capacitance_takes_the_standing_current_out_of_the_charge():
    """A 5 fF input (6 fC at 1.2 V) that also draws a steady 1 uA while high and gives back 0.5 uA while low,
    about 1.6 fC and 0.8 fC over the two windows. Adding the standing charge instead of taking it out would read
    7.7 fF and 6.3 fF, far outside the float tolerance of close()."""
    timeline, cases = decks.Timeline(decks.QUICK_SLEW), [("A", {"B": 0})]
    (rise_start, rise_stop), (fall_start, fall_stop) = timeline.windows()
    results = {"rise_input0": -6e-15 - 1e-6 * (rise_stop - rise_start), "rise_input_standing0": -1e-6,
               "fall_input0": 6e-15 + 0.5e-6 * (fall_stop - fall_start), "fall_input_standing0": 0.5e-6}
    assert decks.read_capacitance(results, timeline, cases, VDD) == {"A": [close(5e-15)] * 2}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_capacitance_of_the_reversed_sign_raises(edge):
    timeline, cases = decks.Timeline(decks.QUICK_SLEW), [("A", {"B": 0})]
    results = {"rise_input0": -6e-15, "rise_input_standing0": 0.0, "fall_input0": 6e-15, "fall_input_standing0": 0.0}
    results[f"{edge}_input0"] *= -1
    with pytest.raises(decks.MeasureError, match="wrong sign"):
        decks.read_capacitance(results, timeline, cases, VDD)


def test_leakage_of_no_power_raises():
    vectors = logic.states(["A"])
    assert decks.read_leakage({"leakage0": 1e-10, "leakage1": 2e-10}, vectors)[1] == ({"A": 1}, 2e-10)
    with pytest.raises(decks.MeasureError, match="A"):
        decks.read_leakage({"leakage0": 1e-10, "leakage1": 0.0}, vectors)


# Netlists

def test_missing_netlist_raises(tmp_path):
    with pytest.raises(decks.NetlistError, match="not found"):
        characterise.plan(circuits.get("MAJ3_X1"), tech.corner("typ"), tmp_path / "MAJ3_X1.spice", root=tmp_path)


def test_netlist_without_the_cell_raises(tmp_path):
    with pytest.raises(decks.NetlistError, match="no .subckt MAJ3_X1"):
        decks.prepare(CASES / "other_cell.spice", circuits.get("MAJ3_X1"), tmp_path)


def test_netlist_with_other_ports_raises(tmp_path):
    with pytest.raises(decks.NetlistError, match="ports"):
        decks.prepare(CASES / "maj3_wrong_ports.spice", circuits.get("MAJ3_X1"), tmp_path)


def test_cdl_devices_become_subcircuit_calls_and_ports_keep_the_netlist_order(tmp_path):
    netlist = decks.prepare(CASES / "maj3_reordered.spice", circuits.get("MAJ3_X1"), tmp_path)
    assert netlist.ports == ("VDD", "VSS", "Y", "C", "B", "A")
    lines = netlist.path.read_text().splitlines()
    assert "XMP0 PX A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1" in lines
    assert "XMP5 Y YN VDD VDD sg13_lv_pmos w=1120.00n l=130.00n ng=1 m=1" in lines
    assert "Cw0 Y VSS 0.5f" in lines
    nodes = {"A": "in0", "B": "high", "C": "0", "Y": "out0", "VDD": "vdd0", "VSS": "0"}
    assert decks.instance(netlist, 0, nodes) == "x0 vdd0 0 out0 0 high in0 MAJ3_X1"


def test_timing_deck_has_a_copy_and_a_supply_for_each_load(tmp_path):
    circuit, corner = circuits.get("MAJ3_X1"), tech.corner("typ")
    netlist = decks.prepare(ROOT / "cells" / "MAJ3_X1.cdl", circuit, tmp_path)
    deck, timeline = decks.timing_deck(netlist, circuit, corner, states_of()[1], 70e-12, LOADS, "probe")
    lines = deck.body.splitlines()
    assert [line for line in lines if line.startswith("cload")] == ["cload0 out0 0 1e-15", "cload1 out1 0 1e-14"]
    assert sum(line.startswith("vdd") for line in lines) == len(LOADS)
    assert "x0 in0 high 0 out0 vdd0 0 MAJ3_X1" in lines
    assert len(deck.results) == len(LOADS) * 10
    assert timeline.settle == close(decks.settle_for(LOADS))


def test_leakage_deck_feeds_inputs_at_one_from_the_copy_supply(tmp_path):
    circuit = circuits.get("MAJ3_X1")
    netlist = decks.prepare(ROOT / "cells" / "MAJ3_X1.cdl", circuit, tmp_path)
    deck, vectors = decks.leakage_deck(netlist, circuit, tech.corner("slow"), "leakage")
    lines = deck.body.splitlines()
    assert len(vectors) == 8 and deck.results == tuple(f"leakage{k}" for k in range(8))
    assert vectors[3] == {"A": 0, "B": 1, "C": 1} and "x3 0 vdd3 vdd3 out3_Y vdd3 0 MAJ3_X1" in lines
    assert "let leakage3 = -1.08 * i(vdd3)" in lines


def test_cells_that_store_are_refused(tmp_path):
    circuit = circuits.get("MAJ3_X1")
    circuit.storage = ["PH1"]
    with pytest.raises(characterise.CharacteriseError, match="stores"):
        characterise.plan(circuit, tech.corner("typ"), ROOT / "cells" / "MAJ3_X1.cdl", root=tmp_path)


def test_characterised_model_without_capacitance_raises(tmp_path):
    job = characterise.plan(circuits.get("MAJ3_X1"), tech.corner("typ"), ROOT / "cells" / "MAJ3_X1.cdl", root=tmp_path,
                            slews=(50e-12,), loads=(2e-15,))
    for states in job.measured.values():
        for rows in states.values():
            rows |= {name: [[1e-10]] for name in (*tables.TIMING, *tables.ENERGY)}
    with pytest.raises(characterise.CharacteriseError, match="capacitance"):
        characterise.finish(job)


def test_build_needs_typ_and_the_callables(tmp_path):
    with pytest.raises(characterise.CharacteriseError):
        characterise.build(["MAJ3_X1"], ("typ",), netlist_for=None, area_for=lambda name: 1.0, root=tmp_path)
    with pytest.raises(characterise.CharacteriseError, match="typ"):
        characterise.build(["MAJ3_X1"], ("slow",), netlist_for=lambda name: tmp_path, area_for=lambda name: 1.0, root=tmp_path)


def test_build_writes_the_verilog_delays_from_the_typ_library(model, tmp_path, monkeypatch):
    """The slow model has every table doubled, so a Verilog view taken from any library but the typ one shows other
    delays. The slow corner is listed first, so the typ library is not simply the last one written."""
    from iffy_chain.views import verilog
    slow = copy.deepcopy(model)
    slow.corner = tech.corner("slow")
    for arc in slow.arcs:
        arc.tables = {name: [[value * 2 for value in row] for row in rows] for name, rows in arc.tables.items()}
    models = {("MAJ3_X1", "typ"): model, ("MAJ3_X1", "slow"): slow}
    monkeypatch.setattr(characterise, "characterise", lambda cells, corners, *rest: {key: models[key] for key in models if key[1] in corners})
    written = characterise.build(["MAJ3_X1"], ("slow", "typ"), netlist_for=lambda name: tmp_path, area_for=lambda name: 21.7728,
                                 root=tmp_path, lib_folder=tmp_path / "lib", verilog_folder=tmp_path / "verilog", report=lambda line: None)
    assert [path.name for path in written] == ["iffy_slow.lib", "iffy_typ.lib", "MAJ3_X1.v"]
    text = (tmp_path / "verilog" / "MAJ3_X1.v").read_text()
    assert "are from iffy_typ at" in text
    assert text == verilog.text(circuits.get("MAJ3_X1"), tmp_path / "lib" / "iffy_typ.lib")
    assert text != verilog.text(circuits.get("MAJ3_X1"), tmp_path / "lib" / "iffy_slow.lib")


@pytest.mark.ngspice
def test_small_characterisation_of_maj3_on_its_cdl(tmp_path):
    netlist = tmp_path / "MAJ3_X1.cdl"
    shutil.copy(ROOT / "cells" / "MAJ3_X1.cdl", netlist)
    said = []
    models = characterise.characterise(["MAJ3_X1"], ["typ"], lambda name: netlist, root=tmp_path / "spice",
                                       slews=(70e-12,), loads=(2e-15, 20e-15), report=said.append)
    model = models["MAJ3_X1", "typ"]
    # each input in two side states, with the light load and the heavy one in decks of their own
    assert re.fullmatch(r"MAJ3_X1 typ: 14 ngspice runs, \d+\.\d s", said[0]) and model.runs == 3 * 2 * 2 + 2
    for arc in model.arcs:
        for name in tables.TIMING:
            light, heavy = arc.tables[name][0]
            assert 0 < light < heavy < 1e-9, (arc.related, arc.when, name)
    for power in model.power:
        assert all(value > 0 for name in tables.ENERGY for value in power.tables[name][0])
    assert all(1e-15 < farads < 10e-15 for farads in model.capacitance.values())
    assert model.capacitance["C"] < model.capacitance["A"]
    assert len(model.leakage) == 8 and all(0 < watts < 1e-9 for _, watts in model.leakage)
