# Wire-load table test inputs

Hand-made test inputs for tests/test_wire_loads_table.py, in the format of signoff's
report.json and spec/values.csv (format 1.4): every figure and reason here is made up, and no
simulation made them.  w1/ stands for the 1x run (asrota-w1), w2/ for the 2x run
(asrota-w2), which lacks the row phase_spacing and det_jitter at ff_0p735_0c; pending is a
pending list and notes.md a notes file for the carried-over section.
