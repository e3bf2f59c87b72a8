"""The tests' time-out (tests/timeouts.py): a hanging test fails within its limit, a quick one
passes, and a bad marker is refused."""
import subprocess
import sys
import time
from pathlib import Path

import pytest

import timeouts

HERE = Path(__file__).resolve().parent
CASE = HERE / "cases" / "timeouts" / "hang_case.py"


def _run(*args):
    t0 = time.monotonic()
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(CASE),
                        *args], capture_output=True, text=True, timeout=120, cwd=HERE.parent)
    return p, time.monotonic() - t0


def test_hanging_test_fails_and_quick_one_passes():
    p, took = _run()
    out = p.stdout + p.stderr
    assert p.returncode == 1, out
    assert "1 failed, 1 passed" in out, out
    assert "TestTimeout" in out and "time-out of 1 s" in out, out
    assert took < 60, took


def test_default_limit_is_ten_minutes():
    assert timeouts.TEST_TIMEOUT_S == 600


class _Item:
    nodeid = "x"

    def __init__(self, mark):
        self._mark = mark

    def get_closest_marker(self, name):
        return self._mark


class _Mark:
    def __init__(self, *args):
        self.args = args


def test_limit_from_marker_and_default():
    assert timeouts.limit_s(_Item(None)) == 600
    assert timeouts.limit_s(_Item(_Mark(7))) == 7


@pytest.mark.parametrize("args", [(), (0,), (1.5,), ("3",), (2, 3)])
def test_bad_marker_refused(args):
    with pytest.raises(pytest.UsageError):
        timeouts.limit_s(_Item(_Mark(*args)))
