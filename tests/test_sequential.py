import re

import pytest
from conftest import CASES, close, ngspice, ramp_wave

from iffy_chain import characterise, circuits, report, spice, tech
from iffy_chain.characterise import decks, sequential, tables
from iffy_chain.views import cdl, liberty, verilog

VDD = 1.2
RACES = {race.name: race for race in sequential.scan_flop().races}


# The failure criterion

def standing_wave(start, end, level, bump=0.0, at=None, step=2e-12):
    """An output that stands at level and moves by bump (volts, toward the other rail) around at."""
    times = [start + k * step for k in range(int((end - start) / step) + 1)]
    sign = -1 if level else 1
    return times, [level * VDD + (sign * bump if at is not None and abs(time - at) < 20e-12 else 0.0) for time in times]


def test_push_out_just_past_the_limit_fails_and_just_inside_passes():
    race, events, reference = RACES["setup_D_rise"], (0.9e-9, 1.0e-9), 150e-12
    for share, passed in ((1 + sequential.PUSH_OUT * 1.02, False), (1 + sequential.PUSH_OUT * 0.98, True)):
        times, volts = ramp_wave(0.8e-9, 1.0e-9 + reference * share, 3e-9)
        outcome = sequential.judge(times, volts, VDD, race, events, reference)
        assert outcome.passed is passed, outcome.reason
        assert outcome.delay == pytest.approx(reference * share, abs=1e-13)


def test_delay_is_taken_from_the_edge_that_moves_the_output():
    times, volts = ramp_wave(0.0, 1.5e-9, 3e-9)
    setup, width = RACES["setup_SI_rise"], RACES["width_CLK_low_Q1"]
    assert setup.moves == "pin" and width.moves == "related"
    assert sequential.judge(times, volts, VDD, setup, (1.2e-9, 1.3e-9)).delay == pytest.approx(0.3e-9, abs=1e-13)
    assert sequential.judge(times, volts, VDD, width, (1.2e-9, 1.3e-9)).delay == pytest.approx(0.2e-9, abs=1e-13)


@pytest.mark.parametrize("expected", [0, 1])
def test_end_just_past_the_wrong_value_limit_fails_and_just_inside_passes(expected):
    race = RACES["hold_SI_rise"] if expected == 0 else RACES["hold_SI_fall"]
    for share, passed in ((1.02, False), (0.98, True)):
        times, volts = standing_wave(0.0, 2e-9, expected)
        volts[-1] = expected * VDD + (1 if expected == 0 else -1) * sequential.WRONG * VDD * share
        assert sequential.judge(times, volts, VDD, race, (1.1e-9, 1.0e-9)).passed is passed


def test_a_standing_output_that_strays_just_past_the_limit_fails():
    race = RACES["hold_CLK_CAPTURE_SO0"]
    for share, passed in ((1.02, False), (0.98, True)):
        times, volts = standing_wave(0.0, 2e-9, 0, sequential.WRONG * VDD * share, at=1.2e-9)
        outcome = sequential.judge(times, volts, VDD, race, (1.1e-9, 1.0e-9))
        assert outcome.passed is passed
        assert outcome.stray == pytest.approx(sequential.WRONG * share, rel=1e-6)


def test_a_stray_before_the_race_is_not_judged():
    times, volts = standing_wave(0.0, 2e-9, 0, 0.5 * VDD, at=0.5e-9)
    assert sequential.judge(times, volts, VDD, RACES["hold_SI_rise"], (1.1e-9, 1.0e-9)).passed


def test_an_output_that_never_switches_fails():
    times, volts = standing_wave(0.0, 2e-9, 1)
    outcome = sequential.judge(times, volts, VDD, RACES["setup_D_rise"], (0.9e-9, 1.0e-9), 1e-10)
    assert not outcome.passed and "never crosses" in outcome.reason


def test_waves_that_end_before_the_race_or_a_garbled_race_raise():
    times, volts = ramp_wave(0.0, 0.5e-9, 0.8e-9)
    with pytest.raises(sequential.SequenceError, match="before the race"):
        sequential.judge(times, volts, VDD, RACES["setup_D_rise"], (0.9e-9, 1.0e-9))
    times, volts = ramp_wave(0.0, 1.5e-9, 3e-9)
    garbled = sequential.Race("odd", "setup", "D", 1, "CLK", 1, {}, (), "Q", 1, "clock")
    with pytest.raises(sequential.SequenceError, match="not pin or related"):
        sequential.judge(times, volts, VDD, garbled, (0.9e-9, 1.0e-9))


# Reading the waves

def test_waves_are_read_by_column():
    times, (q, so) = sequential.read_waves(CASES / "sequential_waves.txt", 2)
    assert len(times) == 31 and times[10] == pytest.approx(1e-9)
    assert q[0] == 0.0 and q[-1] == pytest.approx(VDD) and set(so) == {0.0}


@pytest.mark.parametrize("name, message", [
    ("sequential_waves_garbled.txt", "cannot read line 13"),
    ("sequential_waves_short.txt", "line 6 holds 2 numbers"),
    ("sequential_waves_nan.txt", "not a number"),
    ("sequential_waves_missing.txt", "wrote no waves"),
])
def test_garbled_or_missing_waves_raise(name, message):
    with pytest.raises(sequential.SequenceError, match=message):
        sequential.read_waves(CASES / name, 2)


def test_waves_whose_times_do_not_rise_raise(tmp_path):
    lines = (CASES / "sequential_waves.txt").read_text().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    (tmp_path / "waves.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(sequential.SequenceError, match="do not rise"):
        sequential.read_waves(tmp_path / "waves.txt", 2)


def test_empty_waves_raise(tmp_path):
    (tmp_path / "waves.txt").write_text("\n")
    with pytest.raises(sequential.SequenceError, match="holds no waves"):
        sequential.read_waves(tmp_path / "waves.txt", 2)


# Bisection

def bisect(search, limit):
    """Run a search against a cell whose limit is known; returns the offsets tried."""
    tried = []
    while (offset := search.next_offset()) is not None:
        tried.append(offset)
        search.record(offset, offset >= limit)
        assert len(tried) < 100
    return tried


def search_of(safe=100e-12, unsafe=-28e-12, steps=7, floor=None, floor_first=False, moves=sequential.MOVES, race="setup_D_rise"):
    return sequential.Search(RACES[race], (0, 0), 20e-12, 20e-12, safe, unsafe, steps, floor, floor_first, moves)


@pytest.mark.parametrize("limit", [-27e-12, 3.3e-12, 41e-12, 99e-12])
def test_bisection_ends_on_a_passing_offset_within_one_step_of_the_limit(limit):
    search = search_of()
    tried = bisect(search, limit)
    step = 128e-12 / 2 ** 7
    assert limit <= search.value < limit + step + 1e-18
    assert len(tried) <= 7 + 2


def test_bisection_takes_its_fixed_step_count_when_the_limit_is_inside():
    search = search_of()
    assert len(bisect(search, 20e-12)) == 7


def test_limit_just_inside_the_safe_end_is_found_at_the_safe_end():
    search = search_of()
    tried = bisect(search, 100e-12 - 1e-15)
    assert search.value == 100e-12 and tried[-1] == 100e-12


def test_limit_just_past_the_safe_end_moves_the_bracket_up():
    search = search_of()
    bisect(search, 100e-12 + 1e-15)
    assert 100e-12 < search.value < 101.1e-12


def test_limit_just_past_the_unsafe_end_moves_the_bracket_down():
    search = search_of()
    bisect(search, -28e-12 - 1e-15)
    assert -28e-12 - 1e-15 <= search.value < -27e-12


def test_limit_beyond_every_move_raises():
    with pytest.raises(sequential.SequenceError, match="fails at the safe end"):
        bisect(search_of(moves=1), 300e-12)
    with pytest.raises(sequential.SequenceError, match="still passes at the unsafe end"):
        bisect(search_of(moves=0), -30e-12)


def test_width_that_passes_at_its_floor_takes_one_trial():
    search = search_of(safe=800e-12, unsafe=333e-12, floor=333e-12, floor_first=True, race="width_CLK_high_Q1")
    assert bisect(search, 200e-12) == [333e-12] and search.value == 333e-12


def test_width_that_fails_at_its_floor_is_bisected():
    search = search_of(safe=800e-12, unsafe=33e-12, floor=33e-12, floor_first=True, race="width_CLK_high_Q1")
    tried = bisect(search, 90e-12)
    assert tried[0] == 33e-12 and len(tried) == 8
    assert 90e-12 <= search.value < 90e-12 + 767e-12 / 128


def test_width_that_is_not_seeded_reaches_its_floor_only_at_the_end():
    search = search_of(safe=400e-12, unsafe=33e-12, floor=33e-12, race="width_CLK_high_Q1")
    tried = bisect(search, 20e-12)
    assert len(tried) == 8 and tried[-1] == 33e-12 and search.value == 33e-12


def test_garbled_brackets_and_trials_raise():
    with pytest.raises(sequential.SequenceError, match="safe end"):
        search_of(safe=-30e-12, unsafe=-28e-12)
    with pytest.raises(sequential.SequenceError, match="floor"):
        search_of(unsafe=10e-12, floor=20e-12)
    with pytest.raises(sequential.SequenceError, match="needs a floor"):
        search_of(floor_first=True)
    search = search_of()
    with pytest.raises(sequential.SequenceError, match="not decided"):
        _ = search.value
    with pytest.raises(sequential.SequenceError, match="not the next trial"):
        search.record(55e-12, True)


def test_neighbours_are_bracketed_around_the_points_already_found():
    race, slews = RACES["setup_D_rise"], (20e-12, 200e-12)
    spread = decks.ramp(200e-12) - decks.ramp(20e-12)
    safe, unsafe, steps, floor, first = sequential.bracket(race, (0, 1), {(0, 0): 50e-12}, slews)
    assert (safe + unsafe) / 2 == close(50e-12) and safe - unsafe == close(2 * (sequential.NEIGHBOUR_SHARE * spread + sequential.BRACKET_FLOOR))
    assert steps == sequential.NEIGHBOUR_STEPS and floor is None and not first
    found = {(0, 0): 50e-12, (0, 1): 20e-12, (1, 0): 90e-12}
    safe, unsafe, steps, _, _ = sequential.bracket(race, (1, 1), found, slews)
    assert (safe + unsafe) / 2 == close(60e-12) and steps == sequential.PLANE_STEPS
    width = RACES["width_SCA_SO1"]
    safe, unsafe, _, floor, first = sequential.bracket(width, (1,), {(0,): 70e-12}, slews)
    assert unsafe == floor == close(decks.ramp(200e-12)) and safe > unsafe and first
    safe, unsafe, _, floor, first = sequential.bracket(width, (0,), {}, slews)
    assert unsafe == floor == close(decks.ramp(20e-12)) and not first


def test_every_bracket_ends_within_the_liberty_bar_of_two_picoseconds_with_a_step_to_spare():
    """The safe end lies within a bracket of the limit, and a point of the table must lie within 2 ps of it; a
    bracket of 1.1 ps leaves 0.9 ps for the trials' own noise."""
    spread = decks.ramp(200e-12) - decks.ramp(20e-12)
    assert (sequential.FIRST_BRACKET[1] - sequential.FIRST_BRACKET[0]) / 2 ** sequential.FIRST_STEPS <= 1.1e-12
    assert sequential.WIDTH_SPAN / 2 ** sequential.WIDTH_STEPS <= 1.1e-12
    assert 2 * (sequential.NEIGHBOUR_SHARE * spread + sequential.BRACKET_FLOOR) / 2 ** sequential.NEIGHBOUR_STEPS <= 1.1e-12
    assert 2 * (sequential.PLANE_SHARE * spread + sequential.BRACKET_FLOOR) / 2 ** sequential.PLANE_STEPS <= 1.1e-12


# The searches of a whole table, on a cell whose limits are known

class Known:
    """Stands in for ngspice: writes the waves of each probe deck, in which the judged output switches late when
    the offset is short of limit(race, pin slew, related slew), and ends wrong when it is far short."""

    def __init__(self, monkeypatch, tmp_path, limit):
        self.segments, self.limit, self.root, self.decks, self.trials = {}, limit, tmp_path, 0, 0
        made = sequential.probe_deck

        def probe(*arguments):
            deck, segments = made(*arguments)
            self.segments[deck.name] = segments
            return deck, segments
        monkeypatch.setattr(sequential, "probe_deck", probe)

    def run(self, generator):
        sent = None
        while True:
            try:
                wanted = generator.send(sent)
            except StopIteration as done:
                return done.value
            sent = [self.write(deck) for deck in wanted]

    def write(self, deck, folder=None):
        """Every copy's outputs on one time grid, copy by copy; the output that a copy's race does not judge stays low."""
        self.decks += 1
        folder = folder or self.root / deck.name
        folder.mkdir(parents=True)
        segments = self.segments[deck.name]
        self.trials += len(segments)
        end = max(segment.end for segment in segments)
        columns = []
        for segment in segments:
            trial = segment.trial
            race = trial.race
            passed = trial.offset >= self.limit(race, trial.pin_slew, trial.related_slew)
            begin = min(segment.events)
            event = segment.pin_at if race.moves == "pin" else segment.related_at
            if race.moves and (passed or trial.offset > self.limit(race, trial.pin_slew, trial.related_slew) - 0.2e-9):
                times, volts = ramp_wave(0.0, event + (100e-12 if passed else 130e-12), end, race.expected == 1)
            elif race.moves:
                times, volts = standing_wave(0.0, end, 1 - race.expected)
            else:
                times, volts = standing_wave(0.0, end, race.expected, 0.0 if passed else 0.6 * VDD, begin + 0.1e-9)
            columns += [volts if output == race.output else [0.0] * len(volts) for output in ("Q", "SO")]
        with open(folder / sequential.WAVES, "w") as file:
            for row, time in enumerate(times):
                file.write(f"{time:.9e} " + " ".join(f"{column[row]:.6e}" for column in columns) + "\n")
        return folder


def limit_of(race, pin_slew, related_slew):
    """Invented limits that differ at every point and between the edges."""
    base = {"setup_D_rise": 40e-12, "setup_D_fall": 60e-12, "hold_D_rise": -10e-12, "width_CLK_high_Q1": 90e-12}[race.name]
    if race.kind == "width":
        return base + 0.05 * related_slew
    return base + 0.4 * pin_slew - 0.15 * related_slew


def test_tables_hold_each_point_with_the_constrained_slew_down_the_rows(monkeypatch, tmp_path):
    circuit, corner, slews = circuits.get("BSFF_X1"), tech.corner("typ"), (20e-12, 200e-12)
    netlist = decks.prepare(cdl.write(circuit, tmp_path / "BSFF_X1.cdl"), circuit, tmp_path / "prepared")
    races = [RACES[name] for name in ("setup_D_rise", "setup_D_fall", "hold_D_rise", "width_CLK_high_Q1")]
    known = Known(monkeypatch, tmp_path / "runs", limit_of)
    (tmp_path / "runs").mkdir()
    found = known.run(sequential.constraint_runs(netlist, circuit, corner, races, slews, 1e-15))
    for race in races:
        if race.kind == "width":
            for j, slew in enumerate(slews):
                wanted = max(limit_of(race, slew, slew), decks.ramp(slew))
                assert wanted <= found[race.name][j] < wanted + 5.1e-12, (race.name, j)
            continue
        for i, pin_slew in enumerate(slews):
            for j, related_slew in enumerate(slews):
                wanted = limit_of(race, pin_slew, related_slew)
                assert wanted <= found[race.name][i][j] < wanted + 5.1e-12, (race.name, i, j)
    assert known.trials < 150


def test_the_pool_runs_the_searches_to_their_end_beside_the_fixed_decks(monkeypatch, tmp_path):
    circuit, corner = circuits.get("BSFF_X1"), tech.corner("typ")
    netlist = decks.prepare(cdl.write(circuit, tmp_path / "BSFF_X1.cdl"), circuit, tmp_path / "prepared")
    known = Known(monkeypatch, tmp_path, limit_of)
    order = []

    def run(deck, root=None):
        order.append(deck.name)
        if deck.name == "plain":
            return {"value": 1.0}
        known.write(deck, deck.folder(root))
        return {}
    monkeypatch.setattr(spice, "run", run)
    job = characterise.Job(circuit, corner, None, [], [], {})
    job.search = sequential.constraint_runs(netlist, circuit, corner, [RACES["setup_D_rise"], RACES["width_CLK_high_Q1"]],
                                            (20e-12, 200e-12), 1e-15)
    plain = spice.Deck("BSFF_X1", corner, "plain", "", ("value",))
    results, runs, seconds = characterise.run_rounds([job], [plain], tmp_path / "runs", 2)
    assert results == [{"value": 1.0}] and runs == 1 + job.search_runs == len(order)
    assert list(seconds) == [("BSFF_X1", "typ")] and seconds["BSFF_X1", "typ"] >= 0
    # the first round goes ahead of the fixed deck
    assert order[0].startswith("race") and "plain" in order
    wanted = limit_of(RACES["setup_D_rise"], 20e-12, 20e-12)
    assert wanted <= job.found["setup_D_rise"][0][0] < wanted + 5.1e-12


def test_a_failed_run_stops_the_pool(monkeypatch, tmp_path):
    def run(deck, root=None):
        raise spice.SpiceError("ngspice reported: doAnalyses: TRAN:  Timestep too small")
    monkeypatch.setattr(spice, "run", run)
    plain = spice.Deck("BSFF_X1", tech.corner("typ"), "plain", "", ())
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        characterise.run_rounds([], [plain], tmp_path, 2)


def test_a_reference_trial_that_fails_raises(monkeypatch, tmp_path):
    circuit, corner = circuits.get("BSFF_X1"), tech.corner("typ")
    netlist = decks.prepare(cdl.write(circuit, tmp_path / "BSFF_X1.cdl"), circuit, tmp_path / "prepared")
    known = Known(monkeypatch, tmp_path / "runs", lambda race, pin, related: 10e-9)
    (tmp_path / "runs").mkdir()
    with pytest.raises(sequential.SequenceError, match="reference trial fails"):
        known.run(sequential.constraint_runs(netlist, circuit, corner, [RACES["setup_D_rise"]], (20e-12, 200e-12), 1e-15))


def test_a_round_sent_too_few_folders_raises(tmp_path):
    circuit, corner = circuits.get("BSFF_X1"), tech.corner("typ")
    netlist = decks.prepare(cdl.write(circuit, tmp_path / "BSFF_X1.cdl"), circuit, tmp_path / "prepared")
    generator = sequential.constraint_runs(netlist, circuit, corner, [RACES["setup_D_rise"]], (20e-12, 200e-12), 1e-15)
    # the reference trial and the first trial
    assert len(generator.send(None)) == -(-2 // sequential.TRIALS_PER_DECK)
    with pytest.raises(sequential.SequenceError, match="folders came back"):
        generator.send([])


def test_constraint_tables_need_two_slews_and_distinct_races(tmp_path):
    circuit, corner = circuits.get("BSFF_X1"), tech.corner("typ")
    netlist = decks.prepare(cdl.write(circuit, tmp_path / "BSFF_X1.cdl"), circuit, tmp_path / "prepared")
    with pytest.raises(sequential.SequenceError, match="2 by 2"):
        next(sequential.constraint_runs(netlist, circuit, corner, [RACES["setup_D_rise"]], (20e-12,), 1e-15))
    with pytest.raises(sequential.SequenceError, match="share a name"):
        next(sequential.constraint_runs(netlist, circuit, corner, [RACES["setup_D_rise"]] * 2, (20e-12, 200e-12), 1e-15))


# Probe decks

def test_trials_in_one_deck_follow_one_another_and_strobes_fall_before_others_rise():
    circuit = circuits.get("BSFF_X1")
    trials = [sequential.Trial(RACES["setup_SI_rise"], 50e-12, 20e-12, 20e-12),
              sequential.Trial(RACES["setup_CLK_CAPTURE_SO1"], 100e-12, 20e-12, 200e-12),
              sequential.Trial(RACES["width_SCA_SO1"], 80e-12, 20e-12, 20e-12)]
    edges, start, segments = sequential.segments_of(circuit, trials, sequential.scan_flop().apart)
    assert start["SCA"] == 1 and start["SCB"] == 1
    assert [segment.trial for segment in segments] == trials
    assert all(earlier.end <= min(later.events) for earlier, later in zip(segments, segments[1:]))
    assert segments[1].related_at - segments[1].pin_at == close(100e-12)
    assert segments[2].related_at - segments[2].pin_at == close(80e-12)
    # SCA and CAPTURE, and CLK and UPDATE, are never high together, edges and all
    for first, second in (("SCA", "CAPTURE"), ("CLK", "UPDATE")):
        for time in sorted({when + side * length / 2 for pin in (first, second) for when, _, length in edges[pin] for side in (-1, 1)}):
            assert not (level_at(edges[first], start[first], time) and level_at(edges[second], start[second], time)), (first, second, time)


def test_each_trial_of_a_probe_deck_runs_on_a_copy_of_its_own_from_the_operating_point(tmp_path):
    circuit = circuits.get("BSFF_X1")
    netlist = decks.prepare(cdl.write(circuit, tmp_path / "BSFF_X1.cdl"), circuit, tmp_path / "prepared")
    trials = [sequential.Trial(RACES["setup_D_rise"], 50e-12, 20e-12, 20e-12),
              sequential.Trial(RACES["setup_SI_rise"], 80e-12, 20e-12, 200e-12)]
    deck, segments = sequential.probe_deck(netlist, circuit, tech.corner("typ"), trials, 1e-15, "probe")
    lines = deck.body.splitlines()
    assert [line.split()[-1] for line in lines if line.startswith("x")] == ["BSFF_X1", "BSFF_X1"]
    assert len([line for line in lines if re.match(r"v(d|si|clk|sca|scb|capture|update)[01] ", line)]) == 14
    assert "wrdata waves.txt v(q0) v(so0) v(q1) v(so1)" in lines
    # each copy starts at its own start levels: SCA and SCB high for the SI race alone
    assert any(line.startswith("vsca1 sca1 0 pwl(0 1.2") for line in lines)
    assert any(line.startswith("vsca0 sca0 0 pwl(0 0") for line in lines)
    alone = [sequential.segments_of(circuit, [trial])[2][0] for trial in trials]
    assert segments == alone


def level_at(edges, start, time):
    """1 where the input is high or on its way, at time."""
    level = start
    for when, new, length in sorted(edges):
        if time >= when - length / 2 - 1e-15:
            level = new if time >= when + length / 2 - 1e-15 else 1
    return level


def test_a_race_whose_steps_leave_its_pin_where_it_would_move_raises():
    race = sequential.Race("odd", "setup", "D", 1, "CLK", 1, {"D": 1}, (), "Q", 1, "related")
    with pytest.raises(sequential.SequenceError, match="where the race would move it"):
        sequential.segments_of(circuits.get("BSFF_X1"), [sequential.Trial(race, 50e-12, 20e-12, 20e-12)])
    with pytest.raises(sequential.SequenceError, match="needs a trial"):
        sequential.segments_of(circuits.get("BSFF_X1"), [])


def test_steps_that_move_nothing_or_an_unknown_pin_raise():
    with pytest.raises(sequential.SequenceError, match="already is"):
        sequential.edge_times({"D": 0}, ({"D": 0},), (1e-9,))
    with pytest.raises(sequential.SequenceError, match="no start level"):
        sequential.edge_times({"D": 0}, ({"E": 1},), (1e-9,))
    with pytest.raises(sequential.SequenceError, match="starts before"):
        sequential.source(0, [(1e-9, 1, 100e-12), (1.05e-9, 0, 100e-12)], VDD)


# Delay decks and the worst of the side states

def side(delay, slew=30e-12, energy=5e-15):
    return {"cell_rise": [[delay, 2 * delay]], "rise_transition": [[slew, 2 * slew]], "cell_fall": [[delay, 3 * delay]],
            "fall_transition": [[slew, slew]], "rise_energy": [[energy, energy]], "fall_energy": [[energy, 3 * energy]]}


def apart_by(spread, names=("cell_rise",)):
    """A side state whose named tables lie spread (a share of the greater) above those of side(150e-12)."""
    slow = side(150e-12)
    for name in names:
        slow[name] = [[value / (1 - spread) for value in row] for row in slow[name]]
    return slow


@pytest.mark.parametrize("order", [("", "CAPTURE"), ("CAPTURE", "")])
def test_side_states_within_the_spread_limit_share_one_arc_of_the_greater_entries_in_either_order(order):
    functional, loaded = side(150e-12, 40e-12, 6e-15), side(148e-12, 41e-12, 2e-15)
    functional["cell_fall"] = [[145e-12, 460e-12]]
    sides = {when: {"": functional, "CAPTURE": loaded}[when] for when in order}
    arcs, power = tables.storage_arcs("CLK", "Q", "rising_edge", sides)
    assert len(arcs) == 1 and (arcs[0].kind, arcs[0].sense, arcs[0].when) == ("rising_edge", "", "")
    assert arcs[0].tables["cell_rise"] == [[150e-12, 300e-12]]
    assert arcs[0].tables["cell_fall"] == [[148e-12, 460e-12]]
    assert arcs[0].tables["rise_transition"] == [[41e-12, 82e-12]]
    assert power.tables["rise_energy"] == [[close(4e-15), close(4e-15)]]


@pytest.mark.parametrize("name", ["cell_rise", "fall_transition"])
def test_a_side_state_just_past_the_spread_limit_gets_its_own_arc(name):
    sides = {"": side(150e-12), "UPDATE": apart_by(tables.SPREAD_LIMIT * 1.02, (name,))}
    arcs, _ = tables.storage_arcs("SCB", "SO", "rising_edge", sides)
    assert [arc.when for arc in arcs] == ["", "UPDATE"]
    assert arcs[0].tables[name] == side(150e-12)[name]
    assert arcs[1].tables[name] == sides["UPDATE"][name]
    arcs, _ = tables.storage_arcs("SCB", "SO", "rising_edge", {"": side(150e-12), "UPDATE": apart_by(tables.SPREAD_LIMIT * 0.98, (name,))})
    assert [arc.when for arc in arcs] == [""]


def test_a_path_that_one_side_state_opens_gets_one_arc_without_a_condition():
    arcs, _ = tables.storage_arcs("SCB", "Q", "rising_edge", {"UPDATE": side(2e-10)})
    assert [(arc.when, arc.tables["cell_rise"]) for arc in arcs] == [("", [[2e-10, 4e-10]])]


def test_a_transparent_path_is_positive_and_odd_side_states_or_timing_types_raise():
    arcs, _ = tables.storage_arcs("SI", "SO", "combinational", {"": side(1e-10)})
    assert arcs[0].sense == "positive_unate"
    with pytest.raises(tables.SelectionError, match="timing type"):
        tables.storage_arcs("CLK", "Q", "rising", {"": side(1e-10)})
    with pytest.raises(tables.SelectionError, match="no side state"):
        tables.storage_arcs("CLK", "Q", "rising_edge", {})
    with pytest.raises(tables.SelectionError, match="none in functional use"):
        tables.storage_arcs("CLK", "Q", "rising_edge", {"CAPTURE": side(1e-10), "UPDATE": side(1e-10)})


def transfer_results(transfer, loads, before=0.0, settled=VDD, delay=150e-12):
    """Results of a delay deck whose outputs rise on the first measured step of each side state and fall on the next."""
    results, rising = {}, True
    for measure in transfer.measured:
        number = measure.step
        for k in range(len(loads)):
            results |= {f"charge{number}_{k}": -30e-15, f"standing{number}_{k}": -1e-8}
            for output in measure.outputs:
                word = f"{output.lower()}{number}_{k}"
                results |= {f"delay_{word}": delay, f"lower_{word}": 1e-9 if rising else 1.05e-9, f"upper_{word}": 1.05e-9 if rising else 1e-9,
                            f"before_{word}": before if rising else settled, f"settled_{word}": settled if rising else before}
        rising = not rising
    return results


def test_delay_deck_results_are_filed_by_output_edge_and_side_state():
    transfer = sequential.scan_flop().transfers[0]
    loads = (1e-15, 10e-15)
    times = sequential.transfer_times(transfer, 70e-12, loads)
    found = sequential.read_transfer(transfer_results(transfer, loads), transfer, times, loads, VDD)
    assert set(found) == {("Q", "rise"), ("Q", "fall"), ("SO", "rise"), ("SO", "fall")}
    assert set(found["Q", "rise"]) == {"", "CAPTURE"} and set(found["SO", "rise"]) == {"CAPTURE"}
    # one output rises in functional use; two rise with CAPTURE high and share the energy
    for measure, outputs in zip(transfer.measured[::2], (1, 2)):
        begin, stop = times.window(measure.step)
        energy = (-VDD * (-30e-15 + 1e-8 * (stop - begin)) - outputs * 10e-15 * VDD ** 2) / outputs
        assert found["Q", "rise"][measure.when][1]["energy"] == close(energy)
    assert found["Q", "rise"][""][0]["transition"] == close(50e-12)


@pytest.mark.parametrize("change, message", [
    ({"before": 0.03 * VDD}, "from a rail"),
    ({"settled": 0.0}, "does not switch"),
    ({"delay": -5e-12}, "before CLK"),
])
def test_delay_deck_results_out_of_bounds_raise(change, message):
    transfer, loads = sequential.scan_flop().transfers[0], (1e-15,)
    times = sequential.transfer_times(transfer, 70e-12, loads)
    with pytest.raises(decks.MeasureError, match=message):
        sequential.read_transfer(transfer_results(transfer, loads, **change), transfer, times, loads, VDD)


def test_a_load_just_past_the_shared_limit_gets_a_deck_of_its_own():
    limit = decks.SHARED_LOAD
    assert decks.load_groups((1e-15, limit, limit * 1.001, 100e-15)) == [(0, 1), (2,), (3,)]
    assert decks.load_groups((100e-15, 1e-15)) == [(1,), (0,)]
    assert decks.load_groups((100e-15,)) == [(0,)]
    with pytest.raises(ValueError, match="no loads"):
        decks.load_groups(())


def tran_end(deck):
    line = next(line for line in deck.body.splitlines() if line.startswith("tran "))
    return float(line.split()[2])


def test_heavy_load_deck_waits_longer_and_the_light_deck_runs_short(tmp_path):
    circuit, loads = circuits.get("BSFF_X1"), (1e-15, 4e-15, 100e-15)
    job = characterise.plan(circuit, tech.corner("typ"), cdl.write(circuit, tmp_path / "BSFF_X1.cdl"), root=tmp_path,
                            slews=(20e-12,), loads=loads)
    transfer = sequential.scan_flop().transfers[0]
    found = {deck.name: deck for deck in job.decks}
    light, heavy = found[f"{transfer.name}_slew0_load0"], found[f"{transfer.name}_slew0_load2"]
    assert "cload2_q" not in light.body and "cload0_q q0 0 1e-13" in heavy.body
    short, long = (sequential.transfer_times(transfer, 20e-12, chosen).end + decks.TAIL for chosen in (loads[:2], loads[2:]))
    assert tran_end(light) == pytest.approx(short, rel=1e-5) and tran_end(heavy) == pytest.approx(long, rel=1e-5)
    # every step waits for the heaviest load of its own deck
    assert long - short == pytest.approx(len(transfer.steps) * sequential.SETTLE_PER_FARAD * (100e-15 - 4e-15), rel=1e-5)


def test_a_heavy_deck_whose_output_has_not_settled_files_nothing(tmp_path):
    circuit, loads = circuits.get("BSFF_X1"), (1e-15, 100e-15)
    job = characterise.plan(circuit, tech.corner("typ"), cdl.write(circuit, tmp_path / "BSFF_X1.cdl"), root=tmp_path,
                            slews=(20e-12,), loads=loads)
    transfer = sequential.scan_flop().transfers[0]
    names = [deck.name for deck in job.decks]
    light, heavy = (job.readers[names.index(name)] for name in (f"{transfer.name}_slew0_load0", f"{transfer.name}_slew0_load1"))
    light(transfer_results(transfer, (1e-15,)))
    with pytest.raises(decks.MeasureError, match="from a rail"):
        heavy(transfer_results(transfer, (100e-15,), settled=VDD * (1 - 1.01 * decks.SETTLED)))
    rows = job.measured["CLK", "Q"]["sides"][""]["rise"]
    assert rows[0][0] is not None and rows[0][1] is None


def test_a_missing_result_raises():
    transfer, loads = sequential.scan_flop().transfers[0], (1e-15,)
    results = transfer_results(transfer, loads)
    del results["upper_q2_0"]
    with pytest.raises(KeyError):
        sequential.read_transfer(results, transfer, sequential.transfer_times(transfer, 70e-12, loads), loads, VDD)


def test_a_measured_step_that_does_not_move_the_related_pin_or_names_no_output_raises():
    still = sequential.Transfer("odd", "CLK", "rising_edge", {}, ({"CLK": 1}, {"D": 1}), (sequential.Measure(1, ("Q",)),))
    with pytest.raises(sequential.SequenceError, match="does not move CLK"):
        sequential.transfer_times(still, 70e-12, (1e-15,))
    mute = sequential.Transfer("odd", "CLK", "rising_edge", {}, ({"CLK": 1},), (sequential.Measure(0, ()),))
    with pytest.raises(sequential.SequenceError, match="names no output"):
        sequential.transfer_times(mute, 70e-12, (1e-15,))


def test_each_step_lasts_its_own_edge_and_the_heaviest_load_settles_after_it():
    transfer = sequential.scan_flop().transfers[0]
    loads = (1e-15, 100e-15)
    times = sequential.transfer_times(transfer, 1.5e-9, loads)
    assert times.lengths[2] == close(decks.ramp(1.5e-9)) and times.lengths[1] == close(decks.ramp(1.5e-9))
    gap = times.at[3] - times.at[2] - (times.lengths[2] + times.lengths[3]) / 2
    assert gap == close(decks.SETTLE + sequential.SETTLE_PER_FARAD * 100e-15)
    update = sequential.scan_flop().transfers[1]
    assert sequential.transfer_times(update, 1.5e-9, loads).lengths[1] == close(decks.ramp(decks.QUICK_SLEW))


def test_every_side_state_of_a_delay_deck_measures_both_edges():
    for transfer in sequential.scan_flop().transfers:
        counts = {}
        for measure in transfer.measured:
            counts[measure.when] = counts.get(measure.when, 0) + 1
        assert set(counts.values()) == {2}, transfer.name


def test_leakage_of_no_power_raises():
    state = sequential.LeakageState({"CLK": 1}, ())
    final = {"CLK": 1}
    assert sequential.read_leakage({"leakage0": -1e-8, "leakage1": -3e-8}, [(state, final), (state, final)], VDD) == [
        (final, close(2.4e-8))]
    with pytest.raises(decks.MeasureError, match="no power"):
        sequential.read_leakage({"leakage0": 0.0}, [(state, final)], VDD)


# Planning and the constraint groups

def test_a_storage_cell_without_a_description_or_with_other_latches_raises(tmp_path):
    circuit = circuits.get("MAJ3_X1")
    circuit.storage = ["PH1"]
    with pytest.raises(characterise.CharacteriseError, match="no description"):
        characterise.plan(circuit, tech.corner("typ"), tmp_path / "none.spice", root=tmp_path)
    circuit = circuits.get("BSFF_X1")
    circuit.storage = ["PH2", "PH1", "LA"]
    with pytest.raises(characterise.CharacteriseError, match="stores in PH2, PH1, LA"):
        characterise.plan(circuit, tech.corner("typ"), tmp_path / "none.spice", root=tmp_path)


def test_scan_flop_plan_has_a_deck_for_each_transfer_and_slew(tmp_path):
    circuit = circuits.get("BSFF_X1")
    job = characterise.plan(circuit, tech.corner("typ"), cdl.write(circuit, tmp_path / "BSFF_X1.cdl"), root=tmp_path,
                            slews=(20e-12, 200e-12), loads=(1e-15, 35e-15))
    storage = sequential.scan_flop()
    assert len(job.decks) == len(storage.transfers) * 2 * len(decks.load_groups((1e-15, 35e-15))) + 2
    assert sorted(latch.name for latch in job.model.latches) == sorted(circuit.storage)
    assert job.model.max_capacitance == storage.max_load == 35e-15
    # the widths' trials at the load that the Liberty allows, the others at the lightest
    first = job.search.send(None)
    widths = len([race for race in storage.races if race.kind == "width"])
    others = len(storage.races) - widths
    assert len(first) == -(-2 * others // sequential.TRIALS_PER_DECK) + -(-2 * widths // sequential.TRIALS_PER_DECK)
    loads = [re.findall(r"(?m)^cload0_q q0 0 (\S+)$", deck.body) for deck in first]
    assert sorted(load for found in loads for load in found) == sorted(["1e-15"] * -(-2 * others // sequential.TRIALS_PER_DECK)
                                                                    + ["3.5e-14"] * -(-2 * widths // sequential.TRIALS_PER_DECK))


@pytest.mark.parametrize("heaviest, fails", [(35e-15, False), (34.99e-15, True)])
def test_an_allowed_load_past_the_tables_fails(tmp_path, heaviest, fails):
    circuit = circuits.get("BSFF_X1")
    netlist = cdl.write(circuit, tmp_path / "BSFF_X1.cdl")
    if fails:
        with pytest.raises(characterise.CharacteriseError, match="allows 35 fF on its outputs, outside the tables' loads"):
            characterise.plan(circuit, tech.corner("typ"), netlist, root=tmp_path, slews=(20e-12, 200e-12), loads=(1e-15, heaviest))
    else:
        characterise.plan(circuit, tech.corner("typ"), netlist, root=tmp_path, slews=(20e-12, 200e-12), loads=(1e-15, heaviest))


def test_constraint_groups_hold_one_table_for_each_edge():
    races = [RACES["setup_D_rise"], RACES["setup_D_fall"], RACES["width_CLK_high_Q1"], RACES["width_CLK_low_Q1"]]
    found = {race.name: [[1e-11, 2e-11], [3e-11, 4e-11]] for race in races}
    groups = tables.constraints_for(races, found)
    assert [(group.pin, group.related, group.kind, sorted(group.tables)) for group in groups] == [
        ("D", "CLK", "setup_rising", ["fall_constraint", "rise_constraint"]),
        ("CLK", "CLK", "min_pulse_width", ["fall_constraint", "rise_constraint"])]
    with pytest.raises(tables.SelectionError, match="no value"):
        tables.constraints_for(races, {})


@pytest.mark.parametrize("first", ["width_CLK_high_Q1", "width_CLK_high_Q0"])
def test_races_for_both_stored_levels_give_the_greater_width_in_either_order(first):
    names = [first, ({"width_CLK_high_Q1", "width_CLK_high_Q0"} - {first}).pop()]
    found = {"width_CLK_high_Q1": [111e-12, 300e-12], "width_CLK_high_Q0": [130e-12, 290e-12]}
    group, = tables.constraints_for([RACES[name] for name in names], found)
    assert group.tables == {"rise_constraint": [130e-12, 300e-12]}
    setups = {"setup_CLK_CAPTURE_SO1": [[2e-10, 3e-10], [4e-10, 1e-10]], "setup_CLK_CAPTURE_SO0": [[2.2e-10, 2e-10], [3e-10, 5e-10]]}
    group, = tables.constraints_for([RACES[name] for name in setups], setups)
    assert group.tables == {"rise_constraint": [[2.2e-10, 3e-10], [4e-10, 5e-10]]}


def test_races_whose_tables_differ_in_shape_raise():
    found = {"width_CLK_high_Q1": [111e-12, 300e-12], "width_CLK_high_Q0": [[130e-12, 290e-12]]}
    with pytest.raises(tables.SelectionError, match="shapes"):
        tables.constraints_for([RACES["width_CLK_high_Q1"], RACES["width_CLK_high_Q0"]], found)


def test_every_pulse_width_and_strobe_constraint_is_run_for_both_stored_levels():
    storage = sequential.scan_flop()
    for race in storage.races:
        if race.kind == "width" or race.related == "CAPTURE":
            twins = [other for other in storage.races if (other.pin, other.related, other.timing_type, other.table)
                     == (race.pin, race.related, race.timing_type, race.table)]
            assert sorted(other.expected for other in twins) == [0, 1], race.name


def test_points_that_share_the_edge_that_moves_the_output_share_a_reference():
    def key(name, point, pin, related):
        return sequential.reference_key(sequential.Search(RACES[name], point, pin, related, 1e-10, 0.0, 3))
    assert key("setup_D_rise", (0, 0), 20e-12, 20e-12) == key("setup_D_rise", (1, 0), 200e-12, 20e-12)
    assert key("setup_D_rise", (0, 0), 20e-12, 20e-12) != key("setup_D_rise", (0, 1), 20e-12, 200e-12)
    assert key("setup_SI_rise", (0, 0), 20e-12, 20e-12) != key("setup_SI_rise", (1, 0), 200e-12, 20e-12)
    assert key("hold_SI_rise", (0, 0), 20e-12, 20e-12) == key("hold_SI_rise", (1, 1), 200e-12, 200e-12)


def test_every_latch_of_the_circuit_is_described_and_the_outputs_show_its_state():
    storage, circuit = sequential.scan_flop(), circuits.get("BSFF_X1")
    assert sorted(latch.name for latch in storage.latches) == sorted(circuit.storage)
    assert storage.functions == circuit.functions
    assert {race.pin for race in storage.races if race.kind == "width"} == set(storage.clocks)


# Liberty, Verilog and the report of a storage cell

def storage_model(corner="typ", scale=1.0):
    """A characterised BSFF_X1 made of invented figures."""
    storage, circuit = sequential.scan_flop(), circuits.get("BSFF_X1")
    slews, loads, constraint_slews = (20e-12, 200e-12), (1e-15, 10e-15), (20e-12, 200e-12)
    model = tables.Model("BSFF_X1", tech.corner(corner), list(circuit.inputs), list(circuit.outputs), dict(storage.functions), slews, loads,
                         latches=list(storage.latches), clocks=list(storage.clocks), constraint_slews=constraint_slews)
    model.capacitance = {pin: (1.5 + 0.1 * k) * 1e-15 for k, pin in enumerate(circuit.inputs)}
    model.leakage = [({pin: int(pin == "CLK") for pin in circuit.inputs}, 9e-9), ({pin: 0 for pin in circuit.inputs}, 7e-9)]
    for related, output, kind in (("CLK", "Q", "rising_edge"), ("SCB", "SO", "rising_edge"), ("SI", "SO", "combinational")):
        arcs, power = tables.storage_arcs(related, output, kind, {"": {
            "cell_rise": [[100e-12 * scale, 150e-12 * scale], [120e-12 * scale, 170e-12 * scale]],
            "cell_fall": [[110e-12 * scale, 160e-12 * scale], [130e-12 * scale, 180e-12 * scale]],
            "rise_transition": [[30e-12, 60e-12], [35e-12, 65e-12]], "fall_transition": [[30e-12, 60e-12], [35e-12, 65e-12]],
            "rise_energy": [[5e-15, 5e-15], [5e-15, 5e-15]], "fall_energy": [[5e-15, 5e-15], [5e-15, 5e-15]]}})
        model.arcs += arcs
        model.power.append(power)
    races = [RACES[name] for name in ("setup_D_rise", "setup_D_fall", "hold_D_rise", "hold_D_fall", "setup_SI_rise", "setup_SI_fall",
                                      "hold_SI_rise", "hold_SI_fall", "width_CLK_high_Q1")]
    found = {}
    for race in races:
        if race.kind == "width":
            found[race.name] = [90e-12, 340e-12]
        else:
            base = {"setup": 60e-12, "hold": -20e-12}[race.kind] + (10e-12 if race.edge else 0.0)
            found[race.name] = [[base, base + 20e-12], [base + 40e-12, base + 60e-12]]
    model.constraints = tables.constraints_for(races, found)
    return model


def test_liberty_of_a_storage_cell_holds_its_latches_clocks_and_constraints(tmp_path):
    path = liberty.write([storage_model()], tech.corner("typ"), {"BSFF_X1": 30.0}, tmp_path / "iffy_typ.lib")
    cell = liberty.read(path).all("cell")[0]
    latches = {group.names[0]: group.attributes for group in cell.all("latch")}
    assert latches["IPH2"] == {"enable": "!CLK", "data_in": "D"}
    assert set(latches) == {"IPH2", "ILA", "ILB", "IPH1"} and [group.names[1] for group in cell.all("latch")][0] == "IPH2N"
    pins = {pin.names[0]: pin for pin in cell.all("pin")}
    assert pins["CLK"].attributes["clock"] == "true" and "clock" not in pins["D"].attributes
    assert pins["Q"].attributes["function"] == "IPH1"
    setup = [timing for timing in pins["D"].all("timing") if timing.attributes["timing_type"] == "setup_rising"][0]
    # rows over D's slew, columns over CLK's
    assert liberty.lookup(setup.all("rise_constraint")[0], 200e-12, 20e-12, liberty.TIME, liberty.TIME) == close(110e-12, rel=1e-5)
    assert liberty.lookup(setup.all("rise_constraint")[0], 20e-12, 200e-12, liberty.TIME, liberty.TIME) == close(90e-12, rel=1e-5)
    width = [timing for timing in pins["CLK"].all("timing") if timing.attributes["timing_type"] == "min_pulse_width"][0]
    assert liberty.lookup_row(width.all("rise_constraint")[0], 110e-12, liberty.TIME) == close(215e-12, rel=1e-5)
    whens = [group.attributes["when"] for group in cell.all("leakage_power")]
    assert whens == ["!D&!SI&CLK&!SCA&!SCB&!CAPTURE&!UPDATE", "!D&!SI&!CLK&!SCA&!SCB&!CAPTURE&!UPDATE"]
    edge = [timing for timing in pins["Q"].all("timing") if timing.attributes["related_pin"] == "CLK"][0]
    assert edge.attributes["timing_type"] == "rising_edge" and "timing_sense" not in edge.attributes


def test_a_one_index_table_is_not_read_as_two_and_the_other_way(tmp_path):
    path = liberty.write([storage_model()], tech.corner("typ"), {"BSFF_X1": 30.0}, tmp_path / "iffy_typ.lib")
    pins = {pin.names[0]: pin for pin in liberty.read(path).all("cell")[0].all("pin")}
    width = [timing for timing in pins["CLK"].all("timing") if timing.attributes["timing_type"] == "min_pulse_width"][0]
    with pytest.raises(liberty.LibertyError, match="index_2"):
        liberty.lookup(width.all("rise_constraint")[0], 20e-12, 20e-12, liberty.TIME, liberty.TIME)
    setup = pins["D"].all("timing")[0]
    with pytest.raises(liberty.LibertyError, match="one index"):
        liberty.lookup_row(setup.all("rise_constraint")[0], 20e-12, liberty.TIME)


def test_storage_verilog_has_a_latch_for_each_group_and_limits_from_the_tables(tmp_path):
    path = liberty.write([storage_model()], tech.corner("typ"), {"BSFF_X1": 30.0}, tmp_path / "iffy_typ.lib")
    text = verilog.text(circuits.get("BSFF_X1"), path, slew=110e-12, load=5.5e-15)
    assert "  always @* if (~CLK) IPH2 = D;" in text
    assert "  always @* if (CLK & UPDATE) IPH1 = 1'bx; else if (CLK | UPDATE) IPH1 = (CLK & IPH2) | (~CLK & ILB);" in text
    assert "  always @* if (CLK & UPDATE) ILB = 1'bx; else if (SCB) ILB = ILA;" in text
    assert "  assign Q = IPH1;" in text and "  assign SO = ILB;" in text
    assert "    (posedge CLK => (Q : IPH1)) = (0.135, 0.145);" in text
    assert "    (SI +=> SO) = (0.135, 0.145);" in text
    # the greater of the rising and falling D edge, at 110 ps on both pins
    assert "    $setuphold(posedge CLK, D, 0.100, 0.020);" in text
    assert "    $setuphold(negedge SCA, SI, 0.100, 0.020);" in text
    assert "    $width(posedge CLK, 0.215);" in text


def test_liberty_names_the_states_that_fight_its_latches(tmp_path):
    text = liberty.write([storage_model()], tech.corner("typ"), {"BSFF_X1": 30.0}, tmp_path / "iffy_typ.lib").read_text()
    assert "    /* forbidden: SCA & CAPTURE, under which the transistors leave ILA unknown */" in text
    assert "    /* forbidden: CLK & UPDATE, under which the transistors leave ILB and IPH1 unknown */" in text
    assert len(liberty.read(tmp_path / "iffy_typ.lib").all("cell")[0].all("latch")) == 4


def test_storage_verilog_without_a_hold_raises(tmp_path):
    model = storage_model()
    model.constraints = [group for group in model.constraints if not group.kind.startswith("hold")]
    path = liberty.write([model], tech.corner("typ"), {"BSFF_X1": 30.0}, tmp_path / "iffy_typ.lib")
    with pytest.raises(verilog.VerilogError, match="has no hold"):
        verilog.text(circuits.get("BSFF_X1"), path)


def write_both(tmp_path, model_typ, model_slow):
    liberty.write([model_typ], tech.corner("typ"), {"BSFF_X1": 30.0}, tmp_path / "iffy_typ.lib")
    liberty.write([model_slow], tech.corner("slow"), {"BSFF_X1": 30.0}, tmp_path / "iffy_slow.lib")


def test_report_has_clock_to_output_setup_and_hold_of_a_storage_cell(tmp_path):
    write_both(tmp_path, storage_model(), storage_model("slow", 1.5))
    text = report.text(tmp_path, ["BSFF_X1"], "test")
    assert "| BSFF_X1 | typ | 30.00 | 56 | CLK to Q |" in text and "| BSFF_X1 | slow | 30.00 | 56 | CLK to Q |" in text
    typical = report.storage_figures(liberty.read(tmp_path / "iffy_typ.lib"), "BSFF_X1")
    slow = report.storage_figures(liberty.read(tmp_path / "iffy_slow.lib"), "BSFF_X1")
    assert typical["arc"] == "CLK to Q" and slow["rise"] == close(1.5 * typical["rise"], rel=1e-4)
    # the rising D edge's tables at 70 ps on both pins
    share = (70 - 20) / 180
    assert typical["limits"]["D", "CLK", "rising"] == {"setup": close((70 + 60 * share) * 1e-12, rel=1e-4),
                                                       "hold": close((-10 + 60 * share) * 1e-12, rel=1e-4)}
    assert set(typical["limits"]) == {("D", "CLK", "rising"), ("SI", "SCA", "falling")}
    assert "| BSFF_X1 | typ | D | rising CLK | 86.7 | 6.7 |" in text


@pytest.mark.parametrize("larger", ["rise_constraint", "fall_constraint"])
def test_report_takes_the_larger_data_edge_in_either_order(tmp_path, larger):
    model = storage_model()
    for group in model.constraints:
        if (group.pin, group.kind) == ("D", "setup_rising"):
            group.tables[larger] = [[value + 50e-12 for value in row] for row in group.tables[larger]]
            other = "fall_constraint" if larger == "rise_constraint" else "rise_constraint"
            group.tables[other] = [[value - 50e-12 for value in row] for row in group.tables[other]]
    write_both(tmp_path, model, storage_model("slow"))
    figures = report.storage_figures(liberty.read(tmp_path / "iffy_typ.lib"), "BSFF_X1")
    share = (70 - 20) / 180
    expected = ((70 if larger == "rise_constraint" else 60) + 60 * share + 50) * 1e-12
    assert figures["limits"]["D", "CLK", "rising"]["setup"] == close(expected, rel=1e-4)


def test_report_of_a_storage_cell_without_setup_or_latch_raises(tmp_path):
    model = storage_model()
    model.constraints = [group for group in model.constraints if group.kind != "setup_falling"]
    write_both(tmp_path, model, storage_model("slow"))
    with pytest.raises(report.ReportError, match="SI to falling SCA has no setup"):
        report.storage_figures(liberty.read(tmp_path / "iffy_typ.lib"), "BSFF_X1")
    model = storage_model()
    model.latches = []
    write_both(tmp_path, model, storage_model("slow"))
    with pytest.raises(report.ReportError, match="no latch"):
        report.storage_figures(liberty.read(tmp_path / "iffy_typ.lib"), "BSFF_X1")


# One setup against a second simulation

def run_generator(generator, root):
    sent = None
    while True:
        try:
            wanted = generator.send(sent)
        except StopIteration as done:
            return done.value
        spice.run_all(wanted, root=root, jobs=2)
        sent = [deck.folder(root) for deck in wanted]


def second_bench(folder, offsets):
    """D falls offset before CLK rises, in a copy of BSFF_X1 for each offset, and once 1 ns before it.
    Returns (the CLK to Q delay of each, Q at the end of each). Shares no code with the characteriser's decks."""
    models = tech.kit_path("libs.tech", "ngspice", "models")
    cell = re.sub(r"(?m)^M", "XM", "\n".join(cdl.subckt(circuits.get("BSFF_X1"))))
    (folder / "bsff.spice").write_text(cell + "\n")
    clock, data_ramp, clock_ramp = 3e-9, 200e-12 / 0.6, 20e-12 / 0.6
    lines = ["* second simulation of the BSFF_X1 setup of a falling D", f".lib {models}/cornerMOSlv.lib mos_tt", ".temp 25",
             ".include bsff.spice", f"vdd vdd 0 {VDD}",
             # one CLK pulse stores a 1, then CLK rises again at the race
             f"vclk clk 0 pwl(0 0 0.5n 0 {0.5e-9 + clock_ramp:.6g} {VDD} 1.2n {VDD} {1.2e-9 + clock_ramp:.6g} 0 "
             f"{clock - clock_ramp / 2:.6g} 0 {clock + clock_ramp / 2:.6g} {VDD})"]
    for k, offset in enumerate([1e-9, *offsets]):
        fall = clock - offset
        lines += [f"vd{k} d{k} 0 pwl(0 {VDD} {fall - data_ramp / 2:.6g} {VDD} {fall + data_ramp / 2:.6g} 0)",
                  f"x{k} d{k} 0 clk 0 0 0 0 q{k} so{k} vdd 0 BSFF_X1", f"cq{k} q{k} 0 1f", f"cso{k} so{k} 0 1f"]
    lines += [".option method=gear reltol=1e-4", ".control", "tran 1p 5n 0 10p"]
    for k in range(len(offsets) + 1):
        lines += [f"meas tran cross{k} when v(q{k})={VDD / 2} fall=last", f"meas tran end{k} find v(q{k}) at=4.9n"]
    lines += ["quit", ".endc", ".end"]
    (folder / "bench.sp").write_text("\n".join(lines) + "\n")
    said = ngspice(folder, refuse=r"(?im)^error|failed")
    crossings = {int(k): float(value) for k, value in re.findall(r"(?m)^cross(\d+)\s*=\s*(\S+)", said)}
    ends = {int(k): float(value) for k, value in re.findall(r"(?m)^end(\d+)\s*=\s*(\S+)", said)}
    assert len(crossings) == len(ends) == len(offsets) + 1, said
    return [crossings[k] - clock for k in range(len(offsets) + 1)], [ends[k] for k in range(len(offsets) + 1)]


@pytest.mark.ngspice
def test_setup_of_a_falling_d_matches_a_second_simulation(tmp_path):
    """The characteriser's setup at D slew 200 ps and CLK slew 20 ps, at typ. In the second simulation the cell must
    meet the criterion 4 ps above that value and miss it 10 ps below. Rise and fall setups there lie 25 ps apart,
    the axes exchanged 110 ps apart."""
    circuit, corner = circuits.get("BSFF_X1"), tech.corner("typ")
    netlist = decks.prepare(cdl.write(circuit, tmp_path / "BSFF_X1.cdl"), circuit, tmp_path / "prepared")
    race = RACES["setup_D_fall"]
    search = sequential.Search(race, (1, 0), 200e-12, 20e-12, *sequential.bracket(race, (0, 0), {}, (20e-12, 200e-12)))
    run_generator(sequential.rounds(netlist, circuit, corner, [search], 1e-15, "setup"), tmp_path / "runs")
    stated = search.value
    assert 40e-12 < stated < 200e-12
    (tmp_path / "bench").mkdir()
    delays, ends = second_bench(tmp_path / "bench", [stated + 4e-12, stated - 10e-12])
    reference, meets, misses = delays
    assert max(ends) < 0.1 * VDD
    assert meets <= (1 + sequential.PUSH_OUT) * reference
    assert misses > (1 + sequential.PUSH_OUT) * reference


@pytest.mark.parametrize("first", ["", "CAPTURE"])
def test_report_takes_the_clock_arc_in_functional_use_in_either_order(tmp_path, first):
    model = storage_model()
    plain = next(arc for arc in model.arcs if (arc.related, arc.output) == ("CLK", "Q"))
    loaded = tables.Arc("CLK", "Q", "", "CAPTURE", {name: [[value * 1.2 for value in row] for row in rows]
                                                   for name, rows in plain.tables.items()}, "rising_edge")
    others = [arc for arc in model.arcs if arc is not plain]
    model.arcs = ([plain, loaded] if first == "" else [loaded, plain]) + others
    write_both(tmp_path, model, storage_model("slow"))
    figures = report.storage_figures(liberty.read(tmp_path / "iffy_typ.lib"), "BSFF_X1")
    share = (70 - 20) / 180
    assert figures["rise"] == close((100 + 50 * (4 - 1) / 9 + 20 * share) * 1e-12, rel=1e-4)
