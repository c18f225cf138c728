import re

import pytest

from iffy_chain import circuits
from iffy_chain.layout import rowcell
from iffy_chain.views import lef


def test_only_the_rails_abut(maj3, tmp_path):
    circuit = circuits.get("MAJ3_X1")
    text = lef.write(circuit, maj3, tmp_path / "MAJ3_X1.lef").read_text()
    pins = dict(re.findall(r"(?s)PIN (\w+)\n(.*?)END \1", text))
    assert sorted(pins) == sorted(circuit.ports)
    assert {name for name, body in pins.items() if "SHAPE ABUTMENT" in body} == {"VDD", "VSS"}


def test_antenna_areas_of_one_input_and_the_output_match_a_hand_calculation(maj3, tmp_path):
    from iffy_chain.layout.rules import row
    rules = row()
    circuit = circuits.get("MAJ3_X1")
    text = lef.write(circuit, maj3, tmp_path / "MAJ3_X1.lef").read_text()
    gate = float(re.search(r"PIN A\n.*?ANTENNAGATEAREA (\S+)", text, re.S)[1])
    diffusion = float(re.search(r"PIN Y\n.*?ANTENNADIFFAREA (\S+)", text, re.S)[1])
    length = rules.rule["Gat_a"] / 1000
    # A drives MP0, MP4 (0.84 um) and MN0, MN4 (0.55 um); Y is the drain of MP5 (1.12 um) and MN5 (0.74 um) at
    # the cell's end, from the gate edge to the end of the Activ
    assert gate == pytest.approx(2 * (0.84 + 0.55) * length, abs=1e-4)
    reach = (rules.slot - rules.rule["Gat_a"] / 2 + rules.end_extension) / 1000
    assert diffusion == pytest.approx((1.12 + 0.74) * reach, abs=1e-4)


def test_written_rectangles_are_no_thinner_than_the_metal(maj3, tmp_path):
    from iffy_chain.layout.rules import row
    least = row().rule["M1_a"] / 1000
    circuit = circuits.get("MAJ3_X1")
    text = lef.write(circuit, maj3, tmp_path / "MAJ3_X1.lef").read_text()
    for box in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+)", text):
        x0, y0, x1, y1 = map(float, box)
        assert min(x1 - x0, y1 - y0) >= least - 1e-9, box


def test_sliver_is_widened_inside_the_union_and_a_lone_thin_piece_fails():
    from iffy_chain.layout.geometry import Rect
    # the trunk ends inside the pad, so that the stretch meets the pad only and is not joined to the trunk
    pad, trunk, stretch = Rect(3290, 1695, 3580, 1905), Rect(500, 1740, 3570, 1900), Rect(3580, 1740, 3600, 1900)
    found = lef.boxes([pad, trunk, stretch], 160)
    assert (3440, 1740, 3600, 1900) in found
    assert all(min(x1 - x0, y1 - y0) >= 160 for x0, y0, x1, y1 in found)
    with pytest.raises(ValueError, match="thinner"):
        lef.boxes([trunk, Rect(3000, 1900, 3040, 2300), Rect(2900, 2300, 3400, 2500)], 160)


@pytest.mark.parametrize("width", [105, 110])
def test_a_widened_sliver_stays_on_the_grid(width):
    from iffy_chain.layout.geometry import Rect
    # a 105 nm sliver falls 55 nm short of 160, which cannot be split evenly on the 5 nm grid; it lies in the union of
    # two pieces and inside neither
    left, right = Rect(1300, 1160, 1500, 1500), Rect(1500, 1100, 1700, 1550)
    sliver = Rect(1450, 1200, 1450 + width, 1450)
    found = lef.boxes([left, right, sliver], 160)
    assert len(found) == 3 and all(value % 5 == 0 for box in found for value in box), found
    assert all(min(x1 - x0, y1 - y0) >= 160 for x0, y0, x1, y1 in found)


def test_a_drawn_rectangle_off_the_grid_fails():
    from iffy_chain.layout.geometry import Rect
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        lef.boxes([Rect(1000, 1000, 1163, 1160)], 160)


def test_input_of_a_pass_gate_has_diffusion_area_and_no_gate_area(tmp_path):
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).parent / "cases"))
    import passgate
    circuit = passgate.circuit().check()
    from iffy_chain.layout.drafting import propose
    drawing = rowcell.draw(circuit, wiring=propose.draft(circuit, "grid"))
    text = lef.write(circuit, drawing, tmp_path / "PASSGATE_TEST.lef").read_text()
    pins = dict(re.findall(r"(?s)PIN (\w+)\n(.*?)END \1", text))
    assert "ANTENNADIFFAREA" in pins["A"] and "ANTENNAGATEAREA" not in pins["A"]
    assert "ANTENNAGATEAREA" in pins["EN"] and "ANTENNADIFFAREA" not in pins["EN"]


def test_input_that_reaches_nothing_fails(tmp_path):
    circuit = circuits.get("MAJ3_X1")
    drawing = rowcell.draw(circuit)
    del drawing.gate_area["A"]
    with pytest.raises(ValueError, match="input A reaches neither"):
        lef.write(circuit, drawing, tmp_path / "MAJ3_X1.lef")


def test_rectangles_of_one_width_in_line_are_joined_and_others_are_not():
    assert lef.joined({(0, 0, 10, 2), (10, 0, 20, 2)}) == [(0, 0, 20, 2)]
    assert lef.joined({(10, 0, 20, 2), (0, 0, 12, 2)}) == [(0, 0, 20, 2)]
    assert lef.joined({(0, 0, 10, 2), (11, 0, 20, 2)}) == [(0, 0, 10, 2), (11, 0, 20, 2)]
    assert lef.joined({(0, 0, 10, 2), (10, 0, 20, 3)}) == [(0, 0, 10, 2), (10, 0, 20, 3)]
    assert lef.joined({(0, 0, 2, 10), (0, 5, 2, 20), (0, 20, 2, 30)}) == [(0, 0, 2, 30)]
