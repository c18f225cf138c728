import importlib.util
import math
import re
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


def edited(tmp_path, name, old, new):
    """A copy of a case with one piece of text replaced, which must be there."""
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# Every figure of the stand-in misses the design values, so each is listed.
ALL_LISTED = [f"iffy-chain:block:syncgen_{quantity}_{corner}" for quantity in ("t1", "t2") for corner in ("typ", "slow")]


def run_main(tmp_path, folder, extracted=CASES / "syncgen_standin.spice", pending=None, extra=()):
    report = tmp_path / "syncgen_leaf.md"
    if pending is None:
        pending = tmp_path / "pending"
        pending.write_text("".join(f"{key}  The stand-in is not SYNCGEN_X1.\n" for key in ALL_LISTED))
    code = leaf.main(["--block", str(folder), "--lib-dir", str(CASES / "syncgen_lib"), "--extracted", str(extracted),
                      "--report", str(report), "--pending", str(pending), *extra])
    return code, report.read_text() if report.exists() else None


# judgement

@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("edge", [0, 1])
def test_difference_just_past_the_limit_is_a_miss(corner, edge):
    values, share = leaf.design_values()
    design = values[corner][edge]
    for ratio, miss in ((1.151, True), (1.149, False), (0.849, True), (0.851, False)):
        assert leaf.Figure(corner, "t1", "edge", design * ratio, design, share).miss is miss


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
    assert [figure.key for figure in result.figures] == ["iffy-chain:block:syncgen_t1_typ"] * 2 + ["iffy-chain:block:syncgen_t2_typ"]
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


def test_design_values_come_from_the_pulse_rows():
    values, share = leaf.design_values()
    assert values["typ"] == (pytest.approx(360e-12), pytest.approx(220e-12))
    assert values["slow"] == (pytest.approx(545e-12), pytest.approx(370e-12)) and share == pytest.approx(0.15)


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
        leaf.design_values(path)


def test_pulse_rows_of_unequal_shares_fail(tmp_path):
    rows = []
    for corner, (t1, t2) in (("typ", (335, 225)), ("slow", (500, 380))):
        for edge, middle in (("t1", t1), ("t2", t2)):
            share = 0.2 if (corner, edge) == ("slow", "t2") else 0.15
            rows.append(f'[[spec]]\nname = "syncgen_{edge}_{corner}"\nmin = {middle * (1 - share)}\nmax = {middle * (1 + share)}\nunit = "ps"\n')
    path = tmp_path / "limits.toml"
    path.write_text("\n".join(rows))
    with pytest.raises(leaf.LeafError, match="different shares"):
        leaf.design_values(path)


# pending rows

# Routed figures in ps (T1 - T0 at the latest and earliest flop, T2 - T1), invented around the design values: each
# lies 5% to 10% short of its design value but slow T2 - T1, which is 16.7% short as in the block's report at
# revision 39f5f6c.
SHORT = {"typ": (0.95, 0.95, 0.90), "slow": (0.95, 0.95, 0.833)}


def routed_figures():
    values, _ = leaf.design_values()
    return {corner: tuple(round(share * values[corner][0 if index < 2 else 1] * 1e12, 1) for index, share in enumerate(shares))
            for corner, shares in SHORT.items()}


ROUTED = routed_figures()


def routed(**changed):
    values, share = leaf.design_values()
    results = []
    for corner, figures in ROUTED.items():
        latest, earliest, second = changed.get(corner, figures)
        t1, t2 = values[corner]
        results.append(("syncgen", leaf.Result(corner, ("a:CLK", 1e-12), ("b:CLK", 1e-12), ("synca", 0.3e-9),
                                               ("syncb", 0.5e-9), [
            leaf.Figure(corner, "t1", "T1 - T0, latest flop", latest * 1e-12, t1, share),
            leaf.Figure(corner, "t1", "T1 - T0, earliest flop", earliest * 1e-12, t1, share),
            leaf.Figure(corner, "t2", "T2 - T1", second * 1e-12, t2, share)])))
    return results


def test_listed_slow_t2_miss_passes():
    keys = leaf.pending_keys(CASES / "leaf_pending")
    assert keys == {"iffy-chain:block:syncgen_t2_slow"}
    results = routed()
    assert [figure.miss for _, result in results for figure in result.figures] == [False] * 5 + [True]
    assert leaf.verdict(results, keys).failures == []


@pytest.mark.parametrize("corner, index, key", [
    ("typ", 0, "syncgen_t1_typ"), ("typ", 1, "syncgen_t1_typ"), ("typ", 2, "syncgen_t2_typ"),
    ("slow", 0, "syncgen_t1_slow"), ("slow", 1, "syncgen_t1_slow"),
])
def test_unlisted_miss_fails(corner, index, key):
    figures = list(ROUTED[corner])
    figures[index] *= 0.8
    judged = leaf.verdict(routed(**{corner: figures}), leaf.pending_keys(CASES / "leaf_pending"))
    assert [figure.key for _, figure in judged.unlisted] == [f"iffy-chain:block:{key}"]
    assert judged.stale == [] and len(judged.failures) == 1


@pytest.mark.parametrize("index", [0, 1])
def test_t1_row_covers_a_miss_at_either_flop(index):
    figures = list(ROUTED["typ"])
    figures[index] *= 0.8
    keys = {"iffy-chain:block:syncgen_t1_typ", "iffy-chain:block:syncgen_t2_slow"}
    assert leaf.verdict(routed(typ=figures), keys).failures == []


def test_stale_row_is_reported_and_fails():
    results = routed(slow=(*ROUTED["slow"][:2], 370.0))
    keys = leaf.pending_keys(CASES / "leaf_pending")
    judged = leaf.verdict(results, keys)
    assert judged.unlisted == [] and judged.stale == ["iffy-chain:block:syncgen_t2_slow"]
    assert judged.failures == ["iffy-chain:block:syncgen_t2_slow is in the pending list, but every figure it names "
                               "is within its limits"]
    layout = leaf.Layout("syncgen", "leaf", ("a:CLK",), {"SYNCA": "synca", "SYNCB": "syncb"},
                         {"SYNCA": ("synca",), "SYNCB": ("syncb",)})
    text = leaf.markdown([layout], results, leaf.Constraints(10e-9, 150e-12, {}), keys, "Made by `make block`.")
    assert "- iffy-chain:block:syncgen_t2_slow" in text and text.rstrip().endswith("The check fails.")


@pytest.mark.parametrize("slow, pending, code, cell", [
    ((*ROUTED["slow"][:2], ROUTED["slow"][2]), "leaf_pending", 0, "miss, listed (iffy-chain:block:syncgen_t2_slow)"),
    ((*ROUTED["slow"][:2], ROUTED["slow"][2]), "empty", 1, "miss, not listed"),
    ((*ROUTED["slow"][:2], 370.0), "leaf_pending", 1, "within"),
])
def test_main_fails_on_an_unlisted_miss_or_a_stale_row(monkeypatch, tmp_path, slow, pending, code, cell):
    layout = leaf.Layout("syncgen", "leaf", ("a:CLK",), {"SYNCA": "synca", "SYNCB": "syncb"},
                         {"SYNCA": ("synca",), "SYNCB": ("syncb",)})
    found = ([layout], routed(slow=slow), leaf.Constraints(10e-9, 150e-12, {}))
    monkeypatch.setattr(leaf, "measure", lambda *args, **kwargs: found)
    (tmp_path / "empty").write_text("# nothing pending\n")
    path = CASES / pending if pending != "empty" else tmp_path / pending
    result, text = run_main(tmp_path, tmp_path, pending=path,
                            extra=["--command", "make block", "--lef-dir", str(ROOT / "build" / "lef")])
    assert result == code
    row = next(line for line in text.splitlines() if line.startswith("| slow | ramp | syncgen | T2 - T1 |"))
    assert f"| {slow[2]:.1f} | 370.0 |" in row and row.endswith(f"| {cell} |")
    assert ("- iffy-chain:block:syncgen_t2_slow" in text) is (cell == "within")
    assert "Made by `make block` at revision" in text and "routed with the LEF in build/lef/" in text


def test_project_pending_list_reads():
    known = {f"iffy-chain:block:syncgen_{quantity}_{corner}" for quantity in ("t1", "t2") for corner in ("typ", "slow")}
    assert leaf.pending_keys() <= known


@pytest.mark.parametrize("text, message", [
    ("iffy-chain:block:syncgen_t2_slow\n", "line 2: cannot read"),
    ("iffy-chain:block:syncgen_t2_slow  Short.\n  The reason goes on.\n", "line 3: cannot read"),
    ("syncgen_t2_slow  Short.\n", "line 2: cannot read"),
    ("iffy-chain:block:syncgen_t3_slow  Short.\n", "syncgen_t3_slow names no figure"),
    ("iffy-chain:block:syncgen_t2_fast  Short.\n", "syncgen_t2_fast names no figure"),
    ("iffy-chain:block:syncgen_t2_slow  Short.\niffy-chain:block:syncgen_t2_slow  Again.\n", "listed twice"),
    (b"iffy-chain:block:syncgen_t2_slow  \xff\xfe\n", "cannot read the pending list"),
    (None, "cannot read the pending list"),
])
def test_garbled_or_missing_pending_list_fails(tmp_path, text, message):
    path = tmp_path / "pending"
    if isinstance(text, bytes):
        path.write_bytes(b"# open items\n" + text)
    elif text is not None:
        path.write_text("# open items\n" + text)
    with pytest.raises(leaf.LeafError, match=message):
        leaf.pending_keys(path)


def test_missing_pending_list_fails_before_any_run(tmp_path):
    code, text = run_main(tmp_path, block(tmp_path), pending=tmp_path / "none")
    assert code == 1
    assert "could not be made" in text and "cannot read the pending list" in text
    assert not (tmp_path / "block" / "syncgen").exists()


# committed reports

def test_dirty_tree_is_refused_for_a_committed_report(monkeypatch, tmp_path):
    monkeypatch.setattr(leaf, "describe", lambda: "abc1234-dirty")
    with pytest.raises(leaf.LeafError, match="uncommitted changes"):
        leaf.revision(ROOT / "reports" / "syncgen_leaf.md")
    assert leaf.revision(tmp_path / "syncgen_leaf.md") == "abc1234-dirty"
    monkeypatch.setattr(leaf, "describe", lambda: "abc1234")
    assert leaf.revision(ROOT / "reports" / "syncgen_leaf.md") == "abc1234"


def test_dirty_tree_writes_no_committed_report(monkeypatch, tmp_path):
    committed = tmp_path / "reports"
    monkeypatch.setattr(leaf, "COMMITTED", committed)
    monkeypatch.setattr(leaf, "describe", lambda: "abc1234-dirty")
    folder = block(tmp_path)
    code = leaf.main(["--block", str(folder), "--lib-dir", str(CASES / "syncgen_lib"),
                      "--extracted", str(CASES / "syncgen_standin.spice"), "--report", str(committed / "syncgen_leaf.md")])
    assert code == 1
    assert not (committed / "syncgen_leaf.md").exists() and not (folder / "syncgen").exists()


def test_report_names_its_own_command_line(tmp_path):
    code, text = run_main(tmp_path, block(tmp_path, sdc=None))
    assert code == 1
    assert f"Made by `python block/syncgen_leaf.py --block {tmp_path / 'block'} --lib-dir tests/cases/syncgen_lib " in text
    assert "from the Liberty in tests/cases/syncgen_lib/." in text


# refusals

@pytest.mark.parametrize("old, new, message", [
    ("*I *6:CLK I *D BSFF_X1", "*I *6:CLK O *D BSFF_X1", "clock leaf leaf has 2 drivers"),
    ("*I *5:X O *D sg13g2_buf_4", "*I *5:X I *D sg13g2_buf_4", "clock leaf leaf has 0 drivers"),
    ("5 *2:2 *3:1 0.0004", "5 *2:2 *4:1 0.0004", "net synca has a capacitor on leaf:2 and syncb:1, neither of them its own"),
])
def test_spef_that_the_deck_cannot_take_fails(tmp_path, old, new, message):
    folder = block(tmp_path, spef=None)
    shutil.copy(edited(tmp_path, "syncgen_block.spef", old, new), folder / "6_final.spef")
    code, text = run_main(tmp_path, folder)
    assert code == 1
    assert "could not be made" in text and message in text


def test_sync_net_on_an_input_port_fails(tmp_path):
    path = edited(tmp_path, "syncgen_block.v", " output synca;", " input synca;")
    with pytest.raises(leaf.LeafError, match="SYNCA net synca of syncgen is on input port synca"):
        leaf.layouts(leaf.read_netlist(path))


@pytest.mark.parametrize("old, new, message", [
    ("-period 4.0000", "-period four", "create_clock -period: 'four' is not a number"),
    ("-period 4.0000", "-period -4", "create_clock -period: '-4' is not a finite value"),
    ("-period 4.0000", "-period 0", "does not fit a period of 0 ns"),
    ("-period 4.0000", "-period", "create_clock -period: '\\[get_ports' is not a number"),
    ("set_clock_transition 0.1000", "set_clock_transition fast", "set_clock_transition: 'fast' is not a number"),
    ("set_clock_transition 0.1000", "set_clock_transition 0", "a clock transition of 0 ns"),
    ("set_clock_transition 0.1000", "set_clock_transition 1.21", "a clock transition of 1.21 ns does not fit"),
    ("set_clock_transition 0.1000 [get_clocks {clk}]", "", "exactly one create_clock"),
])
def test_garbled_sdc_period_or_transition_fails(tmp_path, old, new, message):
    with pytest.raises(leaf.LeafError, match=message):
        leaf.read_sdc(edited(tmp_path, "syncgen_block.sdc", old, new))


def test_transition_just_inside_half_the_period_is_read(tmp_path):
    # a 1.19 ns transition ramps for 1.98 ns of the 4 ns period
    constraints = leaf.read_sdc(edited(tmp_path, "syncgen_block.sdc", "set_clock_transition 0.1000", "set_clock_transition 1.19"))
    assert constraints.transition == pytest.approx(1.19e-9, rel=1e-12, abs=0)


@pytest.mark.parametrize("fall, rise", [(4.3e-9, 4.25e-9), (4.1e-9, 4.5e-9), (4.3e-9, 4.3e-9)])
def test_sync_sink_that_does_not_fall_and_then_rise_fails(fall, rise):
    found = leaf.Plan(None, 4.2e-9, "driver", {"flops_0": "a:CLK"}, {"synca_0": "hard:SYNCA"}, {"syncb_0": "syncb"})
    results = {"driver": 4.25e-9, "flops_0": 4.26e-9, "synca_0": 4.5e-9, "synca_0_fall": 4.3e-9, "syncb_0": rise,
               "syncb_0_fall": fall}
    with pytest.raises(leaf.LeafError, match="syncb at typ does not fall and then rise after the clock edge"):
        leaf.edges(found, results, "typ")


def test_sync_sink_that_never_falls_is_named(monkeypatch, tmp_path):
    output = (CASES / "leaf_no_pulse.out").read_text()
    monkeypatch.setattr(leaf.spice, "run", lambda deck, root=None: leaf.spice.parse(output, deck.results))
    with pytest.raises(leaf.LeafError, match="hard:SYNCA at typ does not fall and then rise after the clock edge, "
                                             "ngspice finds no rise"):
        leaf.measure(block(tmp_path), CASES / "syncgen_lib", CASES / "syncgen_standin.spice", corners=("typ",), jobs=1)


# the leaf driver cell

def test_cell_drive_puts_the_kit_driver_on_the_leaf_with_the_ramp_on_its_input(tmp_path):
    netlist = leaf.read_netlist(CASES / "syncgen_block.v")
    (layout,) = leaf.layouts(netlist)
    nets = leaf.read_spef(CASES / "syncgen_block.spef")
    constraints = leaf.read_sdc(CASES / "syncgen_block.sdc")
    cell = leaf.decks.prepare(CASES / "syncgen_standin.spice", leaf.get("SYNCGEN_X1"), tmp_path)
    libraries = [leaf.liberty.read(CASES / "syncgen_lib" / "iffy_typ.lib")]
    corner = leaf.tech.corner("typ")
    ramp = leaf.plan(layout, nets, netlist, cell, libraries, constraints, corner, "ramp")
    driven = leaf.plan(layout, nets, netlist, cell, libraries, constraints, corner, "cell")
    lines = driven.deck.body.splitlines()
    assert leaf.kit_ports("sg13g2_buf_4") == ["X", "A", "VDD", "VSS"]
    (instance,) = [line for line in lines if line.startswith("xdriver ")]
    output = re.search(r"(?m)^meas tran driver when v\((\w+)\)", driven.deck.body)[1]
    assert instance == f"xdriver {output} driver_input vdd 0 sg13g2_buf_4"
    assert f'.include "{leaf.KIT_NETLIST}"' in lines
    (source,) = [line for line in lines if line.startswith("vclk ")]
    (ramped,) = [line for line in ramp.deck.body.splitlines() if line.startswith("vclk ")]
    assert source.split()[1] == "driver_input" and source.split()[3:] == ramped.split()[3:]
    assert ramped.split()[1] == output and driven.deck.name.endswith("_cell") and ramp.deck.name.endswith("_ramp")


@pytest.mark.parametrize("netlist_edit, spef_edit, message", [
    (None, ("*I *5:X O *D sg13g2_buf_4", "*P leafclock I"), "driven by port leafclock"),
    ((" sg13g2_buf_4 clkbuf (.X(leaf),", " sg13g2_nand2_1 clkbuf (.Y(leaf),"), ("*5:X O", "*5:Y O"),
     "the inputs A, B; one is needed"),
    ((" sg13g2_buf_4 clkbuf ", " sg13g2_nocell_1 clkbuf "), None, "has no subcircuit sg13g2_nocell_1"),
])
def test_leaf_driver_that_the_deck_cannot_take_fails(tmp_path, netlist_edit, spef_edit, message):
    folder = block(tmp_path, netlist=None if netlist_edit else "syncgen_block.v", spef=None if spef_edit else "syncgen_block.spef")
    if netlist_edit:
        shutil.copy(edited(tmp_path, "syncgen_block.v", *netlist_edit), folder / "6_final.v")
    if spef_edit:
        shutil.copy(edited(tmp_path, "syncgen_block.spef", *spef_edit), folder / "6_final.spef")
    with pytest.raises(leaf.LeafError, match=message):
        leaf.measure(folder, CASES / "syncgen_lib", CASES / "syncgen_standin.spice", corners=("typ",), jobs=1,
                     drives=("cell",))


def test_missing_kit_netlist_fails(tmp_path):
    with pytest.raises(leaf.LeafError, match="no kit netlist"):
        leaf.kit_ports("sg13g2_buf_4", tmp_path / "none.spice")


def test_driver_output_that_does_not_rise_after_the_edge_fails():
    found = leaf.Plan(None, 4.2e-9, "driver", {"flops_0": "a:CLK"}, {"synca_0": "hard:SYNCA"}, {"syncb_0": "syncb"}, "cell")
    results = {"driver": 4.2e-9, "flops_0": 4.26e-9, "synca_0": 4.5e-9, "synca_0_fall": 4.3e-9, "syncb_0": 4.7e-9,
               "syncb_0_fall": 4.4e-9}
    with pytest.raises(leaf.LeafError, match="driver's output at typ does not rise"):
        leaf.edges(found, results, "typ")
    results["driver"] = 4.21e-9
    assert leaf.edges(found, results, "typ").flops == {"a:CLK": pytest.approx(50e-12, rel=1e-9, abs=0)}


# routed figures against a hand calculation

def ramp_lag(rc, length):
    """How far the half-swing crossing of one RC lags that of a straight ramp of the given length into it."""
    return rc * math.log(2 * rc / length * (math.exp(length / rc) - 1)) - length / 2


@pytest.mark.ngspice
def test_small_block_against_a_hand_calculation(tmp_path):
    """The stand-in block through the whole check: its layout, the far sinks, the flop edges and the figures against
    Elmore delays of its networks. The SYNC nets' 4 kOhm wires are cut to 400 Ohm, so that the SYNCB net settles
    within the SYNCB pulse and every step is one RC. The far sinks stay the ones at the end of those wires.

    Hand calculation (fF and ps), with the 0.1 ns clock transition making a 167 ps ramp at the leaf driver:
    - T0 at lane[1].flop:CLK: Elmore RC of the leaf, 15 Ohm x 12.9 fF + 5 kOhm x 5.9 fF + 5 kOhm x 2.5 fF = 42.2.
      The ramp is four times longer, so the pin lags by about the RC. T0 at lane[0].flop:CLK is 0.2.
    - SYNCA rises when the stand-in's late node (1 kOhm, 300 fF) crosses half VDD: 211.8 after the clock, the lag
      of one RC behind the ramp (0.69 RC would give 207).
    - The SYNCA net from the stand-in's 500 Ohm to hard:SYNCA: 0.69 x (510 Ohm x 21.9 fF + 400 Ohm x 8.5 fF
      + 400 Ohm x 4.5 fF) = 11.3, and 0.69 x 500 Ohm x 21.9 fF = 7.6 to the generator's own SYNCA pin.
    - The slow node (1 kOhm, 200 fF) follows the SYNCA pin. The pulse is 211.8 wide, so slow falls only to
      exp(-211.8 / 200) of VDD and crosses half again 200 x ln(2 (1 - exp(-211.8 / 200))) = 53.5 after SYNCA rises.
    - The SYNCB net to the syncb port: 0.69 x (510 Ohm x 22.5 fF + 400 Ohm x 15 fF + 400 Ohm x 11 fF) = 15.2.

    So T1 - T0 is 211.8 + 11.3 - 42.2 = 180.9 at the latest flop and 222.9 at the earliest, and T2 - T1 is
    7.6 + 53.5 + 15.2 - 11.3 = 64.9. The run on top of revision 237f9ac gave 184.9, 225.5 and 68.1 at typ and
    185.1, 225.6 and 68.2 at slow. The 10% catches a factor of 2 in any RC, the earliest and latest flops exchanged (225.5 against 180.9), a SYNC
    fall taken for its rise and SYNCA exchanged with SYNCB."""
    femto = 1e-15
    leaf_rc = 15 * 12.9 * femto + 5000 * (3.4 + 2.5) * femto + 5000 * 2.5 * femto
    late = ramp_lag(1e3 * 300 * femto, 0.1e-9 / 0.6)
    synca_far = math.log(2) * (510 * 21.9 * femto + 400 * 8.5 * femto + 400 * 4.5 * femto)
    synca_pin = math.log(2) * 500 * 21.9 * femto
    recover = 200e-12 * math.log(2 * (1 - math.exp(-late / 200e-12)))
    syncb_far = math.log(2) * (510 * 22.5 * femto + 400 * 15 * femto + 400 * 11 * femto)
    expected = {"T1 - T0, latest flop": late + synca_far - leaf_rc,
                "T1 - T0, earliest flop": late + synca_far - 0.2e-12,
                "T2 - T1": synca_pin + recover + syncb_far - synca_far}

    folder = block(tmp_path, spef=None)
    text = (CASES / "syncgen_block.spef").read_text()
    (folder / "6_final.spef").write_text(re.sub(r" 4000$", " 400", text, flags=re.M))
    code, report = run_main(tmp_path, folder)
    assert code == 0
    rows = [[cell.strip() for cell in line.split("|")[1:-1]] for line in report.splitlines() if line.startswith("| ")]
    for corner in ("typ", "slow"):
        (edges,) = [row for row in rows if row[:3] == [corner, "ramp", "syncgen"] and "(lane" in row[3]]
        assert "(lane[0].flop:CLK)" in edges[3] and "(lane[1].flop:CLK)" in edges[4] and float(edges[5]) > 20
        assert edges[6:8] == ["hard:SYNCA", "syncb"]
        figures = {row[3]: float(row[4]) * 1e-12 for row in rows if row[:3] == [corner, "ramp", "syncgen"] and "T" in row[3]}
        assert figures == pytest.approx(expected, rel=0.10, abs=0)

        # Driven by sg13g2_buf_4, the leaf sees a sharper edge than the 167 ps ramp, so the far flop lags the
        # driver's output by 0.69 of the Elmore RC for a step (29.1 ps) up to the RC itself for a slow ramp.
        (edges,) = [row for row in rows if row[:3] == [corner, "cell", "syncgen"] and "(lane" in row[3]]
        assert "(lane[0].flop:CLK)" in edges[3] and "(lane[1].flop:CLK)" in edges[4]
        assert math.log(2) * leaf_rc * 1e12 - 1 < float(edges[5]) < leaf_rc * 1e12 + 1
