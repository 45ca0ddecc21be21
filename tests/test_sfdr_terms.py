# ==============================================================================
# test_sfdr_terms.py  Tests of the SFDR term cases
# ==============================================================================

import pytest

from loader import load

sfdr_terms = load("scripts/sfdr_terms.py")

VALUES = {"poly2_per_v": 2e-3, "poly3_per_v2": -5e-3, "a0": 630.0}
RTG    = [(0.6, 10.0), (0.9, 20.0), (1.2, 60.0)]
CP     = [(0.6, 0.2e-12), (0.9, 0.2e-12), (1.2, 0.5e-12)]


def same(rows, expected):
    return [row[0] for row in rows] == [row[0] for row in expected] and \
        [row[1] for row in rows] == pytest.approx([row[1] for row in expected], rel=1e-12)


def test_cases_remove_each_term():
    found = sfdr_terms.cases(VALUES, RTG, CP)
    assert list(found) == ["as characterised", "constant R_TG", "constant C_p", "no static polynomial",
                           "constant R_TG, C_p, no poly"]
    assert found["as characterised"] == (VALUES, RTG, CP)
    flat_rtg = [(0.6, 30.0), (0.9, 30.0), (1.2, 30.0)]
    flat_cp = [(0.6, 0.3e-12), (0.9, 0.3e-12), (1.2, 0.3e-12)]
    assert found["constant R_TG"][0] == VALUES and found["constant R_TG"][2] == CP
    assert same(found["constant R_TG"][1], flat_rtg)
    assert found["constant C_p"][0] == VALUES and found["constant C_p"][1] == RTG
    assert same(found["constant C_p"][2], flat_cp)
    linear = found["no static polynomial"][0]
    assert (linear["poly2_per_v"], linear["poly3_per_v2"], linear["a0"]) == (0.0, 0.0, 630.0)
    assert found["no static polynomial"][1:] == (RTG, CP)
    everything = found["constant R_TG, C_p, no poly"]
    assert everything[0] == linear
    assert same(everything[1], flat_rtg) and same(everything[2], flat_cp)
    assert VALUES["poly2_per_v"] == 2e-3 and CP[2] == (1.2, 0.5e-12)


def test_missing_file_fails(tmp_path, capsys):
    assert sfdr_terms.main([str(tmp_path / "none.txt"), "--out", str(tmp_path)]) == 1
    assert "sfdr_terms:" in capsys.readouterr().err
