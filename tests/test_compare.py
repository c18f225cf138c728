import json
import math
from pathlib import Path

import pytest
from conftest import CASES, ROOT, close, ramp_wave

from iffy_chain import benches, circuits, cli, compare, report, spice, tech
from iffy_chain.characterise import decks, sequential
from iffy_chain.views import liberty

VDD = 1.2


# Area and transistors

def test_area_is_the_size_of_the_macro():
    assert compare.lef_area(CASES / "compare_macros.lef", "FLOP_X1") == close(4.8 * 3.78)
    assert compare.lef_area(CASES / "compare_macros.lef", "NEXT_X1") == close(9.6 * 3.78)


def test_area_of_the_kit_flop_comes_from_the_kit_lef():
    assert compare.lef_area(tech.stdcell("lef", "sg13g2_stdcell.lef"), compare.KIT) == close(16.8 * 3.78)


def test_a_macro_without_size_fails_rather_than_taking_the_next_one():
    with pytest.raises(compare.CompareError, match="NOSIZE_X1 has no SIZE"):
        compare.lef_area(CASES / "compare_macros.lef", "NOSIZE_X1")


def test_a_garbled_size_fails():
    with pytest.raises(compare.CompareError, match="cannot read the SIZE"):
        compare.lef_area(CASES / "compare_macros.lef", "BADSIZE_X1")


def test_a_missing_lef_or_macro_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="LEF not found"):
        compare.lef_area(tmp_path / "none.lef", "FLOP_X1")
    with pytest.raises(compare.CompareError, match="no macro NOPE_X1"):
        compare.lef_area(CASES / "compare_macros.lef", "NOPE_X1")


def test_transistors_are_the_device_lines_of_the_subckt():
    assert compare.transistors(CASES / "compare_flop.spice", "FLOP_X1") == 4


def test_a_missing_netlist_subckt_or_transistor_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="netlist not found"):
        compare.transistors(tmp_path / "none.spice", "FLOP_X1")
    with pytest.raises(compare.CompareError, match="no .subckt NOPE_X1"):
        compare.transistors(CASES / "compare_flop.spice", "NOPE_X1")
    with pytest.raises(compare.CompareError, match="holds no transistor"):
        compare.transistors(CASES / "compare_flop.spice", "EMPTY_X1")


# Clock to Q and energy per cycle, from invented results

def cycle_results(**changes):
    """What the cycle deck prints for a flop whose Q settles at its rails, at typ."""
    found = {"charge_low": -80e-15, "charge_high": -72e-15, "charge_changing": -120e-15,
             "q_low_start": 0.001, "q_low_stop": 0.001, "q_high_start": 1.199, "q_high_stop": 1.199,
             "q_changing_start": 0.001, "q_changing_stop": 0.001,
             "clock_q_rise": 250e-12, "clock_q_fall": 260e-12,
             "q_rise_before": 0.001, "q_rise_after": 1.199, "q_fall_before": 1.199, "q_fall_after": 0.001}
    return found | changes


def test_cycle_figures_of_invented_results():
    found = compare.read_cycles(cycle_results(), VDD)
    assert found["clock_to_q"] == {"rise": 250e-12, "fall": 260e-12}
    assert found["held"]["low"] == close(VDD * 80e-15 / compare.CYCLES)
    assert found["energy"]["0"] == close(VDD * 76e-15 / compare.CYCLES)
    assert found["energy"]["0.5"] == close(VDD * 120e-15 / compare.CYCLES)


@pytest.mark.parametrize("name, level", [("q_low_start", 0), ("q_high_stop", 1), ("q_changing_stop", 0), ("q_rise_before", 0),
                                         ("q_rise_after", 1), ("q_fall_before", 1), ("q_fall_after", 0)])
def test_q_just_past_the_settled_limit_fails_and_just_inside_passes(name, level):
    toward = -1 if level else 1
    for share, passes in ((1.02, False), (0.98, True)):
        results = cycle_results(**{name: level * VDD + toward * decks.SETTLED * VDD * share})
        if passes:
            compare.read_cycles(results, VDD)
        else:
            with pytest.raises(compare.CompareError, match="more than 2% of VDD"):
                compare.read_cycles(results, VDD)


@pytest.mark.parametrize("name", ["clock_q_rise", "clock_q_fall"])
def test_a_clock_to_q_that_is_not_positive_fails(name):
    with pytest.raises(compare.CompareError, match="before CLK"):
        compare.read_cycles(cycle_results(**{name: -1e-12}), VDD)


@pytest.mark.parametrize("name", ["charge_low", "charge_high", "charge_changing"])
def test_a_copy_whose_supply_delivers_no_energy_fails(name):
    with pytest.raises(compare.CompareError, match="delivers no energy"):
        compare.read_cycles(cycle_results(**{name: 0.0}), VDD)


@pytest.mark.parametrize("garbled", [None, "2.5e-10x", math.nan, True])
@pytest.mark.parametrize("name", ["clock_q_rise", "charge_changing", "q_high_start"])
def test_a_missing_or_unreadable_value_fails(name, garbled):
    results = cycle_results()
    if garbled is None:
        del results[name]
    else:
        results[name] = garbled
    with pytest.raises(compare.CompareError, match=name):
        compare.read_cycles(results, VDD)


def flop_netlist():
    flop = compare.flops()[compare.OURS]
    return flop, decks.Netlist(Path("BSFF_X1.spice"), flop.name, flop.ports)


def test_an_unreadable_number_in_the_ngspice_output_fails():
    flop, netlist = flop_netlist()
    deck = compare.cycle_deck(netlist, flop, tech.corner("typ"))
    lines = [f"{name}            =  {value:.6e}" for name, value in cycle_results().items()]
    assert spice.parse("\n".join(lines), deck.results)["clock_q_rise"] == 250e-12
    garbled = [line.replace("2.500000e-10", "2.5O0000e-10") for line in lines]
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.parse("\n".join(garbled), deck.results)
    with pytest.raises(spice.SpiceError, match="no value for clock_q_fall"):
        spice.parse("\n".join(line for line in lines if not line.startswith("clock_q_fall")), deck.results)


def test_the_window_holds_whole_d_patterns_with_both_q_edges():
    cycles = compare.Cycles()
    assert cycles.window == (pytest.approx(7.5e-9), pytest.approx(23.5e-9))
    assert cycles.edges == {"rise": 2, "fall": 4}
    assert [cycles.data(k) for k in range(8)] == [0, 0, 1, 1, 0, 0, 1, 1]
    flop, netlist = flop_netlist()
    with pytest.raises(compare.CompareError, match="no whole number"):
        compare.cycle_deck(netlist, flop, tech.corner("typ"), compare.Cycles(cycles=6))
    with pytest.raises(compare.CompareError, match="rising and a falling Q"):
        compare.Cycles(cycles=1).edges


def test_the_tied_inputs_are_those_of_functional_use():
    flops = compare.flops()
    assert flops[compare.OURS].ties == {"SI": 0, "SCA": 0, "SCB": 0, "CAPTURE": 0, "UPDATE": 0}
    assert flops[compare.KIT].ties == {"RESET_B": 1, "SCD": 0, "SCE": 0}
    assert flops[compare.OURS].ports == tuple(circuits.get(compare.OURS).ports)


# Setup and hold criterion

def test_push_out_just_past_the_limit_fails_and_just_inside_passes():
    clock, reference = 1e-9, 250e-12
    for share, passes in ((1 + sequential.PUSH_OUT * 1.02, False), (1 + sequential.PUSH_OUT * 0.98, True)):
        times, volts = ramp_wave(0.8e-9, clock + reference * share, 3e-9)
        verdict = compare.judge(times, volts, VDD, 1, clock, 0.9e-9, reference)
        assert verdict.passed is passes, verdict.reason
        assert verdict.delay == pytest.approx(reference * share, abs=1e-13)


@pytest.mark.parametrize("expected", [0, 1])
def test_q_ending_just_past_the_wrong_level_limit_fails_and_just_inside_passes(expected):
    for share, passes in ((1.02, False), (0.98, True)):
        times, volts = ramp_wave(0.8e-9, 1.25e-9, 3e-9, rising=bool(expected))
        volts[-1] = expected * VDD + (1 if expected == 0 else -1) * sequential.WRONG * VDD * share
        assert compare.judge(times, volts, VDD, expected, 1e-9, 0.9e-9).passed is passes


def test_q_that_never_crosses_half_vdd_fails():
    times, volts = ramp_wave(0.8e-9, 0.5e-9, 3e-9)
    verdict = compare.judge(times, volts, VDD, 1, 1e-9, 0.9e-9)
    assert not verdict.passed and verdict.reason == "Q never crosses half VDD"


def test_the_last_crossing_of_a_glitch_is_judged():
    times, rising = ramp_wave(0.8e-9, 1.25e-9, 3e-9)
    _, falling = ramp_wave(0.8e-9, 1.4e-9, 3e-9, rising=False)
    _, late = ramp_wave(0.8e-9, 1.6e-9, 3e-9)
    volts = [min(a, b) + c for a, b, c in zip(rising, falling, late)]
    verdict = compare.judge(times, volts, VDD, 1, 1e-9, 0.9e-9, 250e-12)
    assert verdict.delay == pytest.approx(0.6e-9, abs=1e-13) and not verdict.passed


def test_waves_that_end_before_the_race_fail():
    times, volts = ramp_wave(0.0, 0.5e-9, 0.9e-9)
    with pytest.raises(compare.CompareError, match="before the race"):
        compare.judge(times, volts, VDD, 1, 1e-9, 0.9e-9)
    with pytest.raises(compare.CompareError, match="two samples"):
        compare.judge(times[:1], volts[:1], VDD, 1, 1e-9, 0.9e-9)


def test_trials_place_d_before_clk_for_setup_and_after_it_for_hold():
    times = compare.race_times()
    setup, hold = compare.Trial("setup", 1, 50e-12), compare.Trial("hold", 1, 50e-12)
    assert setup.data_at(times) == pytest.approx(times.clock - 50e-12)
    assert hold.data_at(times) == pytest.approx(times.clock + 50e-12)
    assert (setup.expected, hold.expected) == (1, 0)
    assert compare.Trial("hold", 0, 0.0).expected == 1
    # the furthest D edges lie inside the deck
    first = compare.Trial("setup", 1, compare.BRACKET[1] + sequential.REFERENCE).data_at(times)
    last = compare.Trial("hold", 1, compare.BRACKET[1] + sequential.REFERENCE).data_at(times)
    assert times.prepare_fall + times.length < first and last + sequential.TAIL <= times.end


# Bisection

def search_to_the_end(limit, bracket=compare.BRACKET):
    """A search in which every trial at or beyond limit passes; the reference has a delay of 200 ps."""
    search = compare.Bisection(compare.OURS, "typ", "setup", 1, bracket)
    while asked := search.asked():
        for role, offset in sorted(asked, key=lambda item: item[0] != "reference"):
            if role == "reference":
                search.refer(compare.Verdict(True, 200e-12))
            else:
                search.record(role, offset, offset >= limit)
    return search


@pytest.mark.parametrize("limit", [-0.5e-9, -12.3e-12, 0.0, 51.8e-12, 0.6e-9])
def test_bisection_ends_within_its_resolution_above_the_limit(limit):
    found = search_to_the_end(limit).value
    resolution = (compare.BRACKET[1] - compare.BRACKET[0]) / 2 ** compare.STEPS
    assert resolution == pytest.approx(5e-12)
    assert limit <= found <= limit + resolution + 1e-18


@pytest.mark.parametrize("limit, message", [(0.7e-9, "fails at the safe end"), (-0.7e-9, "still passes at the unsafe end")])
def test_a_bracket_that_misses_the_limit_fails(limit, message):
    with pytest.raises(compare.CompareError, match=message):
        search_to_the_end(limit)


def test_a_failing_reference_or_a_trial_before_it_fails():
    search = compare.Bisection(compare.OURS, "typ", "hold", 0)
    with pytest.raises(compare.CompareError, match="before the reference"):
        search.record("step", 0.0, True)
    with pytest.raises(compare.CompareError, match="reference trial fails"):
        search.refer(compare.Verdict(False, None, "Q ends at 0.6 V"))
    with pytest.raises(compare.CompareError, match="reference trial fails"):
        search.refer(compare.Verdict(True, -1e-12))


def test_an_undecided_search_has_no_value():
    search = compare.Bisection(compare.OURS, "typ", "setup", 0)
    with pytest.raises(compare.CompareError, match="not decided"):
        search.value
    search.refer(compare.Verdict(True, 200e-12))
    search.record("step", 0.0, True)
    with pytest.raises(compare.CompareError, match="not decided"):
        search.value


def write_waves(path, times, columns):
    path.write_text("".join(" ".join(f"{value:.9e}" for value in (time, *row)) + "\n" for time, *row in zip(times, *columns)))


def test_a_round_judges_the_reference_first(tmp_path):
    times = compare.race_times()
    search = compare.Bisection(compare.OURS, "typ", "setup", 1)
    samples, step = ramp_wave(0.0, times.clock + 215e-12, times.end)
    _, reference = ramp_wave(0.0, times.clock + 200e-12, times.end)
    write_waves(tmp_path / sequential.WAVES, samples, [step, reference])
    compare.judge_round([(search, "step", 0.0), (search, "reference", 1.14e-9)], tmp_path, VDD)
    assert search.reference == pytest.approx(200e-12, abs=1e-13)
    assert (search.safe, search.left) == (0.0, compare.STEPS - 1)


@pytest.mark.parametrize("text", ["", "1e-9 0.1\n2e-9 zero\n", "1e-9 0.1 0.2\n2e-9 0.1 nan\n"])
def test_garbled_or_missing_waves_fail(tmp_path, text):
    search = compare.Bisection(compare.OURS, "typ", "setup", 1)
    if text:
        (tmp_path / sequential.WAVES).write_text(text)
    with pytest.raises(compare.CompareError):
        compare.judge_round([(search, "reference", 1.14e-9), (search, "step", 0.0)], tmp_path, VDD)


# Worst edges and ratios

@pytest.mark.parametrize("values, expected", [({"rise": 2.0, "fall": 1.0}, ("rise", 2.0)), ({"rise": 1.0, "fall": 2.0}, ("fall", 2.0)),
                                              ({"rise": -3.0, "fall": -1.0}, ("fall", -1.0))])
def test_worst_picks_the_larger_edge_in_either_order(values, expected):
    assert compare.worst(values) == expected


@pytest.mark.parametrize("values", [{}, {"rise": 1.0, "fall": None}, {"rise": "1.0", "fall": 0.5}, {"rise": math.nan, "fall": 0.5}])
def test_worst_of_nothing_or_of_a_garbled_value_fails(values):
    with pytest.raises(compare.CompareError):
        compare.worst(values)


def test_ratio_is_ours_over_the_kit():
    assert compare.ratio(3.0, 2.0, "area") == 1.5
    assert compare.ratio(85e-12, -135e-12, "hold") == close(-85 / 135)


@pytest.mark.parametrize("denominator", [0, 0.0, None, math.nan, "2.0"])
def test_a_zero_missing_or_garbled_denominator_fails(denominator):
    with pytest.raises(compare.CompareError, match="area of sg13g2_sdfrbpq_1"):
        compare.ratio(3.0, denominator, "area")


def test_a_garbled_numerator_fails():
    with pytest.raises(compare.CompareError, match="area of BSFF_X1"):
        compare.ratio(None, 2.0, "area")


def invented(scale=1.0, flip=False):
    """Figures of one flop at one corner; flip exchanges the rise and fall of each."""
    pairs = {"clock_to_q": (250e-12, 260e-12), "setup": (-30e-12, 40e-12), "hold": (85e-12, 5e-12)}
    found = {kind: dict(zip(("fall", "rise") if flip else ("rise", "fall"), (value * scale for value in pair))) for kind, pair in pairs.items()}
    return found | {"energy": {"0": 20e-15 * scale, "0.5": 30e-15 * scale}, "held": {"low": 21e-15 * scale, "high": 19e-15 * scale}}


@pytest.mark.parametrize("flip", [False, True])
def test_summary_picks_the_worst_edges_and_ratios_in_either_order(flip):
    figures = {(compare.OURS, "typ"): invented(2.0, flip), (compare.KIT, "typ"): invented(1.0, not flip)}
    found = compare.summary(figures, {compare.OURS: 103.4208, compare.KIT: 63.504}, {compare.OURS: 52, compare.KIT: 42}, "run", ("typ",))
    ours, kit = (found["flops"][name]["corners"]["typ"]["worst"] for name in (compare.OURS, compare.KIT))
    assert ours["clock_to_q"] == ["rise" if flip else "fall", 520e-12] and kit["clock_to_q"] == ["fall" if flip else "rise", 260e-12]
    assert ours["setup"][1] == close(80e-12) and ours["hold"][1] == close(170e-12)
    ratios = found["ratios"]["typ"]
    assert ratios["area"] == close(103.4208 / 63.504) and ratios["transistors"] == close(52 / 42)
    for kind in ("clock_to_q", "setup", "hold", "energy_0", "energy_0.5"):
        assert ratios[kind] == close(2.0), kind
    assert found["resolution"] == pytest.approx(5e-12) and found["run"] == "run"


def test_summary_of_a_missing_corner_figure_or_area_fails():
    areas, counts = {compare.OURS: 1.0, compare.KIT: 1.0}, {compare.OURS: 1, compare.KIT: 1}
    figures = {(compare.OURS, "typ"): invented(), (compare.KIT, "typ"): invented()}
    with pytest.raises(compare.CompareError, match="not simulated at slow"):
        compare.summary(figures, areas, counts, "run", ("typ", "slow"))
    with pytest.raises(compare.CompareError, match="no area"):
        compare.summary(figures, {compare.OURS: 1.0}, counts, "run", ("typ",))
    broken = invented()
    del broken["hold"]
    with pytest.raises(compare.CompareError, match="has no hold"):
        compare.summary({**figures, (compare.KIT, "typ"): broken}, areas, counts, "run", ("typ",))
    broken = invented()
    del broken["energy"]["0.5"]
    with pytest.raises(compare.CompareError, match="energy at activity 0.5 of sg13g2_sdfrbpq_1"):
        compare.summary({**figures, (compare.KIT, "typ"): broken}, areas, counts, "run", ("typ",))


# The section of reports/cells.md

PULSES = {"SYNCGEN_X1": {corner: {case: {"t1_t0": 335e-12, "t2_t1": 225e-12, "energy": 380e-15} for case in ("ramp", "leaf")}
                         for corner in compare.CORNERS}}

def written_summary(tmp_path, run="run", change=None):
    figures = {(name, corner): invented(2.0 if name == compare.OURS else 1.0) for name in (compare.OURS, compare.KIT) for corner in compare.CORNERS}
    found = compare.summary(figures, {compare.OURS: 103.4208, compare.KIT: 63.504}, {compare.OURS: 52, compare.KIT: 42}, run)
    if change:
        change(found)
    return compare.write(tmp_path / "compare.json", found)


def test_report_adds_the_comparison_after_the_other_sections(tmp_path):
    names = sorted(circuits.CELLS)
    plain = report.text(ROOT / "lib", names, "run", pulses=PULSES)
    text = report.text(ROOT / "lib", names, "run", written_summary(tmp_path), PULSES)
    assert text.startswith(plain.rstrip("\n") + "\n\n## BSFF_X1 beside sg13g2_sdfrbpq_1\n")
    assert "| Area (um2) | all | 103.42 | 63.50 | 1.63 |" in text
    assert "| Transistors | all | 52 | 42 | 1.24 |" in text
    assert "| Clock to Q (ps) | slow | 520.0 (Q fall) | 260.0 (Q fall) | 2.00 |" in text
    assert "| Setup (ps) | typ | 80.0 (falling D) | 40.0 (falling D) | 2.00 |" in text
    assert "| Hold (ps) | typ | 170.0 (rising D) | 85.0 (rising D) | 2.00 |" in text
    assert "| Energy per cycle at activity 0.5 (fJ) | typ | 60.00 | 30.00 | 2.00 |" in text
    assert "run named at the top of this report" in text and "4 cycles of a 4 ns clock" in text
    assert text.index("| Clock to Q (ps) | typ |") < text.index("| Clock to Q (ps) | slow |")


@pytest.mark.parametrize("ours, kit, shown", [(85e-12, -135e-12, "signs differ"), (-85e-12, 135e-12, "signs differ"),
                                               (0.0, 135e-12, "signs differ"), (-90e-12, -135e-12, "0.67")])
def test_report_gives_no_ratio_of_a_hold_whose_sign_differs(tmp_path, ours, kit, shown):
    def change(found):
        for name, value in ((compare.OURS, ours), (compare.KIT, kit)):
            found["flops"][name]["corners"]["typ"]["worst"]["hold"] = ["rise", value]
        found["ratios"]["typ"]["hold"] = ours / kit

    text = report.text(ROOT / "lib", sorted(circuits.CELLS), "run", written_summary(tmp_path, change=change), PULSES)
    assert f"| Hold (ps) | typ | {ours * 1e12:.1f} (rising D) | {kit * 1e12:.1f} (rising D) | {shown} |" in text


def test_report_refuses_a_comparison_of_another_run(tmp_path):
    with pytest.raises(report.ReportError, match="not from the run"):
        report.text(ROOT / "lib", sorted(circuits.CELLS), "run", written_summary(tmp_path, run="another run"), PULSES)


def garble_text(path):
    path.write_text('{"run": "run", "flops": ')


@pytest.mark.parametrize("change, message", [
    (lambda found: found["flops"][compare.KIT]["corners"]["slow"].pop("worst"), "has no flops/sg13g2_sdfrbpq_1/corners/slow/worst"),
    (lambda found: found["ratios"]["typ"].update(hold="-0.5"), "ratios/typ/hold is '-0.5', not a number"),
    (lambda found: found["flops"][compare.OURS]["corners"]["typ"]["worst"].update(setup=["up", 1e-12]), "not an edge and a value"),
    (lambda found: found["flops"][compare.OURS]["corners"]["typ"]["worst"].update(setup=["rise", None]), "not a number"),
    (lambda found: found.update(ratios={}), "holds corners none"),
    (lambda found: found["ratios"].update(nokit=found["ratios"]["typ"]), "holds corners .*nokit"),
    (lambda found: found.pop("period"), "has no period"),
])
def test_a_garbled_comparison_fails(tmp_path, change, message):
    with pytest.raises(report.ReportError, match=message):
        report.text(ROOT / "lib", sorted(circuits.CELLS), "run", written_summary(tmp_path, change=change), PULSES)


def test_an_unreadable_or_missing_comparison_fails(tmp_path):
    with pytest.raises(report.ReportError, match="not found"):
        report.text(ROOT / "lib", sorted(circuits.CELLS), "run", tmp_path / "compare.json", PULSES)
    garble_text(tmp_path / "compare.json")
    with pytest.raises(report.ReportError, match="cannot read"):
        report.text(ROOT / "lib", sorted(circuits.CELLS), "run", tmp_path / "compare.json", PULSES)


# The build

def test_build_extracts_the_kit_flop_and_reports_the_comparison(tmp_path, monkeypatch):
    from iffy_chain import characterise

    calls = {}
    (tmp_path / "build" / "gds").mkdir(parents=True)
    for name in circuits.CELLS:
        (tmp_path / "build" / "gds" / f"{name}.gds").write_text("")
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.setattr(cli, "draw_cells", lambda names: None)
    monkeypatch.setattr(cli, "extract", lambda names: calls.setdefault("extract", list(names)))
    monkeypatch.setattr(characterise, "build", lambda *arguments, **options: None)
    monkeypatch.setattr(report, "revision", lambda root, dirty=False: "abc1234")
    monkeypatch.setattr(compare, "compare", lambda build, run, jobs=None: calls.setdefault("compare", (build, run)) and {"run": run})
    monkeypatch.setattr(benches, "pulse_figures", lambda name, folder, jobs=None: calls.setdefault("bench", []).append((name, folder)) or name)
    monkeypatch.setattr(report, "write", lambda *arguments: calls.setdefault("report", arguments))
    cli.build_cells(["BSFF_X1"], keep_committed=True, jobs=2)
    run = "iffy-chain cells build BSFF_X1 at revision abc1234"
    assert calls["extract"] == [*sorted(circuits.CELLS), compare.KIT, "sg13g2_buf_4"]
    assert calls["compare"] == (tmp_path / "build", run)
    assert calls["bench"] == [("SYNCGEN_X1", tmp_path / "build" / "extracted")]
    path = tmp_path / "build" / "reports" / "compare.json"
    assert calls["report"][3:] == (run, path, {"SYNCGEN_X1": "SYNCGEN_X1"})
    assert json.loads(path.read_text()) == {"run": run}


# Reading a written comparison

def test_a_written_comparison_reads_back(tmp_path):
    found = compare.read(written_summary(tmp_path), compare.OURS, "slow")
    assert (found["run"], found["slew"], found["load"]) == ("run", compare.SLEW, compare.LOAD)
    assert found["clock_to_q"] == {"rise": close(500e-12), "fall": close(520e-12)}
    assert found["setup"] == {"rise": close(-60e-12), "fall": close(80e-12)}
    assert found["hold"] == {"rise": close(170e-12), "fall": close(10e-12)}


@pytest.mark.parametrize("change, message", [
    (lambda found: found["flops"][compare.KIT]["corners"].pop("typ"), "has no flops/sg13g2_sdfrbpq_1/corners/typ/clock_to_q"),
    (lambda found: found["flops"][compare.KIT]["corners"]["typ"]["hold"].pop("fall"), "has no flops/sg13g2_sdfrbpq_1/corners/typ/hold/fall"),
    (lambda found: found["flops"][compare.KIT]["corners"]["typ"]["clock_to_q"].update(rise="2.1e-10"), "clock_to_q/rise is '2.1e-10', not a number"),
    (lambda found: found["flops"][compare.KIT]["corners"]["typ"]["setup"].update(fall=None), "setup/fall is None, not a number"),
    (lambda found: found.update(load=True), "load is True, not a number"),
    (lambda found: found.pop("slew"), "has no slew"),
    (lambda found: found.update(run=""), "run is '', not a command"),
])
def test_a_written_comparison_without_a_figure_fails(tmp_path, change, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.read(written_summary(tmp_path, change=change), compare.KIT, "typ")


def test_a_missing_or_unreadable_written_comparison_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="comparison not found"):
        compare.read(tmp_path / "compare.json", compare.OURS, "typ")
    garble_text(tmp_path / "compare.json")
    with pytest.raises(compare.CompareError, match="cannot read"):
        compare.read(tmp_path / "compare.json", compare.OURS, "typ")


# The comparison of the build against the kit's Liberty and our own

COMPARISON = ROOT / "build" / "reports" / "compare.json"
KIT_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
CLOCK_TO_Q = 0.05


def built(name):
    """compare.py's figures of one flop at typ, from the comparison that make cells wrote."""
    try:
        return compare.read(COMPARISON, name, "typ")
    except compare.CompareError as error:
        pytest.fail(f"{error}; make cells writes it")


def kit_clock_to_q(slew, load):
    """CLK to Q of the kit flop in the kit's typ Liberty, on the arc with SCE low as our bench holds it."""
    library = liberty.read(tech.stdcell("lib", KIT_LIBERTY))
    corner = tech.corner("typ")
    assert (float(library.attributes["nom_voltage"]), float(library.attributes["nom_temperature"])) == (corner.vdd, corner.temp)
    assert compare.flops()[compare.KIT].ties["SCE"] == 0
    pin = [pin for pin in report.only_cell(library, compare.KIT).all("pin") if pin.names == ["Q"]][0]
    arcs = [timing for timing in pin.all("timing")
            if timing.attributes.get("related_pin") == "CLK" and timing.attributes.get("when") == "!SCE"]
    assert len(arcs) == 1
    return {edge: liberty.lookup(arcs[0].all(f"cell_{edge}")[0], slew, load, liberty.TIME) for edge in ("rise", "fall")}


def test_clock_to_q_of_the_kit_flop_matches_the_kit_liberty():
    """Our bench's clock to Q of the kit flop against the kit's typ Liberty at the run's slew and load, within 5% on
    each edge, the bar that signoff's arcs check sets between a Liberty and ngspice. On top of revision 237f9ac
    (make cells) the bench gave 200.4 ps for Q rising and 215.3 ps for Q falling, where the table gives 206.9 ps and
    215.6 ps, 3.2% and 0.1% apart. With the edges exchanged, the falling figure would lie 7.0% below the table's
    (and the rising one 4.1% above it), and a factor of 2 moves either by 50% or more, so both fail. The test also
    checks that the run's own figures still tell the edges apart at this tolerance."""
    found = built(compare.KIT)
    measured = found["clock_to_q"]
    stated = kit_clock_to_q(found["slew"], found["load"])
    for edge in ("rise", "fall"):
        assert measured[edge] == close(stated[edge], rel=CLOCK_TO_Q), (edge, measured, stated)
    exchanged = [measured[other] == close(stated[edge], rel=CLOCK_TO_Q) for edge, other in (("rise", "fall"), ("fall", "rise"))]
    assert not all(exchanged), f"Q's edges exchanged would pass: {measured} against {stated}"


def constraint_edges(library, kind, slew):
    """{"rise": value, "fall": value} of the D constraint to the rising CLK at the given slew on both pins."""
    pin = [pin for pin in report.only_cell(library, compare.OURS).all("pin") if pin.names == ["D"]][0]
    timing = [timing for timing in pin.all("timing") if timing.attributes.get("timing_type") == f"{kind}_rising"]
    assert len(timing) == 1
    return {edge: liberty.lookup(timing[0].all(f"{edge}_constraint")[0], slew, slew, liberty.TIME, liberty.TIME)
            for edge in ("rise", "fall")}


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_setup_and_hold_match_the_committed_liberty(kind):
    """Each D edge of BSFF_X1 within 20 ps of the committed Liberty, and the larger one the same edge as there. The
    Liberty interpolates at 70 ps between its 20 ps and 200 ps grid points. On top of revision 237f9ac (make cells)
    our bench lay 6 to 13 ps below it: setup -35 and 40 ps against -26 and 52 ps for a rising and a falling D, and
    hold 85 and 0 ps against 98 and 6 ps. A factor of 2 on the larger figures (setup 40 ps, hold 85 ps) leaves them
    28 ps or more from the Liberty, and with the edges exchanged every figure lies 66 ps or more from it."""
    found = built(compare.OURS)
    assert found["slew"] == report.SLEW
    library = liberty.read(ROOT / "lib" / "iffy_typ.lib")
    stated = constraint_edges(library, kind, found["slew"])
    for edge in ("rise", "fall"):
        assert abs(found[kind][edge] - stated[edge]) <= 20e-12, (edge, found[kind], stated)
    worst = report.storage_figures(library, compare.OURS)["limits"]["D", "CLK", "rising"][kind]
    edge, value = compare.worst(found[kind])
    assert abs(value - worst) <= 20e-12 and stated[edge] == worst
