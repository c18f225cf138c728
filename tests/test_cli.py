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
