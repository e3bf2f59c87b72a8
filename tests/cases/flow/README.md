# Report snippets for tests/test_flow_measure.py

Typed by hand in the formats of flow/sta.tcl, flow/power.tcl (OpenSTA's report_units,
report_worst_slack, report_activity_annotation and report_power) and ORFS's detailed-route
DRC report and log, with made-up numbers chosen so that every figure is known and unequal
(setup against hold, slow against fast).  Not the output of a run.
