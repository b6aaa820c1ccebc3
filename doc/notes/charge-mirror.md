# Charge mirror of one tail unit

The charge path was rebuilt with a 1:1 cascoded PMOS mirror and tails of one
reference unit, so each tail carries the charge current itself. The first
mirror chosen for it bent the tuning line, and the one kept is a
standard-threshold mirror at minimum length.

## Trials

Each trial ran the tune bench on the drawn ring at the time (ramp routing of
47 fF, a 3 um ramp MIM, bias, reference and output as schematic), `signoff
sim signoff/lewsaw.toml tune --samples 0`, and the bias bench on the
schematic for M1's share of the tail at sf_cold, 1.62 V, 50 uA and the
mirror's off current at ff_hot. The output keeps its width of 24 um in every
trial.

| mirror | M1 share, sf_cold | off current, ff_hot, 5 uA | worst linearity | f(50 uA), worst | f(5 uA), worst |
|---|---|---|---|---|---|
| pfet_01v8_lvt, l = 1 | 99.98 % | 2.0 % | 4.78 % (ff_hot, 1.62 V) | 44.0 MHz (ff_hot, 1.98 V) | 8.20 MHz |
| pfet_01v8_lvt, l = 0.75 | 99.99 % | 3.6 % | 4.2 % (ff_hot, 1.62 V) | 49.6 MHz (ss_hot, 1.98 V) | 8.22 MHz |
| pfet_01v8_lvt, l = 0.5 | 100 % | 12.9 % | 3.7 % (ff_hot, 1.62 V) | 55.8 MHz (ss_hot, 1.98 V) | 10.96 MHz |
| pfet_01v8, l = 0.18 | 98.7 % | 0.09 % | 2.2 % (ff_hot, 1.62 V) | not run | not run |
| pfet_01v8, l = 0.15 | 99.7 % | 3.2 % | 1.5 % (ss_hot, 1.98 V) | 63.6 MHz (ss_hot, 1.98 V) | 8.87 MHz |

The l = 0.18 trial ran at ff_hot only. Standard-threshold mirrors of
l = 0.2, 0.25 and 0.35 left M1 96.9, 90.7 and 75.5 % of the tail at sf_cold
(bias bench only).

## Cause of the bend

A probe of stage 4 in the ring (schematic with 45 fF on each ramp,
low-threshold mirror of l = 0.5, tt) showed the ramp's linear part starting
3.35 ns after the launch in a 19.2 ns step at 5 uA (17.5 %), but 0.69 ns
after it in a 2.33 ns step at 50 uA (29.5 %). The mirror node swings 0.27 and
0.33 V there. The low-threshold diode of l = 0.5 to 1 carries 12 to 24 um2 of
gate, as much as the whole ramp node, and at 50 uA it leaves weak inversion,
so its time constant falls more slowly than the step. The turn-on then takes
a larger share of the step at the top of the range, and the line sags at
both ends. A short low-threshold device is not available, because the kit's
pfet_01v8_lvt has no model below l = 0.35.

Two other changes were tried and dropped. Tails and every reference unit at
l = 1 (width doubled) raised the charge current's copy error at 5 uA, tt,
from 15.9 to 19.6 %, since the error is split between the tail (11 %) and
the mirror's ratio (4 to 12 %). A switched bleed of a sixteenth of the tail
on the mirror node (gate on the tail's gate) raised the gain by 15 % and left
the bend in place.

## Fix

The mirror is pfet_01v8 of w = 24, l = 0.15 in four fingers. Its w/l of 160
keeps the diode in weak inversion at 50 uA, its gate is 3.6 um2, and the
standard threshold at minimum length still gives M1 99.7 % of the tail at
sf_cold, 1.62 V, 50 uA. The off current of 0.16 uA at ff_hot is a nearly
fixed offset, which raises f(5 uA) there and leaves the line straight.

With the ring redrawn and the MIM at 5.3 um, the `make signoff` of
2026-12-25 read the linearity at 0.59 to 1.38 % of span over the five corners
and both supply ends (1.62 % at worst over the ten mismatch samples at tt),
f(50 uA) of at least 52.99 MHz (ss_hot, 1.98 V) and f(5 uA) of at most
7.93 MHz (ff_hot, 1.62 V), on the drawn ring.

The charge current still copies the control current high at mid-charge, by
14.7 % at 5 uA and 9.5 % at 50 uA at tt (bias bench, `charge_copy_pct`),
because M1 now stays saturated and the tail's drain rides up with prev. The
error falls smoothly with the current, which the fitted line mostly absorbs,
and the gain was centred with it in place.
