"""Pulse cells' bench figures for the report: the deck as our pool runs it, its printed figures and their table."""

import math
import re

import pytest
from conftest import CASES, ROOT

from iffy_chain import benches, report, tech


def test_deck_drops_title_and_end_and_includes_the_cell(tmp_path):
    found = benches.deck(benches.DECKS["SYNCGEN_X1"], tmp_path / "cell.spice", tech.corner("typ"), "SYNCGEN_X1")
    lines = found.body.splitlines()
    assert lines[0] == f'.include "{tmp_path / "cell.spice"}"'
    assert not any(line.startswith("* SYNCGEN_X1 pulse") or line.strip().lower() == ".end" for line in lines)
    assert found.results == ("t1_t0", "t2_t1", "energy")


@pytest.mark.parametrize("text, message", [(None, "no bench deck"), ("vdd vdd 0 1\n.end\n", "no title"),
                                           ("* title\nvdd vdd 0 1\n", "does not end")])
def test_missing_or_garbled_deck_fails(tmp_path, text, message):
    path = tmp_path / "deck.sp"
    if text is not None:
        path.write_text(text)
    with pytest.raises(benches.BenchError, match=message):
        benches.deck(path, tmp_path / "cell.spice", tech.corner("typ"), "SYNCGEN_X1")


def test_figures_are_scaled_to_seconds_and_joules():
    found = benches.read({"t1_t0": 335.0, "t2_t1": 225.0, "energy": 380.0}, "typ")
    assert found == {"t1_t0": pytest.approx(335e-12), "t2_t1": pytest.approx(225e-12), "energy": pytest.approx(380e-15)}


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf])
def test_a_zero_negative_or_unreadable_figure_fails(value):
    with pytest.raises(benches.BenchError, match="t2_t1"):
        benches.read({"t1_t0": 335.0, "t2_t1": value, "energy": 380.0}, "typ")


def test_a_cell_without_a_bench_fails():
    with pytest.raises(benches.BenchError, match="no bench deck"):
        benches.pulse_figures("MAJ3_X1", CASES / "none.spice")


def figures(t1=335e-12):
    return {corner: {"t1_t0": t1, "t2_t1": 225e-12, "energy": 380e-15} for corner in tech.CORNERS}


def test_bench_table_gives_an_eighth_of_the_area_to_each_flop():
    lines = report.bench_lines({"SYNCGEN_X1": figures()}, {"SYNCGEN_X1": 72.576})
    assert "| SYNCGEN_X1 | typ | 335.0 | 225.0 | 380.0 | 9.07 |" in lines
    assert "| SYNCGEN_X1 | slow | 335.0 | 225.0 | 380.0 | 9.07 |" in lines


def test_bench_table_without_a_cell_or_corner_fails():
    with pytest.raises(report.ReportError, match="no bench figures of SYNCGEN_X1$"):
        report.bench_lines({}, {"SYNCGEN_X1": 72.576})
    partial = figures()
    del partial["slow"]
    with pytest.raises(report.ReportError, match="at slow"):
        report.bench_lines({"SYNCGEN_X1": partial}, {"SYNCGEN_X1": 72.576})


@pytest.mark.ngspice
def test_pulse_figures_of_the_schematic_at_typ(tmp_path):
    netlist = tmp_path / "SYNCGEN_X1.spice"
    netlist.write_text(re.sub(r"(?m)^M", "XM", (ROOT / "cells" / "SYNCGEN_X1.cdl").read_text()))
    found = benches.pulse_figures("SYNCGEN_X1", netlist, ("typ",), root=tmp_path / "runs", jobs=1)["typ"]
    assert 200e-12 < found["t2_t1"] < found["t1_t0"] < 600e-12 and found["energy"] > 0
