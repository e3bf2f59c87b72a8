"""benches/loop.py as a module, for the make-target runs built on the loop bench's deck
(benches/latched_start.py, benches/wake_start.py).

It is loaded from its file, once, as the module asrota_loop_bench: `import loop` could find
model/loop.py where the model's folder is on the path (the tests put it there)."""
from __future__ import annotations

import importlib.util
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1]
NAME = "asrota_loop_bench"


def load():
    """The loop bench's module (the one already loaded, if any)."""
    if NAME in sys.modules:
        return sys.modules[NAME]
    spec = importlib.util.spec_from_file_location(NAME, BENCHES / "loop.py")
    mod = importlib.util.module_from_spec(spec)
    sys.modules[NAME] = mod
    try:
        spec.loader.exec_module(mod)
    except BaseException:
        del sys.modules[NAME]
        raise
    return mod


def shown(path: Path) -> str:
    """A run folder as a log names it: relative to the project root when inside it."""
    path = Path(path).resolve()
    root = BENCHES.parent
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)
