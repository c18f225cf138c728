import re

import pytest

from iffy_chain import report
from iffy_chain.views import liberty


def test_worst_picks_the_largest_in_either_order():
    assert report.worst([("A to Y", 1.0), ("B to Y", 2.0)]) == ("B to Y", 2.0)
    assert report.worst([("B to Y", 2.0), ("A to Y", 1.0)]) == ("B to Y", 2.0)


def test_worst_of_nothing_fails():
    with pytest.raises(report.ReportError):
        report.worst([])


def test_missing_cell_fails():
    library = liberty.read("lib/iffy_typ.lib")
    with pytest.raises(report.ReportError, match="NOPE_X1"):
        report.cell_figures(library, "NOPE_X1")


def test_garbled_library_fails(tmp_path):
    path = tmp_path / "iffy_typ.lib"
    path.write_text("library (broken) { cell (MAJ3_X1) { area : 1; ")
    with pytest.raises(liberty.LibertyError, match="braces do not balance"):
        report.text(tmp_path, ["MAJ3_X1"], "test")


def test_missing_library_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="not found"):
        report.text(tmp_path, ["MAJ3_X1"], "test")


def test_maj3_figures_are_plausible():
    figures = report.cell_figures(liberty.read("lib/iffy_typ.lib"), "MAJ3_X1")
    slow = report.cell_figures(liberty.read("lib/iffy_slow.lib"), "MAJ3_X1")
    size = re.search(r"SIZE (\S+) BY (\S+)", open("lef/MAJ3_X1.lef").read())
    assert figures["area"] == pytest.approx(float(size[1]) * float(size[2]), abs=0.01)
    assert 20e-12 < figures["rise"][1] < 500e-12 and 20e-12 < figures["fall"][1] < 500e-12
    assert slow["rise"][1] > figures["rise"][1] and slow["fall"][1] > figures["fall"][1]


@pytest.mark.parametrize("largest", ["A", "C"])
def test_input_capacitance_is_the_greatest_in_either_order(model, tmp_path, largest):
    from iffy_chain import tech
    model.capacitance = {pin: (6e-15 if pin == largest else 2e-15) for pin in ("A", "B", "C")}
    path = liberty.write([model], tech.corner("typ"), {"MAJ3_X1": 21.7728}, tmp_path / "iffy_typ.lib")
    figures = report.cell_figures(liberty.read(path), "MAJ3_X1")
    assert figures["capacitance"] == pytest.approx(6e-15, rel=1e-3)


def test_dirty_tree_is_refused_unless_allowed(tmp_path):
    import subprocess
    git = ["git", "-c", "user.name=iffy", "-c", "user.email=iffy@localhost"]
    subprocess.run([*git, "init", "-q", str(tmp_path)], check=True)
    (tmp_path / "file").write_text("one\n")
    subprocess.run([*git, "-C", str(tmp_path), "add", "file"], check=True)
    subprocess.run([*git, "-C", str(tmp_path), "commit", "-q", "-m", "one"], check=True)
    clean = report.revision(tmp_path)
    (tmp_path / "file").write_text("two\n")
    with pytest.raises(report.ReportError, match="uncommitted"):
        report.revision(tmp_path)
    assert report.revision(tmp_path, dirty=True) == f"{clean}-dirty"


@pytest.mark.parametrize("ours, kit", [(85e-12, 0.0), (0.0, 85e-12)])
def test_hold_of_zero_on_either_flop_gets_no_ratio(tmp_path, ours, kit):
    from iffy_chain import compare
    figures = {kind: {"rise": 100e-12, "fall": 90e-12} for kind in ("clock_to_q", "setup", "hold")}
    figures |= {"energy": {"0": 20e-15, "0.5": 30e-15}, "held": {"low": 21e-15, "high": 19e-15}}
    found = compare.summary({(name, corner): figures for name in (compare.OURS, compare.KIT) for corner in compare.CORNERS},
                            {compare.OURS: 100.0, compare.KIT: 60.0}, {compare.OURS: 52, compare.KIT: 42}, "run")
    for name, value in ((compare.OURS, ours), (compare.KIT, kit)):
        found["flops"][name]["corners"]["typ"]["worst"]["hold"] = ["rise", value]
    lines = report.comparison_lines(compare.write(tmp_path / "compare.json", found), "run")
    assert f"| Hold (ps) | typ | {ours * 1e12:.1f} (rising D) | {kit * 1e12:.1f} (rising D) | signs differ |" in lines
