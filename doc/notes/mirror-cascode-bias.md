# Charge mirror input cascode in triode at ff_hot

The cascodes of the 2:1 charge mirror and the start-up leaks shared one gate
net, vbp, made by a standard-threshold PMOS diode at the leaks' current
density. At ff_hot and 5 uA that diode sat 0.61 V below avdd, while the
low-threshold mirror diode needs only 0.20 V for its 10 uA. The diode kept
0.17 V and its cascode 31 mV, so the input cascode was in triode and its
V_SG no longer matched the output cascode's.

Cause: one bias served two devices of different threshold at very different
current densities. The leaks need the standard-threshold gate voltage to
stay near 1 % of the charge current, so vbp could not move for the mirror.

Fix: the leaks get their own net, vbl, from the unchanged leg, and the ring
takes vbl as a port and wires it to the leak gates of stages 1 to 3. vbp now
comes from a low-threshold PMOS diode (w = 0.5 um, l = 1.25 um) at ictrl/16,
about four times the mirror's current density. The stage is unchanged. The
leak unit reads 0.63 to 1.39 % of the pin current on the bias bench (0.62 to
1.46 % before, the difference following vbn at ff_hot).

| corner, supply | diode (V), 5 uA | cascode (V), 5 uA | diode (V), 50 uA | cascode (V), 50 uA |
|---|---|---|---|---|
| tt, 1.62 V | 0.133 | 0.339 | 0.239 | 0.490 |
| ss_cold, 1.62 V | 0.103 | 0.595 | 0.184 | 0.731 |
| ss_hot, 1.98 V | 0.146 | 0.252 | 0.258 | 0.439 |
| ff_hot, 1.62 V | 0.128 | 0.088 | 0.271 | 0.248 |
| ff_hot, 1.98 V | 0.129 | 0.089 | 0.272 | 0.248 |

The drops are V_SD of the replica diode and its cascode with the pair fully
steered (bias bench, `mirror_diode_v` and `mirror_cascode_v`). At ff_hot and
5 uA the diode's 0.22 V cannot hold both devices above 4 kT/q, so it is
split into 0.13 and 0.09 V. The output cascode keeps 0.34 V at the VREF1
crossing at ff_hot, 50 uA and 1.62 V (0.37 V before).

## Effect on the tuning range

The tune bench was run at ff_hot and ss_hot at both supplies, before the
bias change, with the folded input alone (note on the reference cascode),
with both changes, and with the start-up diode of the note on the slow start
of the folded input.

| run | f_lo, ff_hot 1.62 V | f_lo, ff_hot 1.98 V | f_hi, ss_hot 1.62 V | f_hi, ss_hot 1.98 V | linearity, ff_hot 1.62 / 1.98 V | linearity, ss_hot 1.62 / 1.98 V |
|---|---|---|---|---|---|---|
| before | 9.864 MHz | 8.818 MHz | 52.87 MHz | 45.76 MHz | 2.34 / 2.19 % | 2.49 / 2.89 % |
| folded input | 9.743 MHz | 8.490 MHz | 53.35 MHz | 46.35 MHz | 2.30 / 2.24 % | 2.58 / 2.93 % |
| folded input and cascode leg | 9.541 MHz | 8.314 MHz | 54.32 MHz | 47.15 MHz | 2.68 / 2.56 % | 1.90 / 2.04 % |
| same, with the start-up diode | 9.546 MHz | 8.308 MHz | 54.32 MHz | 47.15 MHz | 2.66 / 2.58 % | 1.91 / 2.04 % |

f_hi at ff_hot is 62.1 and 55.4 MHz in the last run, and f_lo at ss_hot
6.71 and 5.79 MHz. Before the start-up diode, tt read f_lo 7.63 and
6.57 MHz and f_hi 63.1 and 54.7 MHz (1.62 and 1.98 V), and ss_cold f_lo 7.14
and 6.18 MHz and f_hi 63.5 and 52.5 MHz. The lowest f_hi is therefore at
ss_hot, 1.98 V and the highest f_lo at ff_hot, 1.62 V. Their ratio rose from
4.64 to 4.94 (47.15/9.546), against the 5.0 x 1.105 = 5.53 that the range
window needs.

The remaining shortfall has two parts. The first is compression at the top
of the range. At ff_hot and 1.62 V the slope between 5 and 10 uA is
1.41 MHz/uA and between 40 and 50 uA 1.03 MHz/uA. At ss_hot and 1.98 V it
is 1.06 and 0.83 MHz/uA (0.75 before the cascode leg). The second is a
precharge at ff_hot. In the rest window the charge mirror's output, whose
low-threshold PMOS is not off at a V_SG of zero at 125 C, passes 0.45 to
0.55 uA into the ramp of a stage without leaks (stage 4, 5 uA, 1.62 V). The
ramp then starts its charge 70 to 87 mV up, about 7 % of VREF1, against
about 23 mV at 50 uA and none at ss_hot. The bias block cannot remove that
current, because a cascode gate close enough to avdd to starve it would also
starve the charge. Before the change the precharge was 78 to 82 mV.

The 5 uA point lies 2.7 % of span below the fitted line at ff_hot, so a
lower f_lo there now costs linearity, which rose to 2.66 % of span at
ff_hot and 1.62 V. At tt the cascode leg raised f(5 uA) from 7.25 to
7.63 MHz at 1.62 V and the linearity from 1.40 to 1.88 % of span. The
mirror devices now sit closer to the edge of saturation, where their ratio
most likely follows the cascodes' different drain voltages more (not
probed). Over the ten mismatch samples at tt the linearity reads 1.47 to
2.70 % of span (1.33 to 2.18 % before).

The saving at tt reads 25.32 % (25.67 % with the folded input alone) and
the power at tt and 50 MHz 0.990 mW (0.978 mW before).

Runs, all on the schematic: `signoff sim signoff/lewsaw.toml bias --corner C
--schematic --at vdd=1.62,1.98` at the four corners; `signoff sim
signoff/lewsaw.toml tune --corner C --schematic --samples 0 --at
vdd=1.62,1.98` at ff_hot, ss_hot and tt (ss_cold at each supply in turn),
and at tt with `--samples 10`; the saving and power benches at tt. The
rest-window current was probed in a copy of the tune deck at ff_hot, 1.62 V
and 5 uA. The power before the change is from the last sign-off run.
