# ==============================================================================
# loader.py  Project scripts loaded by path for the tests
# ==============================================================================

import importlib.util
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]


def load(relative_path, name=None):
    """The module at ROOT/relative_path, registered under name."""
    path = ROOT / relative_path
    name = name or path.stem
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    # dataclasses look their module up while the file runs
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module
