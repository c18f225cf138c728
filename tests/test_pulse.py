import re
import shutil

import pytest
from conftest import ROOT, close, grid

from iffy_chain import characterise, circuits, report, tech
from iffy_chain.characterise import decks, pulse, tables
from iffy_chain.views import liberty, verilog

VDD = 1.2
LOADS = (1e-15, 10e-15)
AREA = {"SYNCGEN_X1": 72.576, "MAJ3_X1": 21.7728}


@pytest.fixture
def syncgen():
    return circuits.get("SYNCGEN_X1")


def results_of(circuit, **changed):
    """Results of a pulse deck in which every copy pulses cleanly; changed sets single entries by name."""
    found = {}
    for k, _ in enumerate(LOADS):
        for output in circuit.outputs:
            word = f"{output.lower()}_{k}"
            found |= {f"cell_fall_{word}": 90e-12 + k * 1e-11, f"cell_rise_{word}": 270e-12 + k * 2e-11,
                      f"fall_transition_{word}": 20e-12, f"rise_transition_{word}": 18e-12,
                      f"before_{word}": VDD, f"after_{word}": VDD, f"bottom_{word}": 0.0, f"quiet_{word}": VDD}
    found |= {"rise_charge": -120e-15, "rise_standing": -1e-9, "fall_charge": -30e-15, "fall_standing": -1e-9}
    return found | changed


# Reading the pulse decks

def test_clean_pulse_files_each_output_and_load(syncgen):
    timeline = decks.Timeline(70e-12, decks.settle_for(LOADS))
    found, energy = pulse.read_pulse(results_of(syncgen), syncgen, timeline, LOADS, VDD)
    assert sorted(found) == ["SYNCA", "SYNCB"]
    assert found["SYNCA"]["cell_fall"] == [90e-12, close(100e-12)]
    assert found["SYNCB"]["cell_rise"] == [270e-12, close(290e-12)]
    assert set(found["SYNCA"]) == set(tables.TIMING)
    (rise_start, rise_stop), (fall_start, fall_stop) = timeline.windows()
    assert energy["rise_energy"] == close(VDD * (120e-15 - 1e-9 * (rise_stop - rise_start)) - 2 * LOADS[0] * VDD ** 2)
    assert energy["fall_energy"] == close(VDD * (30e-15 - 1e-9 * (fall_stop - fall_start)))


@pytest.mark.parametrize("moment", ["before", "after"])
@pytest.mark.parametrize("share, fails", [(1.01, True), (0.99, False)])
def test_output_just_off_its_high_rail_around_the_pulse(syncgen, moment, share, fails):
    timeline = decks.Timeline(70e-12, decks.settle_for(LOADS))
    results = results_of(syncgen, **{f"{moment}_syncb_1": VDD * (1 - decks.SETTLED * share)})
    if fails:
        with pytest.raises(decks.MeasureError, match=f"SYNCB is at .* {moment} the pulse"):
            pulse.read_pulse(results, syncgen, timeline, LOADS, VDD)
    else:
        pulse.read_pulse(results, syncgen, timeline, LOADS, VDD)


@pytest.mark.parametrize("share, fails", [(1.01, True), (0.99, False)])
def test_pulse_that_stops_just_short_of_vss(syncgen, share, fails):
    timeline = decks.Timeline(200e-12, decks.settle_for(LOADS))
    results = results_of(syncgen, bottom_synca_0=VDD * decks.SETTLED * share)
    if fails:
        with pytest.raises(decks.MeasureError, match="short of VSS"):
            pulse.read_pulse(results, syncgen, timeline, LOADS, VDD)
    else:
        pulse.read_pulse(results, syncgen, timeline, LOADS, VDD)


@pytest.mark.parametrize("share, fails", [(1.01, True), (0.99, False)])
def test_dip_on_the_falling_trigger(syncgen, share, fails):
    timeline = decks.Timeline(70e-12, decks.settle_for(LOADS))
    results = results_of(syncgen, quiet_syncb_0=VDD * (1 - decks.SETTLED * share))
    if fails:
        with pytest.raises(decks.MeasureError, match="falling CLK"):
            pulse.read_pulse(results, syncgen, timeline, LOADS, VDD)
    else:
        pulse.read_pulse(results, syncgen, timeline, LOADS, VDD)


@pytest.mark.parametrize("fall, rise, fails", [
    (270e-12, 270e-12, True), (269e-12, 270e-12, False), (0.0, 270e-12, True), (300e-12, 270e-12, True)])
def test_output_must_fall_before_it_rises_again(syncgen, fall, rise, fails):
    timeline = decks.Timeline(70e-12, decks.settle_for(LOADS))
    results = results_of(syncgen, cell_fall_synca_1=fall, cell_rise_synca_1=rise)
    if fails:
        with pytest.raises(decks.MeasureError, match="no pulse"):
            pulse.read_pulse(results, syncgen, timeline, LOADS, VDD)
    else:
        pulse.read_pulse(results, syncgen, timeline, LOADS, VDD)


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_zero_slew_of_either_edge_raises(syncgen, edge):
    timeline = decks.Timeline(70e-12, decks.settle_for(LOADS))
    with pytest.raises(decks.MeasureError, match="not a slew"):
        pulse.read_pulse(results_of(syncgen, **{f"{edge}_transition_synca_0": 0.0}), syncgen, timeline, LOADS, VDD)


def test_missing_result_raises(syncgen):
    results = results_of(syncgen)
    del results["bottom_syncb_1"]
    with pytest.raises(KeyError, match="bottom_syncb_1"):
        pulse.read_pulse(results, syncgen, decks.Timeline(70e-12), LOADS, VDD)


# Trigger capacitance

@pytest.mark.parametrize("values", [(44e-15, 7e-15), (7e-15, 44e-15)])
def test_capacitance_is_the_greater_edge_in_either_order(values):
    greater, edges = pulse.capacitance(list(values))
    assert greater == 44e-15 and edges == values


@pytest.mark.parametrize("values", [[], [44e-15], [44e-15, 7e-15, 7e-15]])
def test_capacitance_needs_exactly_one_rise_and_one_fall(values):
    with pytest.raises(pulse.PulseError, match="rising and a falling"):
        pulse.capacitance(values)


# Decks and jobs

def test_pulse_deck_loads_both_outputs_of_each_copy(syncgen, tmp_path):
    netlist = decks.prepare(ROOT / "cells" / "SYNCGEN_X1.cdl", syncgen, tmp_path)
    deck, timeline = pulse.pulse_deck(netlist, syncgen, tech.corner("typ"), 70e-12, LOADS, "probe")
    lines = deck.body.splitlines()
    assert [line for line in lines if line.startswith("cload")] == [
        "cload0_synca synca0 0 1e-15", "cload0_syncb syncb0 0 1e-15", "cload1_synca synca1 0 1e-14", "cload1_syncb syncb1 0 1e-14"]
    assert "x0 in0 synca0 syncb0 vdd0 0 SYNCGEN_X1" in lines
    assert len(deck.results) == len(LOADS) * 2 * 8 + 4
    assert timeline.settle == close(decks.settle_for(LOADS))


def test_leakage_is_taken_with_the_trigger_low_and_high(syncgen, tmp_path):
    job = characterise.plan(syncgen, tech.corner("typ"), ROOT / "cells" / "SYNCGEN_X1.cdl", root=tmp_path, loads=LOADS)
    deck = job.decks[-1]
    assert deck.name == "leakage" and deck.results == ("leakage0", "leakage1")
    assert "x1 vdd1 out1_SYNCA out1_SYNCB vdd1 0 SYNCGEN_X1" in deck.body.splitlines()


def test_pulse_cell_with_a_second_input_is_refused(syncgen, tmp_path):
    syncgen.inputs = ["CLK", "EN"]
    with pytest.raises(pulse.PulseError, match="only input"):
        characterise.plan(syncgen, tech.corner("typ"), ROOT / "cells" / "SYNCGEN_X1.cdl", root=tmp_path)


def test_trigger_that_is_no_input_is_refused(syncgen):
    syncgen.trigger = "SYNCA"
    with pytest.raises(ValueError, match="trigger"):
        syncgen.check()


def test_job_with_a_slew_or_the_leakage_unread_raises(syncgen, tmp_path):
    job = characterise.plan(syncgen, tech.corner("typ"), ROOT / "cells" / "SYNCGEN_X1.cdl", root=tmp_path,
                            loads=LOADS, pulse_slews=(20e-12, 70e-12))
    first, second, capacitance, leakage = job.readers
    first(results_of(syncgen))
    capacitance({"rise_input0": -52e-15, "rise_input_standing0": 0.0, "fall_input0": 9e-15, "fall_input_standing0": 0.0})
    with pytest.raises(characterise.CharacteriseError, match="lacks a slew"):
        characterise.finish(job)
    second(results_of(syncgen))
    with pytest.raises(characterise.CharacteriseError, match="leakage"):
        characterise.finish(job)
    leakage({"leakage0": 1.0e-9, "leakage1": 1.3e-9})
    model = characterise.finish(job)
    assert [(arc.related, arc.output, arc.sense, arc.kind) for arc in model.arcs] == [
        ("CLK", "SYNCA", "non_unate", "rising_edge"), ("CLK", "SYNCB", "non_unate", "rising_edge")]
    assert model.capacitance["CLK"] == close(52e-15 / tech.corner("typ").vdd)
    assert model.runs == 4


# Liberty, Verilog and the report

def pulse_model(corner="typ", slews=pulse.SLEWS, loads=(1e-15, 10e-15, 50e-15)):
    model = tables.Model("SYNCGEN_X1", tech.corner(corner), ["CLK"], ["SYNCA", "SYNCB"], {}, slews, loads)
    model.capacitance, model.edge_capacitance = {"CLK": 44e-15}, {"CLK": (44e-15, 7e-15)}
    model.leakage = [({"CLK": 0}, 1.0e-9), ({"CLK": 1}, 1.3e-9)]
    for output, fall, rise in (("SYNCA", 90e-12, 270e-12), ("SYNCB", 250e-12, 450e-12)):
        model.arcs.append(tables.Arc("CLK", output, "non_unate", "", {
            "cell_fall": grid(fall, slews, loads), "cell_rise": grid(rise, slews, loads),
            "fall_transition": grid(20e-12, slews, loads), "rise_transition": grid(18e-12, slews, loads)}, "rising_edge"))
    model.power.append(tables.Power("CLK", "", {"rise_energy": [120e-15 + k * 1e-15 for k in range(len(slews))],
                                                "fall_energy": [30e-15] * len(slews)}))
    return model


def test_pulse_cell_beside_a_combinational_one_keeps_its_own_slews(model, tmp_path):
    syncgen = pulse_model(slews=(20e-12, 70e-12, 200e-12))
    path = liberty.write([model, syncgen], tech.corner("typ"), AREA, tmp_path / "iffy_typ.lib")
    library = liberty.read(path)
    assert library.all("lu_table_template")[0].attributes["index_1"] == [["0.02, 0.1, 0.4"]]
    cell = [cell for cell in library.all("cell") if cell.names == ["SYNCGEN_X1"]][0]
    pins = {pin.names[0]: pin for pin in cell.all("pin")}
    clock = pins["CLK"]
    assert (clock.attributes["capacitance"], clock.attributes["rise_capacitance"], clock.attributes["fall_capacitance"]) == (
        "0.044", "0.044", "0.007")
    assert clock.attributes["max_transition"] == "0.2"
    power = clock.all("internal_power")[0]
    assert liberty.lookup_row(power.all("rise_power")[0], 70e-12, liberty.ENERGY) == close(121e-15, rel=1e-5)
    assert "function" not in pins["SYNCA"].attributes
    arc = pins["SYNCB"].all("timing")[0]
    assert (arc.attributes["timing_type"], arc.attributes["timing_sense"]) == ("rising_edge", "non_unate")
    assert liberty.lookup(arc.all("cell_fall")[0], 200e-12, 50e-15, liberty.TIME) == close(grid(250e-12, (0, 1, 2), (0, 1, 2))[2][2], rel=1e-5)


def test_pulse_cell_with_another_table_size_or_loads_raises(model, tmp_path):
    for syncgen in (pulse_model(), pulse_model(slews=(20e-12, 70e-12, 200e-12), loads=(1e-15, 10e-15, 40e-15))):
        with pytest.raises(liberty.LibertyError, match="templates"):
            liberty.write([model, syncgen], tech.corner("typ"), AREA, tmp_path / "iffy_typ.lib")


def test_verilog_pulses_after_the_tables_delays(syncgen, tmp_path):
    path = liberty.write([pulse_model()], tech.corner("typ"), AREA, tmp_path / "iffy_typ.lib")
    text = verilog.text(syncgen, path, slew=pulse.SLEWS[0], load=1e-15)
    assert "  always @(posedge CLK) begin" in text
    assert re.findall(r"(\w+) <= #([\d.]+) 1'b(\d);", text) == [
        ("SYNCA", "0.090", "0"), ("SYNCA", "0.270", "1"), ("SYNCB", "0.250", "0"), ("SYNCB", "0.450", "1")]
    assert "    (posedge CLK => (SYNCB : 1'b0)) = (0.450, 0.250);" in text.splitlines()
    assert "assign" not in text


def test_verilog_refuses_a_pulse_arc_on_another_edge(syncgen, tmp_path):
    model = pulse_model()
    model.arcs[1].kind = "combinational"
    path = liberty.write([model], tech.corner("typ"), AREA, tmp_path / "iffy_typ.lib")
    with pytest.raises(verilog.VerilogError, match="not on the rising edge"):
        verilog.text(syncgen, path)


def test_report_gives_each_output_and_the_cycle_energy(tmp_path):
    for corner in ("typ", "slow"):
        liberty.write([pulse_model(corner)], tech.corner(corner), AREA, tmp_path / f"iffy_{corner}.lib")
    bench = {corner: {case: {"t1_t0": 335e-12, "t2_t1": 225e-12, "energy": 380e-15} for case in ("ramp", "leaf")}
             for corner in ("typ", "slow")}
    text = report.text(tmp_path, ["SYNCGEN_X1"], "test", pulses={"SYNCGEN_X1": bench})
    rows = [line for line in text.splitlines() if line.startswith("| SYNCGEN_X1 |")]
    assert len(rows) == 8
    # 70 ps is the third slew and 4 fF a third of the way between the first two loads
    assert rows[0].split(" | ")[4:8] == ["SYNCA", "210.0", "630.0", "152.00"]


def test_report_refuses_a_pulse_cell_without_trigger_energy(tmp_path):
    for corner in ("typ", "slow"):
        model = pulse_model(corner)
        model.power = []
        liberty.write([model], tech.corner(corner), AREA, tmp_path / f"iffy_{corner}.lib")
    with pytest.raises(report.ReportError, match="internal_power"):
        report.text(tmp_path, ["SYNCGEN_X1"], "test")


@pytest.mark.ngspice
def test_small_characterisation_of_syncgen_on_its_cdl(tmp_path):
    netlist = tmp_path / "SYNCGEN_X1.cdl"
    shutil.copy(ROOT / "cells" / "SYNCGEN_X1.cdl", netlist)
    said = []
    models = characterise.characterise(["SYNCGEN_X1"], ["typ"], lambda name: netlist, root=tmp_path / "spice",
                                       loads=(2e-15, 20e-15), pulse_slews=(70e-12,), report=said.append)
    model = models["SYNCGEN_X1", "typ"]
    # the light load and the heavy one in decks of their own, the capacitance and the leakage
    assert re.fullmatch(r"SYNCGEN_X1 typ: 4 ngspice runs, \d+\.\d s", said[0]) and model.runs == 4
    for arc in model.arcs:
        (fall_light, fall_heavy), (rise_light, rise_heavy) = arc.tables["cell_fall"][0], arc.tables["cell_rise"][0]
        assert 0 < fall_light < fall_heavy < rise_light < rise_heavy < 2e-9, arc.output
    synca, syncb = model.arcs
    assert synca.tables["cell_rise"][0][0] < syncb.tables["cell_rise"][0][0]
    # CLK drives gates alone, so both edges carry about the same charge
    rise, fall = model.edge_capacitance["CLK"]
    assert 0 < rise < 1.2 * fall and 0 < fall < 1.2 * rise and model.capacitance["CLK"] == max(rise, fall)
    assert [levels for levels, _ in model.leakage] == [{"CLK": 0}, {"CLK": 1}]
    assert all(value > 0 for name in tables.ENERGY for value in model.power[0].tables[name])
