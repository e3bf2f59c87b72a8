"""Asrota bench library: running ngspice on the kit, reading its output, measuring clocks.

Product code: every measurement here has tests in tests/.
"""
