# DCO first cut ran at 2.1 GHz in its fastest band

What: the first ring (main inverters nfin 4 with series enable devices nfin 4, band switches
scaled with the bit weight, nfin 1 to 64, band capacitors 0.45 to 28.8 fF) ran at 2.07 GHz at
band 0 and tt (sizing/size_dco.py, first drive run), against about 8 GHz needed there for
the slow corner to reach 4.4 GHz.

Cause: the off state of a switched load is not free.  An rvt switch has about 60 aF of drain
capacitance a fin (AC run of one device, tt), and with fins scaled to the weight the seven
band switches left about 7 fF a node in series with their capacitors at band 0, more than the
ring's own devices.  The stacked enable devices of the same size also halved the drive.

Fix: switch fins about one a fF (on-resistance time constant 5 ps or less at 5.9 kOhm a
fin), band and fine capacitors computed from the wanted change of effective capacitance with
the series wire load and switch drain, enable devices larger than the main inverters
(nfin 8 against 6).  Band 0 then ran at 8.1 GHz and band 127 at 2.2 GHz at tt
(sizing/size_dco.py extremes).
