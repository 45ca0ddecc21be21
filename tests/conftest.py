# ==============================================================================
# conftest.py  Fixtures shared by the bench tests
# ==============================================================================

from pathlib import Path

import pytest

from aloholdr import characterise


ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def toy_setting(tmp_path, monkeypatch):
    """Setting on the toy cells whose deck runs only check the asked output."""
    def make(output, vdd):
        def written(deck, outputs=()):
            assert output in outputs
            return ""

        monkeypatch.setattr(characterise, "run_deck", written)
        return characterise.Setting(CASES / "model_toy_header.sp", CASES / "model_toy_cells.sp", tmp_path,
                                    ROOT, vdd)
    return make
