# Report snippets for tests/test_flow_measure.py

Typed by hand in the formats of flow/sta.tcl, flow/power.tcl (OpenSTA's report_units,
report_worst_slack, report_activity_annotation and report_power) and ORFS's detailed-route
DRC report and log, with made-up numbers chosen so that every figure is known and unequal
(setup against hold, slow against fast).  Not the output of a run.

The derate probes in sta_slow.rpt and sta_fast.rpt (the blocks between `asrota_sta probe
underated begin` and `asrota_sta probe derated end`, in report_checks' format) are written by
make_probes.py from a stated made-up path and the derates each file's session lines set;
run it again after editing either file's probe (`python3 tests/cases/flow/make_probes.py`).
