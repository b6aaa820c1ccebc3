# Off current of the charge mirror at ff_hot

With the bias input mended, the tune bench still read f(5 uA) of 10.32 MHz at
ff_hot, 1.62 V, against f(50 uA) of 50.44 MHz at ss_hot, 1.98 V, a ratio of
4.89 where the two range rows need at least 5 (schematic, no wiring
estimates, `signoff sim signoff/lewsaw.toml tune --schematic --samples 0` at
the four corners).

Cause: the 2:1 charge mirror was built from low-threshold pmos. In the rest
window its output carries no mirrored current, but at ff, 125 C the output
device (w=12, l=0.5) still passes 0.44 to 0.53 uA through its cascode into the
resting ramp. A probe deck at 5 uA and 1.62 V read that current in stage 4's
output cascode while its pair was fully off (0.2 pA in m1), and the ramp
started its charge 79 mV up, against -11 mV at tt, where the same path passes
35 nA. The current is fixed, not a share of the control current, so it is an
offset of about a tenth of the charge current at 5 uA and vanishes at 50 uA.
The design review's R10 had ruled the mirror's off current out after a trial
with the output gated in the rest window; this probe shows it is the larger
part of the low-end excess at ff_hot.

Fix: the mirror and its diode are standard-threshold pmos (pfet_01v8), at
twice the width (48 and 24 um in 6 um fingers), so that the diode's V_SG at
ss_cold, 1.62 V and 50 uA leaves m1 its drain. At the same width the
standard-threshold mirror dropped f(50 uA) at ss_cold, 1.62 V to 37.97 MHz.
The cascodes stay low-threshold on their own vbp leg. On the schematic the
change gave f(5 uA) of 7.30 MHz at ff_hot, 1.62 V, f(50 uA) of 47.76 MHz at
ss_hot, 1.98 V (ratio 6.54), and linearity of 2.30 % at worst, against 2.99 %
before. Function, startup, supply, release, saving and bias rows held at the
four corners on the schematic. The gain was then re-centred with the ramp
MIM on the drawn ring (see the note on ramp wiring).
