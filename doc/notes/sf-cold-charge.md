# Charge current at sf, -40 C, 1.62 V

`make crossings` of 2026-12-25 ran the tune bench on the drawn ring at every
crossing of process, temperature, supply and passives. Every case met every
row except sf at -40 C and 1.62 V, where f(50 uA) is 39.4 MHz (res and cap
high) and 41.5 MHz (low) against at least 50 MHz, and the linearity is
3.25 % and 3.19 % of span against 3 %. At 1.98 V the same corner reads
52.0 MHz and 1.05 %, and ss at -40 C and 1.62 V reads 54.1 MHz.

A probe deck at 50 uA (schematic, stage 4, mid-charge) read the charge slope
30 % below that of ss at -40 C on the extracted ring, and on the schematic
the tail carrying 105 uA while m1 carried only 64 uA, in triode with 11 mV
across it. The mirror node sits at 0.37 V, just above the tail, so the
diode branch (xmpd and xmcd) delivers no more than 64 uA there, and the rest
of the tail current goes through m2. At ss, -40 C the same probe read 95 of
108 uA, so the branch is near its limit there too.

Tried, on the schematic at sf, -40 C, 1.62 V, with no change in m1's current:
a standard-threshold leg for vbp (ictrl/8 into 6 um), the low-threshold leg
with a 2.5 or 4 um long diode, and cascodes of twice the width. Standard-
threshold cascodes stopped the ring. The cause inside the diode branch is not
isolated yet, so the case stays on the pending list with its figures.
