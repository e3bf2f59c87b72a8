"""Asrota's phase-domain model: NumPy and SciPy, one module a part of the loop.

params      BlockParams: the block benches' numbers at one corner
dco         the DCO's period from its codes
detector    the bang-bang decision and its linearised gain
divider     div16's count and its aligned restart
noise       noise sources, spectra, the integral of a spectrum
linear      the linearised loop's z-domain transfers and bandwidth
loop        the loop stepped one reference cycle at a time around the logic's twin
figures     the model's figures: lock_us, bandwidth_mhz, jitter_rms_ps, settle_error_pct
plots       docs/plots/phase_noise.png and docs/plots/model_lock.png
logic_twin  the logic's Python twin (AsrotaLogic), written with the RTL
register_map  the logic's register map: the one table the model, benches and tests read
gen_registers  writes docs/register_map.md, firmware/asrota_regs.h and register_decode
               from the table (make registers)
register_decode  the twin's address decode and field positions (generated)
"""
