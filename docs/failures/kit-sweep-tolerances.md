# Kit sweep: tight tolerances hang the DC sweep

- What: to read an rvt fin's Ioff (about 16 pA) better than ngspice's default abstol (1 pA),
  the kit sweep's DC decks were given `.option abstol=1e-16 reltol=1e-6`, then
  `abstol=1e-15 reltol=1e-5`, `abstol=1e-15 reltol=1e-4 gmin=1e-15` and `abstol=1e-14`.
- Result: the rvt decks (16 to 80 BSIM-CMG devices) either aborted ("Transient op failed,
  timestep too small" at VGS = 20 to 30 mV, in gmin and source stepping) or ran on for minutes
  without ending; the lvt and slvt decks, with ten times the leakage, finished.
- Fix: default tolerances, a one-minute limit on each DC and AC run, and the table's limit
  stated in sizing/README.md (currents under about 1 nA per fin have about 1 pA error). The
  monotonic gm/ID check in the tests starts at 1 nA per fin.
- Also met: a one-sided derivative at the sweep's first point put gm/ID at VGS = 0 above the
  thermal limit q/kT (41.5 /V on nmos_slvt); the sweep now starts 20 mV below 0 so the VGS = 0
  point has a central difference. And `ac lin 2 f1 f2` gives ngspice one frequency only; the
  AC decks use three points.
