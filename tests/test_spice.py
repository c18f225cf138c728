import os
import stat

import pytest
from conftest import CASES, close

from iffy_chain import spice, tech


def deck(body, results, name="probe"):
    return spice.Deck("TEST_CELL", tech.corner("typ"), name, body, tuple(results))


# Parsing

def test_parse_reads_meas_print_and_unspaced_lines():
    found = spice.parse((CASES / "ngspice_good.out").read_text(), ["cell_rise0", "rise_input_standing0", "leakage0"])
    assert found == {"cell_rise0": 9.314e-11, "rise_input_standing0": -2.727362e-11, "leakage0": 1.507472e-10}


def test_parse_ignores_lines_it_was_not_asked_for():
    assert spice.parse("x = 1\nwanted = 2.5e-3\nTNOM = 27\n", ["wanted"]) == {"wanted": 2.5e-3}


def test_failed_measure_raises():
    with pytest.raises(spice.SpiceError, match="cell_rise0 failed"):
        spice.parse((CASES / "ngspice_failed_measure.out").read_text(), ["leakage0"])


def test_unparsed_value_raises():
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.parse((CASES / "ngspice_garbled.out").read_text(), ["cell_rise0", "leakage0"])


def test_wanted_name_without_equals_raises():
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.parse("leakage0 is 3\n", ["leakage0"])


def test_error_line_raises():
    with pytest.raises(spice.SpiceError, match="Error on line 7"):
        spice.parse((CASES / "ngspice_error.out").read_text(), ["cell_rise0", "leakage0"])


def test_repeated_name_keeps_the_last_value_in_parse():
    assert spice.parse("wanted = 1\nwanted = 2\n", ["wanted"]) == {"wanted": 2.0}


def test_repeated_values_come_in_the_order_printed():
    found = spice.parse_repeated("first = 3\nsecond = 1\nfirst = 2\nsecond = 4\n", ["first", "second"], 2)
    assert found == {"first": [3.0, 2.0], "second": [1.0, 4.0]}


@pytest.mark.parametrize("text", ["first = 3\n", "first = 3\nfirst = 2\nfirst = 1\n"])
def test_one_value_short_or_over_the_repeat_count_raises(text):
    with pytest.raises(spice.SpiceError, match="first 1 times|first 3 times"):
        spice.parse_repeated(text, ["first"], 2)


def test_missing_value_raises():
    with pytest.raises(spice.SpiceError, match="no value for leakage1"):
        spice.parse((CASES / "ngspice_good.out").read_text(), ["leakage0", "leakage1"])


# Deck text and start-up file

def test_header_loads_the_corner_models_with_seed_temperature_and_vdd():
    slow = tech.corner("slow")
    lines = spice.header(slow)
    assert lines[:len(tech.model_lines(slow))] == tech.model_lines(slow)
    assert "mos_ss" in lines[0]
    assert ".option seed=1" in lines and ".temp 125" in lines and ".param vdd=1.08" in lines


def test_spiceinit_sets_one_thread_and_loads_every_osdi_file():
    lines = spice.spiceinit()
    assert "set num_threads=1" in lines
    assert [line for line in lines if line.startswith("osdi ")] == [f"osdi {path}" for path in tech.osdi_files()]
    assert tech.osdi_files()


def test_deck_text_has_title_first_and_end_last():
    text = spice.text_of(deck("r1 a 0 1k", ["x"]))
    assert text.splitlines()[0].startswith("* TEST_CELL probe at typ")
    assert text.rstrip().splitlines()[-1] == ".end"


# Runs and the pool

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice stand-in on PATH that prints a given text and exits with a given code."""
    folder = tmp_path / "bin"
    folder.mkdir()

    def make(output, code):
        script = folder / "ngspice"
        script.write_text(f"#!/bin/sh\ncat <<'END'\n{output}\nEND\nexit {code}\n")
        script.chmod(script.stat().st_mode | stat.S_IEXEC)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    return make


def test_run_that_ngspice_fails_raises(fake_ngspice, tmp_path):
    fake_ngspice("x = 1", 1)
    with pytest.raises(spice.SpiceError, match="exited with 1"):
        spice.run(deck("r1 a 0 1k", ["x"]), root=tmp_path / "runs")


def test_run_writes_its_own_folder_with_spiceinit_deck_and_log(fake_ngspice, tmp_path):
    fake_ngspice("x = 1.5", 0)
    probe = deck("r1 a 0 1k", ["x"])
    assert spice.run(probe, root=tmp_path / "runs") == {"x": 1.5}
    folder = tmp_path / "runs" / "TEST_CELL" / "typ" / "probe"
    assert (folder / ".spiceinit").read_text().startswith("set num_threads=1")
    assert (folder / "deck.sp").is_file() and (folder / "ngspice.log").read_text().strip() == "x = 1.5"


def test_run_that_hangs_is_stopped(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\nsleep 20\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(spice, "HANG_SECONDS", 1)
    with pytest.raises(spice.SpiceError, match="ran over 1 s"):
        spice.run(deck("r1 a 0 1k", ["x"]), root=tmp_path / "runs")


def test_run_without_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(deck("r1 a 0 1k", ["x"]), root=tmp_path / "runs")


def test_decks_sharing_a_folder_are_refused(tmp_path):
    with pytest.raises(spice.SpiceError, match="share"):
        spice.run_all([deck("", ["x"]), deck("", ["x"])], root=tmp_path)


def test_pool_size_follows_the_core_count_unless_overridden(monkeypatch):
    monkeypatch.delenv("IFFY_CHAIN_JOBS", raising=False)
    assert spice.workers() == len(os.sched_getaffinity(0))
    monkeypatch.setenv("IFFY_CHAIN_JOBS", "3")
    assert spice.workers() == 3
    monkeypatch.setenv("IFFY_CHAIN_JOBS", "0")
    with pytest.raises(spice.SpiceError):
        spice.workers()


def test_pool_keeps_the_order_of_the_decks(fake_ngspice, tmp_path):
    fake_ngspice("x = 2", 0)
    results = spice.run_all([deck("", ["x"], f"run{k}") for k in range(5)], root=tmp_path, jobs=2)
    assert results == [{"x": 2.0}] * 5


def test_pool_raises_when_a_run_fails(fake_ngspice, tmp_path):
    fake_ngspice("x = 2", 3)
    with pytest.raises(spice.SpiceError, match="exited with 3"):
        spice.run_all([deck("", ["x"], f"run{k}") for k in range(4)], root=tmp_path, jobs=2)


@pytest.mark.ngspice
def test_real_ngspice_rc_deck_and_a_broken_one(tmp_path):
    body = "\n".join(["vin in 0 pwl(0 0 1n 0 1.001n {vdd})", "r1 in out 1k", "c1 out 0 1p", ".control", "tran 10p 5n",
                      "meas tran tau trig v(in) val=0.6 rise=1 targ v(out) val={0.632 * 1.2} rise=1", "quit", ".endc"])
    body = body.replace("{0.632 * 1.2}", f"{0.632 * 1.2:.6g}")
    tau = spice.run(deck(body, ["tau"], "rc"), root=tmp_path)["tau"]
    assert tau == close(1e-9, rel=0.02)
    with pytest.raises(spice.SpiceError):
        spice.run(deck("xbad in out nosuchcell\n.control\ntran 1p 1n\nquit\n.endc", ["tau"], "broken"), root=tmp_path)
