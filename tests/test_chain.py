"""Chain bench: the deck the build writes, its sample plan and the count of wrong bits."""

import pytest
from conftest import bench_on_schematic

from iffy_chain import benches, chain, circuits, cli, compare, report, tech

VDD = 1.2


def waves_file(path, samples, miss=None, offset=0.0):
    """wrdata text whose nets stand at each sample's bit; the sample numbered miss is moved by offset of VDD toward
    the other rail."""
    times = sorted({0.0, *(sample.time for sample in samples), chain.plan().end})
    values = {net: [] for net in chain.PROBES}
    due = {(sample.net, sample.time): (index, sample.bit) for index, sample in enumerate(samples)}
    for net in chain.PROBES:
        last = 0.0
        for time in times:
            if (net, time) in due:
                index, bit = due[(net, time)]
                last = bit * VDD + (offset * VDD * (1 - 2 * bit) if index == miss else 0.0)
            values[net].append(last)
    lines = [" ".join(["time", *(f"v({net})" for net in chain.PROBES)])]
    lines += [" ".join(f"{value:.9e}" for value in [time, *(values[net][k] for net in chain.PROBES)])
              for k, time in enumerate(times)]
    path.write_text("\n".join(lines) + "\n")
    return path


def counted(path):
    return chain.count(chain.read_waves(path), chain.plan().samples, VDD)


def fake_build(root, monkeypatch):
    """The build under root with every step but the bench deck's stubbed, and the files those steps would leave."""
    from iffy_chain import characterise

    for folder, suffix in (("gds", "gds"), ("cells", "cdl")):
        (root / "build" / folder).mkdir(parents=True)
        for name in circuits.CELLS:
            (root / "build" / folder / f"{name}.{suffix}").write_text("")
    (root / "build" / "reports").mkdir()
    (root / "build" / "reports" / "cells.md").write_text("")
    (root / "cells").mkdir()
    monkeypatch.setattr(cli, "ROOT", root)
    monkeypatch.setattr(cli, "draw_cells", lambda names: None)
    monkeypatch.setattr(cli, "extract", lambda names: None)
    monkeypatch.setattr(characterise, "build", lambda *arguments, **options: None)
    monkeypatch.setattr(report, "revision", lambda root, dirty=False: "abc1234")
    monkeypatch.setattr(compare, "compare", lambda build, run, jobs=None: {"run": run})
    monkeypatch.setattr(benches, "pulse_figures", lambda name, netlist, jobs=None: {})
    monkeypatch.setattr(report, "write", lambda *arguments: None)


def test_build_writes_the_deck_under_build_and_keeps_the_committed_one(tmp_path, monkeypatch):
    fake_build(tmp_path, monkeypatch)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "bsff_chain.sp").write_text("* committed\n")
    cli.build_cells(["BSFF_X1"], keep_committed=True)
    assert (tmp_path / "build" / "benches" / "bsff_chain.sp").read_text() == chain.deck_text()
    assert (tmp_path / "benches" / "bsff_chain.sp").read_text() == "* committed\n"


def test_build_without_keep_committed_replaces_the_committed_deck(tmp_path, monkeypatch):
    fake_build(tmp_path, monkeypatch)
    cli.build_cells(["BSFF_X1"])
    assert [path.name for path in (tmp_path / "benches").iterdir()] == ["bsff_chain.sp"]
    assert (tmp_path / "benches" / "bsff_chain.sp").read_text() == chain.deck_text()


def test_plan_samples_every_mode_and_update_changes_every_q():
    plan = chain.plan()
    taken = {mode: sum(sample.mode == mode for sample in plan.samples) for mode in chain.MODES}
    assert taken == {"functional": 42, "capture": 14, "scan": 66, "update": 8}
    held = [sample.bit for sample in plan.samples if sample.mode == "capture" and sample.net.startswith("q")]
    loaded = [sample.bit for sample in plan.samples if sample.mode == "update" and sample.net.startswith("q")]
    assert all(before != after for before, after in zip(held, loaded))


def test_strobes_never_overlap_the_pairs_that_the_cell_forbids():
    sources = chain.plan().sources

    def high(pin):
        levels = sources[pin] + [(chain.plan().end + 1, 0)]
        return [(time, levels[k + 1][0] + chain.EDGE) for k, (time, bit) in enumerate(levels[:-1]) if bit]

    for first, second in (("clk", "update"), ("sca", "capture"), ("sca", "scb")):
        for start, stop in high(first):
            assert all(stop <= other_start or other_stop <= start for other_start, other_stop in high(second)), (first, second)


def test_clean_waves_count_no_wrong_bit(tmp_path):
    wrong, taken = counted(waves_file(tmp_path / "chain.txt", chain.plan().samples))
    assert set(wrong.values()) == {0} and sum(taken.values()) == 130


@pytest.mark.parametrize("offset, wrong", [(0.099, 0), (0.101, 1)])
@pytest.mark.parametrize("mode, bit", [(mode, bit) for mode in chain.MODES for bit in (1, 0)])
def test_a_bit_just_past_its_limit_is_wrong(tmp_path, offset, wrong, mode, bit):
    samples = chain.plan().samples
    miss = next(k for k, sample in enumerate(samples) if sample.mode == mode and sample.bit == bit)
    found, _ = counted(waves_file(tmp_path / "chain.txt", samples, miss, offset))
    assert found[mode] == wrong and sum(found.values()) == wrong


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("v(q0) time\n0 0\n1e-9 0\n", "no header"),
    ("time v(q0)\n0 0\n", "fewer than two"),
    ("time v(q0)\n0 0\n0 0\n", "do not rise"),
    ("time v(q0)\n0 0\n1e-9\n", "has 1 values"),
    ("time v(q0)\n0 0\n1e-9 high\n", "not numbers"),
    ("time v(q0)\n0 0\n1e-9 nan\n", "not finite"),
])
def test_garbled_waves_fail(tmp_path, text, message):
    path = tmp_path / "chain.txt"
    path.write_text(text)
    with pytest.raises(chain.ChainError, match=message):
        chain.read_waves(path)


def test_missing_waves_net_or_time_fail(tmp_path):
    with pytest.raises(chain.ChainError, match="no waveform file"):
        chain.read_waves(tmp_path / "chain.txt")
    path = tmp_path / "short.txt"
    path.write_text("time v(q0)\n0 0\n1e-9 0\n")
    with pytest.raises(chain.ChainError, match="no so0|outside"):
        counted(path)
    waves = chain.read_waves(path)
    with pytest.raises(chain.ChainError, match="outside"):
        chain.level(waves, "q0", 2e-9)
    with pytest.raises(chain.ChainError, match="no so0"):
        chain.level(waves, "so0", 0.5e-9)


def test_a_mode_without_samples_or_a_bad_supply_fails(tmp_path):
    path = waves_file(tmp_path / "chain.txt", chain.plan().samples)
    waves = chain.read_waves(path)
    samples = [sample for sample in chain.plan().samples if sample.mode != "update"]
    with pytest.raises(chain.ChainError, match="no samples of update"):
        chain.count(waves, samples, VDD)
    with pytest.raises(chain.ChainError, match="supply"):
        chain.count(waves, chain.plan().samples, 0.0)


def test_post_script_needs_its_supply_and_waves(tmp_path, monkeypatch, capsys):
    waves_file(tmp_path / "chain.txt", chain.plan().samples)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert chain.main(["count"]) == 1
    monkeypatch.setenv("SIGNOFF_VDD", "1.2 V")
    assert chain.main(["count"]) == 1
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert chain.main(["count"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"functional_bits": "42", "functional_wrong": "0", "capture_bits": "14", "capture_wrong": "0",
                       "scan_bits": "66", "scan_wrong": "0", "update_bits": "8", "update_wrong": "0"}
    (tmp_path / "chain.txt").unlink()
    assert chain.main(["count"]) == 1


def run_schematic_chain(folder, deck):
    """The deck on the committed BSFF_X1 schematic at typ: its waves and the wrong bits of each mode."""
    bench_on_schematic(folder, deck, "BSFF_X1")
    waves = chain.read_waves(folder / chain.WAVES)
    return waves, chain.count(waves, chain.plan().samples, tech.corner("typ").vdd)[0]


@pytest.mark.long
@pytest.mark.ngspice
def test_schematic_chain_counts_no_wrong_bit_and_a_swapped_stage_the_bits_it_spoils(tmp_path):
    """With D and SI of the third stage exchanged, its D hangs on SO1 and its SI on Q1. The plan opens no LB before
    the capture, so SO1 keeps its power-up level c through the functional part. The test reads c there and requires
    it at a rail.

    In the functional part Q2 takes c at every edge and Q3 takes it one edge later. Q2 is read at edges 2 to 11
    against DATA[0:10] (3 ones, 7 zeros) and Q3 at edges 3 to 11 against DATA[0:9] (3 ones, 6 zeros), so 6 + 7c
    functional bits are wrong. At the capture Q2, SO2, Q3 and SO3 all stand at c where 0, 0, 1 and 1 are due, which
    spoils 2 capture bits. While scanning, SO2 takes Q1 (1) at every shift and SO3 takes the SO2 of the shift before.
    Against SCAN that is wrong at 3 of SO2's 7 reads and at 3 of SO3's 6, and Q2 and Q3 stay at c where 0 and 1 are
    due, so one of them is wrong at each of the 9 shifts: 15 scan bits. The captured bits read on their way out add
    2 + c capture bits, because SO2 after shift 1 and SO3 after shift 2 show 1 where 0 is due, and SO3 after shift 0
    shows c where 0 is due. At the update Q3 and SO3 show 1 where 0 is due, which spoils 2 update bits.

    The counts are therefore 6 + 7c functional, 4 + c capture, 15 scan and 2 update bits. At typ on top of revision
    237f9ac, c was 1 and the run counted 13, 5, 15 and 2."""
    _, wrong = run_schematic_chain(tmp_path / "chain", chain.deck_text())
    assert set(wrong.values()) == {0}

    swapped = chain.deck_text().replace("xstage2 q1 so1 ", "xstage2 so1 q1 ")
    assert swapped != chain.deck_text()
    waves, wrong = run_schematic_chain(tmp_path / "swapped", swapped)
    vdd = tech.corner("typ").vdd
    first = min(sample.time for sample in chain.plan().samples if sample.mode == "functional")
    level = chain.level(waves, "so1", first) / vdd
    assert min(level, 1 - level) <= chain.WRONG, f"SO1 stands at {level:.0%} of VDD after power-up"
    c = round(level)
    assert wrong == {"functional": 6 + 7 * c, "capture": 4 + c, "scan": 15, "update": 2}
