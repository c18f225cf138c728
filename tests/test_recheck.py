"""The bar, the bracket and the Liberty readings of the constraint recheck."""

import pytest
from conftest import CASES

from iffy_chain.characterise import recheck, sequential

RACES = {race.name: race for race in sequential.scan_flop().races}
LIBRARY = CASES / "recheck.lib"


@pytest.mark.parametrize("span, resolution, steps", [(0.2e-9, 1e-12, 9), (0.256e-9, 1e-12, 9), (0.257e-9, 1e-12, 10),
                                                     (1e-12, 1e-12, 1)])
def test_steps_bring_the_bracket_to_the_resolution(span, resolution, steps):
    assert recheck.steps_for(span, resolution) == steps
    assert 2 * span / 2 ** steps <= resolution


@pytest.mark.parametrize("span, resolution", [(0, 1e-12), (1e-10, 0), (-1e-10, 1e-12)])
def test_a_bracket_or_resolution_of_no_width_fails(span, resolution):
    with pytest.raises(recheck.RecheckError):
        recheck.steps_for(span, resolution)


@pytest.mark.parametrize("table, missed", [(104.99, False), (105.01, True), (95.01, False), (94.99, True)])
def test_five_percent_either_way_of_a_long_constraint(table, missed):
    assert recheck.miss(100e-12, table * 1e-12) is missed


@pytest.mark.parametrize("bisected, table, missed", [(10.0, 11.99, False), (10.0, 12.01, True), (12.0, 10.01, False),
                                                     (12.0, 9.99, True), (-10.0, -8.01, False), (-10.0, -7.99, True)])
def test_two_ps_either_way_of_a_short_or_negative_constraint(bisected, table, missed):
    assert recheck.miss(bisected * 1e-12, table * 1e-12) is missed


def test_width_search_keeps_its_floor_and_a_setup_search_is_centred():
    width = recheck.search(recheck.Point(RACES["width_CLK_high_Q1"], 20e-12, 20e-12, 50e-12), span=0.2e-9)
    assert width.floor == pytest.approx(20e-12 / 0.6) and width.unsafe == width.floor and width.floor_first
    assert width.safe == pytest.approx(250e-12) and width.steps == 9
    setup = recheck.search(recheck.Point(RACES["setup_D_rise"], 20e-12, 200e-12, -30e-12), span=0.1e-9)
    assert (setup.safe, setup.unsafe) == (pytest.approx(70e-12), pytest.approx(-130e-12)) and setup.floor is None
    assert (setup.pin_slew, setup.related_slew) == (20e-12, 200e-12)



def test_search_above_the_table_tries_the_table_first_and_takes_it_where_it_passes():
    width = recheck.search(recheck.Point(RACES["width_CLK_high_Q1"], 20e-12, 20e-12, 300e-12), span=0.05e-9, above=True)
    assert (width.floor, width.unsafe, width.safe) == (300e-12, 300e-12, pytest.approx(350e-12)) and width.floor_first
    assert width.next_offset() == 300e-12
    width.record(300e-12, True)
    assert width.next_offset() is None and width.value == 300e-12


def test_search_above_the_table_bisects_a_need_above_it():
    hold = recheck.search(recheck.Point(RACES["hold_D_rise"], 20e-12, 200e-12, 40e-12), span=0.05e-9, above=True)
    assert (hold.floor, hold.safe, hold.point) == (40e-12, pytest.approx(90e-12), (20e-12, 200e-12))
    hold.record(40e-12, False)
    while (offset := hold.next_offset()) is not None:
        hold.record(offset, offset >= 61.5e-12)
    assert hold.value == pytest.approx(61.5e-12, abs=1e-12) and hold.value >= 61.5e-12


def test_search_above_a_table_width_shorter_than_its_edges_starts_at_the_edges():
    width = recheck.search(recheck.Point(RACES["width_SCB_SO1"], 120e-12, 120e-12, 150e-12), span=0.05e-9, above=True)
    assert width.floor == width.unsafe == pytest.approx(200e-12) and width.safe == pytest.approx(250e-12)

def test_liberty_values_are_read_at_the_given_slews():
    setup = recheck.table_value(LIBRARY, "FLOP_X1", "D", "CLK", "setup_rising", "rise_constraint", (20e-12, 200e-12))
    assert setup == pytest.approx(30e-12)
    width = recheck.table_value(LIBRARY, "FLOP_X1", "CLK", "CLK", "min_pulse_width", "rise_constraint", (110e-12,))
    assert width == pytest.approx(250e-12)
    assert recheck.max_capacitance(LIBRARY, "FLOP_X1", "Q") == pytest.approx(35e-15)


def test_a_slew_is_read_at_the_input_slew_and_load_of_the_arc_without_a_condition():
    # the arc with when D comes first in the file and is 40 ps slower
    slew = recheck.table_value(LIBRARY, "FLOP_X1", "Q", "CLK", "rising_edge", "rise_transition", (200e-12, 1e-15))
    assert slew == pytest.approx(70e-12)
    assert recheck.table_value(LIBRARY, "FLOP_X1", "Q", "CLK", "rising_edge", "rise_transition", (20e-12, 35e-15)) == pytest.approx(150e-12)


@pytest.mark.parametrize("call, message", [
    (lambda: recheck.table_value(LIBRARY, "FLOP_X1", "D", "CLK", "hold_rising", "rise_constraint", (20e-12, 20e-12)),
     "no rise_constraint of FLOP_X1/D hold_rising"),
    (lambda: recheck.table_value(LIBRARY, "OTHER_X1", "D", "CLK", "setup_rising", "rise_constraint", (20e-12, 20e-12)),
     "0 cells named OTHER_X1"),
    (lambda: recheck.table_value(LIBRARY, "FLOP_X1", "Q", "CLK", "rising_edge", "fall_transition", (20e-12, 1e-15)),
     "no fall_transition of FLOP_X1/Q rising_edge"),
    (lambda: recheck.max_capacitance(LIBRARY, "FLOP_X1", "QN"), "no max_capacitance of FLOP_X1/QN"),
    (lambda: recheck.max_capacitance(LIBRARY, "FLOP_X1", "D"), "no max_capacitance of FLOP_X1/D"),
])
def test_a_missing_table_cell_or_limit_fails(call, message):
    with pytest.raises(recheck.RecheckError, match=message):
        call()


def test_a_garbled_limit_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(LIBRARY.read_text().replace("max_capacitance : 0.035;", "max_capacitance : heavy;"))
    with pytest.raises(recheck.RecheckError, match="no max_capacitance of FLOP_X1/Q"):
        recheck.max_capacitance(path, "FLOP_X1", "Q")
