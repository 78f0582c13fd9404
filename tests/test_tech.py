import pytest

from kusrfcells import tech


def test_layers_come_from_the_kit():
    assert tech.layer("Metal1") == (8, 0)
    assert tech.layer("Metal1.text") == (8, 25)
    assert tech.layer("EmWind.drawing") == (33, 0)
    assert tech.layer("TopMetal2.pin") == (134, 2)


def test_rules_by_name():
    assert tech.rule("M1.b") == pytest.approx(0.18)
    assert tech.rule("Act.b") == pytest.approx(0.21)
    assert tech.rule("Mn.e") == pytest.approx(0.24)


def test_unknown_names_fail():
    with pytest.raises(tech.KitError, match="unknown layer"):
        tech.layer("Metal9")
    with pytest.raises(tech.KitError, match="unknown rule"):
        tech.rule("M1.zz")


def test_wrong_kit_fails():
    with pytest.raises(tech.KitError, match="kit nokit not found"):
        tech.kit_root("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(tech.KitError, match="PDK_ROOT is not set"):
        tech.kit_root()


def test_grid():
    assert tech.snap(1.0024) == pytest.approx(1.0)
    assert tech.snap(1.0026) == pytest.approx(1.005)
    assert tech.on_grid(6.51)
    assert not tech.on_grid(6.512)
