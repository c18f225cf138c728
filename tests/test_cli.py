from iffy_chain import cli


def test_unknown_cell_exits_non_zero(capsys):
    assert cli.main(["cells", "build", "NOPE_X1"]) == 1
    assert "unknown cell NOPE_X1" in capsys.readouterr().err


def test_study_not_built_exits_non_zero(capsys):
    assert cli.main(["upset", "XSEUFF2_X1", "--corner", "typ,slow"]) == 1
    assert "not built yet" in capsys.readouterr().err


def test_lef_area_needs_a_size(tmp_path):
    path = tmp_path / "X.lef"
    path.write_text("MACRO X\n  SIZE 3.84 BY 3.78 ;\nEND X\n")
    assert cli.lef_area(path, "X") == 14.5152
    path.write_text("MACRO X\nEND X\n")
    try:
        cli.lef_area(path, "X")
    except cli.BuildError:
        return
    raise AssertionError("a LEF without SIZE was accepted")


def test_route_prints_a_proposal_that_compiles(capsys):
    from iffy_chain import circuits
    from iffy_chain.layout import rowcell
    assert cli.main(["cells", "route", "MAJ3_X1", "--router", "channel"]) == 0
    text = capsys.readouterr().out
    assert text.startswith("# MAJ3_X1 wiring plan: a proposal of the channel router") and "\nstyle trunk\n" in text
    rowcell.draw(circuits.get("MAJ3_X1"), wiring=text)


def test_route_of_an_unknown_router_exits_non_zero(capsys):
    import pytest
    with pytest.raises(SystemExit) as exit:
        cli.main(["cells", "route", "MAJ3_X1", "--router", "maze"])
    assert exit.value.code == 2 and "invalid choice: 'maze'" in capsys.readouterr().err
