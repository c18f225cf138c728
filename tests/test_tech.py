import sys

import pytest

from iffy_chain import tech


def test_unknown_kit_fails():
    with pytest.raises(tech.KitError, match="nokit"):
        tech.kit_path("libs.ref", kit="nokit")


def test_missing_kit_file_fails():
    with pytest.raises(tech.KitError, match="missing"):
        tech.kit_path("libs.ref", "no_such_library")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.KitError, match="PDK_ROOT"):
        tech.pdk_root()


def test_rule_table_of_unknown_kit_fails():
    with pytest.raises(tech.KitError):
        tech.rules("nokit")


def test_rules_are_read_by_name():
    assert tech.rule("M1_b") == pytest.approx(0.18)
    assert tech.rule("Cnt_a") == pytest.approx(0.16)
    with pytest.raises(tech.KitError, match="M9_z"):
        tech.rule("M9_z")


def test_rails_and_wells_come_from_the_kit():
    assert tech.rail_width() == pytest.approx(0.44)
    nwell, implant = tech.kit_well_edges()
    assert 1000 < nwell < 2500 and 1000 < implant < 2500


def test_corners():
    assert tech.corner("typ").process == "tt" and tech.corner("slow").vdd == pytest.approx(1.08)
    with pytest.raises(tech.KitError, match="fast"):
        tech.corner("fast")


@pytest.mark.xdist_group("plugin")
def test_layer_map_agrees_with_our_table():
    assert tech.layer_map() == tech.LAYERS


@pytest.mark.xdist_group("plugin")
def test_plugin_layer_map_is_read():
    table = tech.plugin_layers()
    assert all(name in table for name in tech.IHP_LAYER_NAMES.values()), sorted(set(tech.IHP_LAYER_NAMES.values()) - set(table))


def test_missing_plugin_stops_the_layer_map(monkeypatch):
    monkeypatch.setitem(sys.modules, "ihp", None)
    monkeypatch.setitem(sys.modules, "ihp.tech", None)
    with pytest.raises(tech.KitError, match="ihp-gdsfactory is not installed"):
        tech.layer_map()
