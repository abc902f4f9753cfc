import pytest

from rdx12t import rules
from rdx12t.rules import rule


def test_values_from_the_deck():
    assert rule("Cnt.f") == 0.11
    assert rule("LU.a") == 20.0


@pytest.mark.parametrize("name, value", [
    ("Act.c", lambda tech: tech.primitives["sg13g2_lv_nmos"].gate.min_sd_width),
    ("Gat.c", lambda tech: tech.primitives["sg13g2_lv_nmos"].gate.min_polyactive_extension),
    ("Cnt.f", lambda tech: tech.primitives["sg13g2_lv_nmos"].gate.min_contactgate_space),
    ("Cnt.c", lambda tech: tech.primitives["Cont"].min_bottom_enclosure[0].min()),
    ("pSD.i", lambda tech: tech.primitives["sg13g2_lv_pmos"].min_gateimplant_enclosure[0].min()),
    ("V1.c1", lambda tech: tech.primitives["Via1"].min_bottom_enclosure[0].max()),
    ("M1.b", lambda tech: tech.primitives["Metal1"].min_space),
    pytest.param("NW.e", lambda tech: tech.primitives["Activ"].min_well_enclosure_same_type[0].min(),
                 marks=pytest.mark.xfail(strict=True, reason="listed miss: PDKMaster's technology gives 0.03 um "
                                         "for the NWell enclosure of an NWell tie, the kit's deck 0.24 um")),
])
def test_deck_agrees_with_pdkmaster(name, value):
    from c4m.pdk.ihpsg13g2 import tech

    assert rule(name) == pytest.approx(value(tech))


def test_unknown_rule_fails():
    with pytest.raises(KeyError, match="rule Nokit.a is not in the kit's DRC deck"):
        rule("Nokit.a")


def test_missing_kit_fails(monkeypatch, tmp_path):
    rules._table.cache_clear()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    try:
        with pytest.raises(RuntimeError, match="rule values are missing"):
            rule("Cnt.f")
        monkeypatch.delenv("PDK_ROOT")
        rules._table.cache_clear()
        with pytest.raises(RuntimeError, match="PDK_ROOT is not set"):
            rule("Cnt.f")
    finally:
        rules._table.cache_clear()
