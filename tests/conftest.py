"""Tests import sizer from src/ of the checkout they run in, never from an installed copy:
signoff's fault check runs them in a patched copy of the project."""
import hashlib
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
for name in [m for m in sys.modules if m == "sizer" or m.startswith("sizer.")]:
    del sys.modules[name]


@pytest.fixture
def file_hashes():
    """sha256 of every file under a folder, by its path relative to the folder."""
    def hashes(folder) -> dict[str, str]:
        folder = Path(folder)
        return {str(p.relative_to(folder)): hashlib.sha256(p.read_bytes()).hexdigest()
                for p in sorted(folder.rglob("*")) if p.is_file()}
    return hashes


def load_script(name: str):
    """A script of scripts/ as a module. Dataclasses look their module up in sys.modules, so it
    is registered before it runs."""
    location = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(location)
    sys.modules[name] = module
    location.loader.exec_module(module)
    return module
