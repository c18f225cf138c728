import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("block_syncgen_leaf", ROOT / "block" / "syncgen_leaf.py")
leaf = importlib.util.module_from_spec(spec)
sys.modules["block_syncgen_leaf"] = leaf
spec.loader.exec_module(leaf)


def block(tmp_path, netlist="syncgen_block.v", spef="syncgen_block.spef", sdc="syncgen_block.sdc"):
    folder = tmp_path / "block"
    folder.mkdir()
    for name, suffix in ((netlist, "v"), (spef, "spef"), (sdc, "sdc")):
        if name is not None:
            shutil.copy(CASES / name, folder / f"6_final.{suffix}")
    return folder


def run_main(tmp_path, folder, extracted=CASES / "syncgen_standin.spice"):
    report = tmp_path / "syncgen_leaf.md"
    code = leaf.main(["--block", str(folder), "--lib-dir", str(CASES / "syncgen_lib"), "--extracted", str(extracted),
                      "--report", str(report)])
    return code, report.read_text()


# judgement

@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("edge", [0, 1])
def test_difference_just_past_the_limit_is_a_miss(corner, edge):
    bench = leaf.bench_values()[0][corner][edge]
    for share, miss in ((1.151, True), (1.149, False), (0.849, True), (0.851, False)):
        assert leaf.Figure(corner, "edge", bench * share, bench).miss is miss


@pytest.mark.parametrize("order", [1, -1])
def test_latest_sink_is_the_far_one_in_either_order(order):
    times = dict(list({"hard:SYNCA": 310e-12, "synca": 290e-12}.items())[::order])
    assert leaf.far_sink(times) == ("hard:SYNCA", 310e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_earliest_and_latest_flop_in_either_order(order):
    times = dict(list({"a:CLK": 12e-12, "b:CLK": 31e-12}.items())[::order])
    assert leaf.earliest_and_latest(times) == (("a:CLK", 12e-12), ("b:CLK", 31e-12))


@pytest.mark.parametrize("order", [1, -1])
def test_judge_takes_the_far_sinks_and_both_flop_edges(order):
    def ordered(values):
        return dict(list(values.items())[::order])

    found = leaf.Edges("typ", ordered({"a:CLK": 10e-12, "b:CLK": 30e-12}),
                       ordered({"synca": 300e-12, "hard:SYNCA": 350e-12}),
                       ordered({"syncb": 600e-12, "hard:SYNCB": 560e-12}))
    result = leaf.judge(found)
    assert result.earliest == ("a:CLK", 10e-12) and result.latest == ("b:CLK", 30e-12)
    assert result.far_a == ("hard:SYNCA", 350e-12) and result.far_b == ("syncb", 600e-12)
    values = {figure.edge: figure.value for figure in result.figures}
    assert values == pytest.approx({"T1 - T0, latest flop": 320e-12, "T1 - T0, earliest flop": 340e-12,
                                    "T2 - T1": 250e-12}, rel=1e-9, abs=0)


# routed netlist

def test_generator_on_the_flop_leaf_with_unbuffered_sync_nets_passes():
    (layout,) = leaf.layouts(leaf.read_netlist(CASES / "syncgen_block.v"))
    assert layout.clock == "leaf"
    assert layout.flops == ("lane[0].flop:CLK", "lane[1].flop:CLK")
    assert layout.sinks == {"SYNCA": ("hard:SYNCA", "synca"), "SYNCB": ("hard:SYNCB", "syncb")}


def test_buffer_on_a_sync_net_fails():
    with pytest.raises(leaf.LeafError, match="reaches output1/A"):
        leaf.layouts(leaf.read_netlist(CASES / "syncgen_buffered.v"))


def test_clock_net_without_a_flop_fails():
    with pytest.raises(leaf.LeafError, match="drives no clock pin"):
        leaf.layouts(leaf.read_netlist(CASES / "syncgen_root_clock.v"))


def test_netlist_without_a_generator_fails(tmp_path):
    path = tmp_path / "6_final.v"
    path.write_text((CASES / "syncgen_root_clock.v").read_text().replace("SYNCGEN_X1 syncgen", "OTHER_X1 syncgen"))
    with pytest.raises(leaf.LeafError, match="holds no SYNCGEN_X1"):
        leaf.layouts(leaf.read_netlist(path))


def test_unread_netlist_statement_fails(tmp_path):
    path = tmp_path / "6_final.v"
    path.write_text((CASES / "syncgen_block.v").read_text().replace("endmodule", " assign synca = leaf;\nendmodule"))
    with pytest.raises(leaf.LeafError, match="cannot read"):
        leaf.read_netlist(path)


# SPEF and SDC

def test_spef_names_match_the_netlist_and_units_are_applied():
    nets = leaf.read_spef(CASES / "syncgen_block.spef")
    clock = nets["leaf"]
    assert clock.connections == {"clkbuf:X": "O", "lane[0].flop:CLK": "I", "lane[1].flop:CLK": "I", "syncgen:CLK": "I"}
    assert ("leaf:2", "synca:1", pytest.approx(0.4e-15)) in clock.capacitors
    assert ("leaf:2", "lane[1].flop:CLK", 5000) in clock.resistors
    assert nets["synca"].ports == {"synca"}


def test_garbled_spef_line_fails():
    with pytest.raises(leaf.LeafError, match="line 79: cannot read"):
        leaf.read_spef(CASES / "syncgen_garbled.spef")


def test_spef_without_the_synca_net_fails(tmp_path):
    code, text = run_main(tmp_path, block(tmp_path, spef="syncgen_no_synca.spef"))
    assert code == 1
    assert "could not be made" in text and "no net synca" in text


@pytest.mark.parametrize("missing", ["netlist", "spef", "sdc"])
def test_missing_block_file_fails(tmp_path, missing):
    code, text = run_main(tmp_path, block(tmp_path, **{missing: None}))
    assert code == 1
    assert "could not be made" in text


def test_missing_cell_netlist_fails(tmp_path):
    code, text = run_main(tmp_path, block(tmp_path), extracted=tmp_path / "SYNCGEN_X1.spice")
    assert code == 1
    assert "could not be made" in text


def test_sdc_reads_period_transition_and_port_loads():
    constraints = leaf.read_sdc(CASES / "syncgen_block.sdc")
    assert constraints.period == pytest.approx(4e-9, rel=1e-12, abs=0)
    assert constraints.transition == pytest.approx(0.1e-9, rel=1e-12, abs=0)
    assert constraints.loads == {"synca": pytest.approx(10e-15), "syncb": pytest.approx(10e-15)}


def test_port_sink_without_a_load_fails(tmp_path):
    sdc = tmp_path / "6_final.sdc"
    sdc.write_text((CASES / "syncgen_block.sdc").read_text().replace("{syncb}", "{other}"))
    folder = block(tmp_path, sdc=None)
    shutil.copy(sdc, folder / "6_final.sdc")
    code, text = run_main(tmp_path, folder)
    assert code == 1
    assert "no load on port syncb" in text


# ngspice on the hand-written block with a behavioural generator

@pytest.mark.ngspice
def test_small_block_picks_the_far_sinks_and_flop_edges(tmp_path):
    code, text = run_main(tmp_path, block(tmp_path))
    assert code == 0
    for corner in ("typ", "slow"):
        row = next(line for line in text.splitlines() if line.startswith(f"| {corner} | syncgen | ") and "(lane" in line)
        cells = [cell.strip() for cell in row.split("|")]
        assert "(lane[0].flop:CLK)" in cells[3] and "(lane[1].flop:CLK)" in cells[4]
        assert float(cells[5]) > 20
        assert cells[6:8] == ["hard:SYNCA", "syncb"]
    assert "| typ | syncgen | T2 - T1 |" in text


def test_bench_values_come_from_the_pulse_rows():
    values, share = leaf.bench_values()
    assert values["typ"] == (pytest.approx(335e-12), pytest.approx(225e-12))
    assert values["slow"] == (pytest.approx(500e-12), pytest.approx(380e-12)) and share == pytest.approx(0.15)


@pytest.mark.parametrize("text, message", [
    (None, "no limits file"),
    ("[[spec]\n", "cannot read"),
    ('[[spec]]\nname = "syncgen_t1_typ"\nmin = 1\nmax = 2\nunit = "ps"\n', "no row syncgen_t2_typ"),
    ('[[spec]]\nname = "syncgen_t1_typ"\nmax = 2\nunit = "ps"\n', "no row syncgen_t1_typ"),
])
def test_missing_or_garbled_pulse_rows_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(leaf.LeafError, match=message):
        leaf.bench_values(path)


def test_pulse_rows_of_unequal_shares_fail(tmp_path):
    rows = []
    for corner, (t1, t2) in (("typ", (335, 225)), ("slow", (500, 380))):
        for edge, middle in (("t1", t1), ("t2", t2)):
            share = 0.2 if (corner, edge) == ("slow", "t2") else 0.15
            rows.append(f'[[spec]]\nname = "syncgen_{edge}_{corner}"\nmin = {middle * (1 - share)}\nmax = {middle * (1 + share)}\nunit = "ps"\n')
    path = tmp_path / "limits.toml"
    path.write_text("\n".join(rows))
    with pytest.raises(leaf.LeafError, match="different shares"):
        leaf.bench_values(path)
