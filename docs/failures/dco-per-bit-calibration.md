# DCO band weights: calibrated against band 0, they folded at the major transitions

What: binary band capacitors sized so that each bit alone, switched on from band 0, stepped
the period by its weight times the LSB (sizing/size_dco.py calibrate, within 0.4 % for every
bit) still gave a step of -3.1 LSB from band 63 to band 64 (sizing/size_dco.py bits).

Cause: the period grows faster than linearly with the load, so a bit is worth more when the
bits below it are on than when it is alone against band 0.

Fix: calibrate each bit at its major transition (sizing/size_dco.py majors): the step from
band 2^k - 1 to 2^k is made equal to the local LSB, the step from 2^k to 2^k + 1, solving from
the lowest bit up because a change of a lower weight moves every higher step.
