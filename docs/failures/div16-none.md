# div16: no design failure met

The first divider (every stage nfin 1) divided correctly up to 11 GHz at ss_0p665_100c on its
first run (sizing/size_div16.py); nothing in it had to be fixed. One slip in the sizing
script's first bench: its supply current included the clock driver's, so its 6.6 uW at tt is
not the divider's power; benches/blocks/div16_char.py puts the driver on a supply of its own
and measures 3.95 uW.

A later failure, met when the loop's start was made phase-aligned, has a note of its own:
"div16: the first fb edge came one ck edge after the start, not eight".
