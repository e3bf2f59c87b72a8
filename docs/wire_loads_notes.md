# Wire loads doubled: why each figure moves (hand-written)

Hand-written; `python3 benches/wire_loads_table.py` carries this file, below its title, into
docs/wire_loads.md as the section "Why each figure moves".  Each note says which run it
reads (the 2x sign-off run's report, its date or commit) and whether the figure is the
schematic's (transistors) or the model's.  No 2x run has been made yet: nothing below is
measured.

## Ring frequency

To be written from the 2x run.

## DCO gain per code

To be written from the 2x run.

## Loop bandwidth

To be written from the 2x run.

## Lock time

To be written from the 2x run.

## Jitter

To be written from the 2x run.

## Power

To be written from the 2x run.
