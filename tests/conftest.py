"""Test set-up: the bench library and the model are imported from the project tree."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for sub in ("benches", "model", "sizing"):
    path = str(ROOT / sub)
    if path not in sys.path:
        sys.path.insert(0, path)
