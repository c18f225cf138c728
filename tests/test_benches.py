"""Pulse cells' bench figures for the report: the deck as our pool runs it, its printed figures and their table."""

import math
import re
import shutil

import pytest
from conftest import CASES, ROOT

from iffy_chain import benches, report, tech


def test_deck_drops_title_and_end_and_includes_every_cell(tmp_path):
    netlists = [tmp_path / "cell.spice", tmp_path / "flop.spice"]
    found = benches.deck(benches.DECKS["SYNCGEN_X1"], netlists, tech.corner("typ"), "SYNCGEN_X1")
    lines = found.body.splitlines()
    assert lines[:2] == [f'.include "{tmp_path / "cell.spice"}"', f'.include "{tmp_path / "flop.spice"}"']
    assert not any(line.startswith("* SYNCGEN_X1 pulse") or line.strip().lower() == ".end" for line in lines)
    assert found.results == ("t1_t0", "t2_t1", "energy") and found.repeats == 2


@pytest.mark.parametrize("text, message", [(None, "no bench deck"), ("vdd vdd 0 1\n.end\n", "no title"),
                                           ("* title\nvdd vdd 0 1\n", "does not end")])
def test_missing_or_garbled_deck_fails(tmp_path, text, message):
    path = tmp_path / "deck.sp"
    if text is not None:
        path.write_text(text)
    with pytest.raises(benches.BenchError, match=message):
        benches.deck(path, [tmp_path / "cell.spice"], tech.corner("typ"), "SYNCGEN_X1")


def printed(second=225.0):
    return {"t1_t0": [375.0, 360.0], "t2_t1": [255.0, second], "energy": [380.0, 370.0]}


def test_figures_are_scaled_to_seconds_and_joules_for_each_clock():
    found = benches.read(printed(), "typ")
    assert found == {"ramp": {"t1_t0": pytest.approx(375e-12), "t2_t1": pytest.approx(255e-12), "energy": pytest.approx(380e-15)},
                     "leaf": {"t1_t0": pytest.approx(360e-12), "t2_t1": pytest.approx(225e-12), "energy": pytest.approx(370e-15)}}


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf])
def test_a_zero_negative_or_unreadable_figure_fails(value):
    with pytest.raises(benches.BenchError, match="t2_t1 = .* for the leaf case"):
        benches.read(printed(value), "typ")


@pytest.mark.parametrize("values", [[375.0], [375.0, 360.0, 350.0]])
def test_a_figure_not_printed_once_for_each_clock_fails(values):
    with pytest.raises(benches.BenchError, match=f"printed {len(values)} values of t1_t0"):
        benches.read(printed() | {"t1_t0": values}, "typ")


def test_a_missing_neighbour_netlist_fails(tmp_path):
    (tmp_path / "SYNCGEN_X1.spice").write_text("")
    (tmp_path / "BSFF_X1.spice").write_text("")
    with pytest.raises(benches.BenchError, match="sg13g2_buf_4.spice"):
        benches.pulse_figures("SYNCGEN_X1", tmp_path)


def test_a_cell_without_a_bench_fails():
    with pytest.raises(benches.BenchError, match="no bench deck"):
        benches.pulse_figures("MAJ3_X1", CASES / "none.spice")


def figures(t1=335e-12):
    return {corner: {"ramp": {"t1_t0": t1, "t2_t1": 225e-12, "energy": 380e-15},
                     "leaf": {"t1_t0": t1 - 20e-12, "t2_t1": 215e-12, "energy": 370e-15}} for corner in tech.CORNERS}


def test_bench_table_gives_an_eighth_of_the_area_to_each_flop():
    lines = report.bench_lines({"SYNCGEN_X1": figures()}, {"SYNCGEN_X1": 72.576})
    assert "| SYNCGEN_X1 | typ | 150 ps ramp | 335.0 | 225.0 | 380.0 | 9.07 |" in lines
    assert "| SYNCGEN_X1 | slow | sg13g2_buf_4 leaf | 315.0 | 215.0 | 370.0 | 9.07 |" in lines


def test_bench_table_without_a_cell_or_corner_fails():
    with pytest.raises(report.ReportError, match="no bench figures of SYNCGEN_X1$"):
        report.bench_lines({}, {"SYNCGEN_X1": 72.576})
    partial = figures()
    del partial["slow"]
    with pytest.raises(report.ReportError, match="at slow$"):
        report.bench_lines({"SYNCGEN_X1": partial}, {"SYNCGEN_X1": 72.576})
    partial = figures()
    del partial["typ"]["leaf"]
    with pytest.raises(report.ReportError, match="at typ with the leaf clock"):
        report.bench_lines({"SYNCGEN_X1": partial}, {"SYNCGEN_X1": 72.576})


@pytest.mark.ngspice
def test_pulse_figures_of_the_schematics_at_typ(tmp_path):
    for cell in ("SYNCGEN_X1", "BSFF_X1"):
        (tmp_path / f"{cell}.spice").write_text(re.sub(r"(?m)^M", "XM", (ROOT / "cells" / f"{cell}.cdl").read_text()))
    shutil.copyfile(tech.stdcell("spice", "sg13g2_stdcell.spice"), tmp_path / "sg13g2_buf_4.spice")
    found = benches.pulse_figures("SYNCGEN_X1", tmp_path, ("typ",), root=tmp_path / "runs", jobs=1)["typ"]
    for case in benches.CASES:
        assert 200e-12 < found[case]["t2_t1"] < found[case]["t1_t0"] < 600e-12 and found[case]["energy"] > 0
