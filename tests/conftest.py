"""Tests import sizer from src/ of the checkout they run in, never from an installed copy:
signoff's fault check runs them in a patched copy of the project."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
for name in [m for m in sys.modules if m == "sizer" or m.startswith("sizer.")]:
    del sys.modules[name]
