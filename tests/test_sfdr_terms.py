# ==============================================================================
# test_sfdr_terms.py  Tests of the SFDR term cases
# ==============================================================================

import pytest

from loader import load

sfdr_terms = load("scripts/sfdr_terms.py")

VALUES = {"poly2_per_v": 2e-3, "poly3_per_v2": -5e-3, "a0": 630.0}
RTG    = [(0.6, 10.0), (0.9, 20.0), (1.2, 60.0)]


def test_cases_remove_each_term():
    found = sfdr_terms.cases(VALUES, RTG)
    assert list(found) == ["as characterised", "constant R_TG", "no static polynomial",
                           "constant R_TG, no poly"]
    assert found["as characterised"] == (VALUES, RTG)
    assert found["constant R_TG"][1] == [(0.6, 30.0), (0.9, 30.0), (1.2, 30.0)]
    assert found["constant R_TG"][0] == VALUES
    linear = found["no static polynomial"][0]
    assert (linear["poly2_per_v"], linear["poly3_per_v2"], linear["a0"]) == (0.0, 0.0, 630.0)
    assert found["no static polynomial"][1] == RTG
    assert found["constant R_TG, no poly"] == (linear, found["constant R_TG"][1])
    assert VALUES["poly2_per_v"] == 2e-3


def test_missing_file_fails(tmp_path, capsys):
    assert sfdr_terms.main([str(tmp_path / "none.txt"), "--out", str(tmp_path)]) == 1
    assert "sfdr_terms:" in capsys.readouterr().err
