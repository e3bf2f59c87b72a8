"""Test set-up: the bench library and the model are imported from the project tree."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for sub in ("benches", "model", "sizing"):
    path = str(ROOT / sub)
    if path not in sys.path:
        sys.path.insert(0, path)

# every test under a time-out that fails it (tests/timeouts.py)
from timeouts import pytest_configure, pytest_runtest_call  # noqa: E402,F401
