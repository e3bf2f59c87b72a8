"""A time-out for every test (a pytest hook, imported by tests/conftest.py).

Every test's call runs under SIGALRM: TEST_TIMEOUT_S seconds unless the test is marked
`@pytest.mark.timeout_s(N)`.  When the alarm fires the test fails with TestTimeout (a
subprocess it waits on is killed by subprocess.run's own clean-up), so a test that hangs fails
instead of holding make test, and .ci/run with it, for ever.  The limit is far above any
test's time (the slowest take tens of seconds on an idle core; make test takes about 1.5
minutes of one core): it catches hangs, not slowness.
"""
from __future__ import annotations

import signal

import pytest

TEST_TIMEOUT_S = 600


class TestTimeout(Exception):
    """A test ran past its time-out."""

    __test__ = False        # not a test class


def limit_s(item) -> int:
    """The item's time-out in whole seconds: its timeout_s marker, else TEST_TIMEOUT_S."""
    mark = item.get_closest_marker("timeout_s")
    if mark is None:
        return TEST_TIMEOUT_S
    if len(mark.args) != 1 or not isinstance(mark.args[0], int) or mark.args[0] < 1:
        raise pytest.UsageError(f"{item.nodeid}: timeout_s takes one whole number of seconds >= 1")
    return mark.args[0]


def pytest_configure(config):
    config.addinivalue_line("markers", "timeout_s(n): fail the test after n seconds")


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_call(item):
    seconds = limit_s(item)

    def expire(signum, frame):
        raise TestTimeout(f"{item.nodeid} ran past its time-out of {seconds} s")

    old = signal.signal(signal.SIGALRM, expire)
    signal.alarm(seconds)
    try:
        yield
    finally:
        signal.alarm(0)
        signal.signal(signal.SIGALRM, old)
