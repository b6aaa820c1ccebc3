# Switched tail released too late at 1.62 V

The release chain of stage n runs from ramp n+4 passing VREF2 to the tail
gate of stage n within 1 % of vbn, and must take at most two thirds of its
window, which closes when ramp n-1 passes VREF1. With the pass switch a
transmission gate of two standard-threshold w=2 devices and the sense
inverter's nmos a standard-threshold w=0.5, the chain filled 96.6 % of its
window at ss_cold, 1.62 V and 65.2 % at ss_hot, 1.62 V (release bench at
50 uA, schematic).

Cause: two things made the chain slow at the low supply. Near vbn (0.72 V at
ss_cold and 50 uA) the nmos of the pass switch had little overdrive from a
1.62 V gate and the pmos less still, so the last percent of the recharge
dragged on for about 1.6 ns after the switch opened. The sense threshold sat
at 0.48 to 0.54 dvdd, so r was 0.81 to 0.87 at 1.62 V and the rest window
(2-r)T was short. The binding case was ss_cold, not ss_hot, because the
overdrive of the standard-threshold devices is smallest there.

Fix: the pass switch is one nfet_01v8_lvt of w=4, and the pmos half is
removed, because the low-threshold nmos passes vbn alone at every corner. The
sense inverter's nmos is an nfet_01v8_lvt of w=1, which puts VREF2 at 0.41 to
0.47 dvdd and r at 0.65 to 0.76, inside the 0.45 to 0.85 that the ring needs.
The release bench (`signoff sim signoff/lewsaw.toml release --corner C
--schematic`, both supplies) now reads:

| corner | vdd (V) | share before (%) | release (ns) | window (ns) | share (%) |
|---|---|---|---|---|---|
| tt | 1.62 | 62.5 | 1.48 | 3.17 | 46.6 |
| tt | 1.98 | 39.6 | 1.24 | 3.80 | 32.7 |
| ss_cold | 1.62 | 96.6 | 1.73 | 3.44 | 50.4 |
| ss_cold | 1.98 | 38.2 | 1.25 | 4.09 | 30.6 |
| ss_hot | 1.62 | 65.2 | 1.85 | 3.73 | 49.6 |
| ss_hot | 1.98 | 43.7 | 1.58 | 4.37 | 36.1 |
| ff_hot | 1.62 | 56.5 | 1.45 | 3.09 | 47.1 |
| ff_hot | 1.98 | 42.8 | 1.32 | 3.56 | 37.1 |

A one-off copy of the release bench that probed every node of the chain of
stage 1 at ss_hot, 1.62 V (schematic, not kept) split the new chain into 0.87 ns of
logic and discharge, from the VREF2 crossing to the pass switch opening, and
0.89 ns from there to 1 % of vbn. The gate is within 2 mV of vbn 0.5 ns after
the switch opens, while vbn is still 14 mV low. The rest is vbn recovering
from the 33 mV dip that the reconnected gate draws, at the rate of the bias
follower, so a wider switch no longer helps.

The faster switch has a cost at 1.62 V. The old switch was so weak near vbn
that the gates of the tails that were charging hardly saw the dip, while now
they follow vbn closely. The tune bench (schematic, no mismatch samples)
reads f_hi at ss_cold, 1.62 V of 59.6 MHz instead of 63.0 MHz, and the
linearity error at ss_hot, 1.62 V of 2.98 % of span instead of 2.49 %. At
1.98 V, f_hi at ss_hot rose from 45.8 to 46.3 MHz and the linearity there
went from 2.89 to 2.92 %. A run with 120 pF added on vbn, so that it barely
dips, read 2.74 % at ss_hot, 1.62 V, so the dip accounts for about a
quarter of a point, and the rest of the bow comes from the bias and the
charge path. The bias bench's recharge_ns fell from 0.90 to 0.77 ns at
ss_hot and from 0.70 to 0.59 ns at tt, with the bias replica's switch
changed to match.

The other rows moved little or gained (`signoff sim` on the schematic, every
locked corner). The saving bench reads 25.3 % at ff_hot, where the old stage
read 25.0 %, and bias_match at ss_cold is 0.21 % instead of 1.01 %. The
start-up bench's worst case at ss_cold fell from 10.7 to 9.3 cycles with the
lower r. The tt tuning run with ten mismatch samples reads at most 1.87 % of
span instead of 2.18 %, and power at tt rose from 0.978 to 0.980 mW.

## On the drawn ring

Once the ring was drawn and the gain re-centred with a 3 um ramp MIM, the
release bench on the extracted ring read 83.5 % of the window at ss_hot,
1.62 V (2.62 ns against 3.14 ns), against 47.9 % on the schematic. A probe
copy of the bench (stage 1, ss_hot, 1.62 V, not kept) showed where the time
went. Ramp 3 fell past VREF2 0.84 ns after ramp 5 passed it (0.33 ns on the
schematic), the switch opened 0.76 ns later (0.24 ns), and the gate reached
1 % of vbn 0.91 ns after that (0.68 ns). The drawn ramp node is about 95 fF
with its wiring, twice the schematic's, and the sense and switch-control
nets carry their trunks, so the whole logic part of the chain ran about three
times slower.

Three changes, each run on the extracted ring at ss_hot, 1.62 V, brought it
back:

| change | release share |
|---|---|
| as drawn | 83.5 % |
| sense nmos w=2 (r 0.78 to 0.71) | 77.5 % |
| discharge switch w=4, second inverter, nand and inverter of the switch control at twice the minimum | 67.7 % |
| 400 fF on vbn instead of 100 fF, sense nmos w=3 (r 0.52 to 0.70) | 65.2 % |

A wider pass switch (w=6) gained nothing. 800 fF and 1.8 pF on vbn gave
65.3 % and 58.0 % but slowed the start-up bench at ss_cold to 21.5 and 24.2
cycles, over its 20. With the last set, the worst share over both supplies of
every corner is 65.2 % at ss_hot, 1.62 V and start-up at ss_cold takes 15.7
cycles (`signoff sim signoff/lewsaw.toml release startup` on the extracted
ring, every locked corner).
