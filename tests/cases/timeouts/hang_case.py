"""Input of tests/test_timeouts.py (not collected by make test: its name is not test_*):
a test that never ends and one that ends at once, each under a 1 s time-out."""
import time

import pytest


@pytest.mark.timeout_s(1)
def test_hangs():
    while True:
        time.sleep(0.05)


@pytest.mark.timeout_s(1)
def test_ends():
    assert True
