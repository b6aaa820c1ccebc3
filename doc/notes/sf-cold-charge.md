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

A DC check of single devices at sf, -40 C shows why. The standard-threshold
diode (pfet_01v8, w=48, l=0.5) passes only 71 uA with 1.25 V on its gate
and 0.31 V across it (79 uA at ss, 112 uA at tt), and the low-threshold
cascode (w=24) only 36 uA at the 0.85 V that vbp leaves it (59 uA at ss).
In this kit both pmos types are weaker at sf than at ss at -40 C. The
standard-threshold diode came in to stop the low-threshold mirror's off
current at ff_hot (see the note on that), and at twice the width it is
enough at ss but not at sf.

Tried, on the schematic at sf, -40 C, 1.62 V (m1's current at mid-charge,
of about 105 uA in the tail): as built 64 uA; a standard-threshold vbp leg
or a 2.5 or 4 um long low-threshold leg, no change; cascodes of twice the
width, no change; mirror at l=0.35 with cascodes of twice the width, 79 uA;
mirror and cascodes both of twice the width, 83 uA; a vbp leg of twice the
current into a 4 um long diode, 78 uA, with vbp down at 0.10 V. Standard-
threshold cascodes stopped the ring. A low-threshold mirror at l=1 and twice the
width, tried on the drawn ring at the four locked corners and at sf, -40 C,
carried the full tail current at sf (57.8 MHz at 50 uA, 1.62 V) and cut the
off current at ff_hot to about 0.25 uA, but its larger mirror node bent the
tuning line to 4.8 % of span at ff_hot, 1.62 V and left 44.2 MHz at ss_hot,
1.98 V, so it was not kept. A fix needs more gate drive in the
diode branch at 1.62 V and -40 C without bringing back the off current at
ff_hot, for example a longer low-threshold mirror, and has not been made.
The case stays on the pending list with its figures.

## Fix

The charge path of one tail unit carries half the tail current through the
diode branch, and its 1:1 mirror is pfet_01v8 of w = 24, l = 0.15 (see the
charge mirror note). The bias bench's replica reads M1 carrying 99.66 % of
the tail at mid-charge at sf_cold, 1.62 V, 50 uA, and at least 99.97 % at
every other corner (`make signoff` of 2026-12-25, schematic replica). On the
drawn ring the same sign-off run read f(50 uA) 59.63 MHz at sf_cold, 1.62 V,
and 53.57 MHz at 1.98 V, with the linearity at 0.74 and 0.59 % of span.
sf_cold is now a locked corner. The crossings run records the other
crossings.
