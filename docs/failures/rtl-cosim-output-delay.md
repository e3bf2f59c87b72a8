# d_cosim: outputs 1 ns late

**What failed.** In the first smoke run en_dco rose at 23.03 ns instead of the falling clock
edge at 22.01 ns, and the first proportional kick was not yet visible at 43 ns.

**Cause.** d_cosim has an output delay parameter (`delay`) that defaults to 1 ns, like the
other XSPICE digital models and bridges; a quarter of the reference period.

**Fix.** `.model ... d_cosim simulation=... delay=10p` in the smoke deck; every deck that
uses the logic must set it (and the adc_bridge's rise_delay/fall_delay).
