"""The wiring plan compiler: each broken rule fails with the net and the place, and a plan draws the same twice."""

import pytest

from iffy_chain.layout import plan, rowcell
from iffy_chain.layout.plan import PlanError

from test_layout import case

CASES = __import__("pathlib").Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def twoinv():
    return case("twoinv")


def grid_plan():
    return (CASES / "twoinv.wiring").read_text()


def trunk_plan():
    return (CASES / "twoinv_trunk.wiring").read_text()


def edited(text, old, new):
    assert old in text, old
    return text.replace(old, new, 1)


@pytest.mark.parametrize("text", [grid_plan(), trunk_plan()], ids=["grid", "trunk"])
def test_both_drafts_of_the_test_cell_compile(twoinv, text):
    drawing = rowcell.draw(twoinv, wiring=text)
    assert set(drawing.pins) == {"A", "Y", "VDD", "VSS"}


def fails(circuit, text, pattern):
    with pytest.raises(PlanError, match=pattern):
        rowcell.draw(circuit, wiring=text)


def test_clash_between_nets_names_both_and_the_place(twoinv):
    text = edited(grid_plan(), "m1 MP1+2 n0..n6 ;", "m1 MP1+2 n0..n6 ; m1 MP1+1 n4..n6 ;")
    fails(twoinv, text, r"net Y: 'm1 MP1\+1 n4\.\.n6' at \(.* um: Metal1 is too close to net X")


def test_net_that_misses_a_terminal_fails(twoinv):
    text = edited(grid_plan(), " ; m1 MP0-1 p5..p0", "")
    fails(twoinv, text, r"net X does not join its PMOS diffusion at 0.45 um")


def test_wire_on_a_contact_of_another_net_fails(twoinv):
    text = edited(grid_plan(), "m1 MP0 n7 ;", "m1 MP0 n7 ; m1 MP0+1 n0 ;")
    fails(twoinv, text, r"net A: 'm1 MP0\+1 n0' .*too close to net VSS")


def test_gate_contact_outside_its_range_fails(twoinv):
    text = edited(grid_plan(), "gate MP1 n4", "gate MP1 p0")
    fails(twoinv, text, r"net X: 'gate MP1 p0': the gate contact may sit from 1.25 to 2.24 um, not at 3.15 um")


def test_two_vias_of_one_net_a_slot_apart_fail(twoinv):
    # 0.255 um apart, a 0.065 um gap against V1.b
    text = edited(grid_plan(), "   m1 MP1 n3..n4", "   m1 MP1 n3..n4 ; via MP0-1 n3 ; via MP0 n3")
    fails(twoinv, text, r"net X: 'via MP0 n3' .*two Via1 of net X stand closer than V1.b")


def test_two_vias_of_one_net_two_slots_apart_pass(twoinv):
    text = edited(grid_plan(), "   m1 MP1 n3..n4", "   m1 MP1 n3..n4 ; via MP0-1 n3 ; via MP0+1 n3")
    rowcell.draw(twoinv, wiring=text)


def test_access_via_on_its_own_metal2_fails(twoinv):
    text = edited(trunk_plan(), "spot MP1+1 p0 upright", "spot MP1+1 n0 upright")
    fails(twoinv, text, r"net Y: 'spot MP1\+1 n0 upright' .*pin Y's access via is on its own Metal2")


def test_band_lane_beside_another_nets_metal2_fails(twoinv):
    # A's lane to both edges at MP0 passes 5 nm from X's Metal2 jumper at MP0-1; one slot further (the draft) it keeps clear
    text = edited(trunk_plan(), "band MP0+1 n12 both flat", "band MP0 n12 both flat")
    fails(twoinv, text, r"net A: 'band MP0 n12 both flat' at .*: Metal2 is too close to net X")


def test_pin_with_no_spot_fails(twoinv):
    text = edited(grid_plan(), " ; spot MP1+1 n0", "")
    fails(twoinv, text, r"pin Y has no spot")


def test_net_that_the_circuit_lacks_fails(twoinv):
    fails(twoinv, grid_plan() + "Z  m1 MP0 n7\n", r"net Z is not a net of TWOINV_TEST")


def test_net_of_the_circuit_that_the_plan_lacks_fails(twoinv):
    text = edited(grid_plan(), "A  gate MP0 n7 ; m1 MP0 n7 ; band MP0 n7 up\n", "")
    fails(twoinv, text, r"net A of TWOINV_TEST has no entry")


def test_column_of_no_device_fails(twoinv):
    text = edited(grid_plan(), "spot MP1+1 n0", "spot MP9+1 n0")
    fails(twoinv, text, r"'spot MP9\+1 n0': no device MP9 in TWOINV_TEST")


@pytest.mark.parametrize("old, new, pattern", [
    ("gate MP1 n4 ;", "gate MP1 ;", r"gate takes DEVICE TRACK"),
    ("m1 n3 MP0-2..MP1", "m1 n3 MP0-2...MP1", r"'.MP1' is not a column"),
    ("m1 n3 MP0-2..MP1", "m1 n3 MP0-2..", r"cannot read the span"),
    ("m1 n3 MP0-2..MP1", "wire n3 MP0-2..MP1", r"no item 'wire'"),
    ("m1 MP1 n3..n4", "m1 MP1 n3..n4 ;; m1 MP1 n4", r"an empty item"),
    ("m1 MP1 n3..n4", "m1 MP1 q3..n4", r"'q3' is not a track"),
    ("m1 MP1 n3..n4", "m1 MP1 n3..n40", r"track n40 lies outside the gap"),
    ("spot MP1+1 n0", "spot MP1+1 n0 sideways", r"spot takes COL TRACK"),
    ("band MP0 n7 up", "band MP0 n7 across", r"the direction must be one of"),
    ("style grid", "style maze", r"style must be one of"),
    ("style grid\n", "", r"no style line"),
    ("Y  m1", "Y= m1", r"'Y=' is not a net name"),
    ("A  gate", "X  gate", r"net X has a second entry"),
])
def test_garbled_line_fails(twoinv, old, new, pattern):
    fails(twoinv, edited(grid_plan(), old, new), pattern)


def test_grid_track_off_the_grid_fails(twoinv):
    # n8 lies between p7 and p6, off the grid's heights
    fails(twoinv, edited(grid_plan(), "gate MP0 n7 ; m1 MP0 n7 ; band MP0 n7 up", "gate MP0 n8 ; m1 MP0 n8 ; band MP0 n8 up"),
          r"track n8 is not a grid height")


def test_trunk_via_needs_its_form(twoinv):
    fails(twoinv, edited(trunk_plan(), "via MP0-1 p0 upright", "via MP0-1 p0"), r"via takes COL TRACK FORM")


def test_rail_takes_no_entry(twoinv):
    fails(twoinv, grid_plan() + "VDD  m1 MP0 n7\n", r"the rail VDD is drawn by the generator")


def test_piece_that_joins_no_terminal_fails(twoinv):
    text = edited(trunk_plan(), "m1 n12 MP0..MP0+1 ;", "m1 n12 MP0..MP0+1 ; m1 MP1 n8 ;")
    fails(twoinv, text, r"net A has Metal1 at \(1.135, 1.91; 1.295, 2.07\) um that joins none of its terminals")


def test_column_outside_the_cell_fails(twoinv):
    fails(twoinv, edited(grid_plan(), "spot MP1+1 n0", "spot MP1+3 n0"), r"column MP1\+3 lies outside the cell")


@pytest.mark.xdist_group("plugin")
def test_plan_compiled_twice_gives_the_same_gds(tmp_path):
    from iffy_chain.circuits import get
    from iffy_chain.views import gds
    circuit = get("MAJ3_X1")
    found = []
    for name in ("first", "second"):
        # one cell of a name at a time in the plugin's layout
        component = gds.component(rowcell.draw(circuit))
        component.write_gds(str(tmp_path / f"{name}.gds"))
        component.delete()
        found.append((tmp_path / f"{name}.gds").read_bytes())
    assert found[0] == found[1]


def test_every_committed_plan_says_it_is_kept_by_hand():
    from iffy_chain.circuits import CELLS, get
    for name in CELLS:
        header = get(name).wiring.read_text().splitlines()[:3]
        assert "kept by hand, and is not regenerated" in header[0]
        assert "revision" in header[1]


def test_the_build_imports_no_router():
    import subprocess
    import sys
    script = ("import sys; from iffy_chain import cli; from iffy_chain.layout import rowcell; "
              "from iffy_chain.circuits import get; rowcell.draw(get('MAJ3_X1')); "
              "print(sorted(name for name in sys.modules if 'drafting' in name))")
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, check=True)
    assert done.stdout.strip() == "[]"


def test_draft_points_fall_into_maximal_runs_and_single_points():
    from iffy_chain.layout.drafting import propose
    found, singles = propose.runs([(0, 0), (1, 0), (2, 0), (2, 1), (2, 2), (5, 5), (7, 5)])
    assert sorted(found) == [(0, [(0, 0), (1, 0), (2, 0)]), (1, [(2, 0), (2, 1), (2, 2)])]
    assert singles == [(5, 5), (7, 5)]


def test_draft_names_a_column_after_a_device_of_its_own_net(twoinv):
    from iffy_chain.layout.drafting import propose
    _, placement, channel, _, _ = rowcell.prepare(twoinv)
    namer = propose.Namer(twoinv, placement, channel)
    # slot 2 lies between MP0 (slot 1, on A and X) and MP1 (slot 3, on X and Y)
    assert namer.column(2, "Y") == "MP1-1" and namer.column(2, "A") == "MP0+1"
    assert namer.track(channel.n_row) == "n0" and namer.track(channel.p_row - 2 * plan.track_step(channel.rules)) == "p2"
