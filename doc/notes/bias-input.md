# Reference cascode in triode at ff_hot

The control pin used to drive the follower gate directly, so it sat at vbn
plus the follower's V_GS. At ff_hot, 1.98 V and 5 uA that is 0.49 V, while a
resting tail's drain (the cascode's source) sits at 0.54 V. The reference
cascode was in triode, nref fell 0.16 V below a resting tail, and the tail
current ran 4.2 % above twice the control current at rest and 9.4 % over a
charge. At ss_cold, 1.62 V and 50 uA the same pin was already at 1.28 V
against the 1.32 V limit, so no series shift could lift the low end without
breaking the high end.

Cause: the pin, the follower gate and the cascode drain were one node, so
the reference drain followed vbn plus a V_GS.

Fix: the input is folded. The pin current enters the cascode drain and the
source of a low-threshold PMOS whose gate is nref. The PMOS drain drives the
follower gate against a sink of one sixteenth of the reference, and the
reference itself keeps the other 15/16. The loop therefore holds the PMOS at
the sink current, which puts the cascode's V_DS on the PMOS's V_SG, and the
pin sits one V_SG above nref. Where the follower gate is higher than that
(ss_cold, 50 uA) the PMOS enters triode and the pin rides about 6 mV above
the follower gate. The 3.5 pF filter moved from the pin to the follower gate,
and the pin (200 fF from the source, against 1/gm of the PMOS) is the second
pole. A diode from the pin into the filter starts the loop at power-up (note
on the slow start of the folded input).

A first trial held the cascode gate at 3/4 avdd from a resistor divider. That
put nref 0.2 V above a resting tail at ff_hot and gave -5.4 % at rest, so the
cascode gate went back to vref1, with the cascode sized as half of M2.

| corner, supply | pin (V), before | pin (V), after | copy error at rest (%), before | after | over a charge (%), before | after | phase margin (deg), after |
|---|---|---|---|---|---|---|---|
| tt, 1.62 V | 0.85 to 1.11 | 0.91 to 1.12 | 0.19 to 0.29 | -0.14 to 0.36 | 4.2 to 5.3 | 4.4 to 4.9 | 75.7 to 85.4 |
| tt, 1.98 V | 0.82 to 1.07 | 1.10 to 1.14 | 0.20 to 0.42 | 0.35 to 0.78 | 4.0 to 6.6 | 4.6 to 6.5 | 70.7 to 74.6 |
| ss_cold, 1.62 V | 1.08 to 1.28 | 1.09 to 1.29 | 0.55 to 0.99 | 1.85 to 1.97 | 5.1 to 7.0 | 6.5 to 8.0 | 81.2 to 86.2 |
| ss_cold, 1.98 V | 1.05 to 1.26 | 1.25 to 1.30 | 0.58 to 1.11 | 2.30 to 2.46 | 4.9 to 8.5 | 6.7 to 9.9 | 67.2 to 76.7 |
| ss_hot, 1.62 V | 0.75 to 1.06 | 0.83 to 1.08 | 0.55 to 0.82 | 1.75 to 2.39 | 4.7 to 5.0 | 6.0 to 6.6 | 75.3 to 85.9 |
| ss_hot, 1.98 V | 0.72 to 1.03 | 1.02 to 1.09 | 0.51 to 1.00 | 2.19 to 2.75 | 3.9 to 6.1 | 5.6 to 7.9 | 72.0 to 78.1 |
| ff_hot, 1.62 V | 0.53 to 0.86 | 0.71 to 0.88 | -0.03 to 0.15 | -1.54 to -0.92 | 3.5 to 4.3 | 2.5 to 2.6 | 74.5 to 83.5 |
| ff_hot, 1.98 V | 0.49 to 0.82 | 0.91 to 0.94 | -0.01 to 4.19 | -1.06 to -0.53 | 3.3 to 9.4 | 2.8 to 3.9 | 72.9 to 73.5 |

Each range spans 5 and 50 uA. Before the change the phase margin was 88 to
90 degrees everywhere. At ff_hot nref now sits within 12 mV of a resting tail
at both supplies. The copy error at rest spreads by about 4 % over the
corners because the narrow sink takes 5.9 % of the pin current at ss_cold and
9.4 % at ff_hot instead of 6.25 %, and the reference's 3.75 um fingers carry
about 1.8 % less per micron than the tails' 4 um fingers. The error over a
charge exceeds the 3 % budget everywhere except ff_hot at 1.62 V (2.5 to
2.6 %), for the reason given in the note on the copy error.

The tune bench at ss_cold and 1.62 V reads a pin headroom of 0.317 V and a
pin current within 0.72 % (0.33 V and 0.66 % in the last sign-off run
before the change), so the rows
tune_pin_headroom and tune_current still hold there with less margin.

Runs, all on the schematic: `signoff sim signoff/lewsaw.toml bias --corner C
--schematic --at vdd=1.62,1.98` at tt, ss_cold, ss_hot and ff_hot, before and
after, and `signoff sim signoff/lewsaw.toml tune --corner ss_cold --schematic
--at vdd=1.62`.
