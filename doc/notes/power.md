# Power at 50 MHz over its limit

The power row reads 0.959 mW at 50 MHz, tt, against 0.9 mW (power bench,
schematic, `signoff run signoff/lewsaw.toml`).

At 45 uA of control current the avdd current is about 11 times the control
current. The six tails carry 8 of that (twice the control current each,
on for two thirds of the period), the ramps 1.6 (about 120 fF charged to
avdd six times a period), the follower 1, and the leak leg and the divider
the rest. dvdd adds 28 uA, most of it the switching of the stage logic and
the output buffer. The control current itself is counted at the supply.

Attempts so far:

1. The leak bias leg was cut from half to an eighth of the control current,
   and a smaller ramp capacitor raised the gain to about 1.2 MHz/uA, so that
   50 MHz needs less current. Power fell from 1.07 to 0.959 mW (`signoff
   run`, schematic).
2. The sense inverters were lengthened to l = 0.5 um to cut their crowbar
   current on the slowly rising ramp. dvdd fell by less than 1 uA, the reset
   threshold moved, and power rose to 0.967 mW (power bench, tt,
   schematic). The change was reverted.

The gain cannot rise further, because the range rows hold it from both
sides (f_lo is 9.47 MHz at ff_hot and 1.62 V, f_hi 53.1 MHz at ss_cold and
1.98 V). A 1:1 charge mirror with tails of one reference unit would halve
the tail current at the same frequency, but it would bring the charge-path
saving to about 23 %, below its 25 % limit, so the 2:1 mirror stays. The
row stays open until a smaller offset of the tuning line lets the gain rise.

The mirror cascodes, added for linearity, needed a larger ramp capacitor to
keep the ranges, and power rose to 0.978 mW (same run).

3. The follower's sink was halved to one half of a reference unit, so the
   follower runs at half the control current. Power fell to 0.942 mW (power
   bench, tt, schematic), still over the limit, while the recharge at
   ss_cold slowed to 1.67 ns and the copy error at ff_hot and 5 uA rose from
   9.4 to 10.4 % because the pin fell to 0.46 V. With f_lo only 1.4 % inside
   its limit at that corner, the change was reverted.

After three attempts the row stays open at 0.978 mW. Meeting it needs a
change of the plan, such as a tail that also rests while its stage holds,
which the design review has not seen.

## Measured again on the drawn ring

Design review R11 asked for power to be measured again after the bias change,
with no further attempt. The power bench on the drawn ring (extracted, with
the other blocks as schematic) read 1.030 mW at tt in a `make signoff` after
the gain was re-centred, and 1.094 mW in the `make signoff` of 2026-12-25,
after the release chain had been widened for the drawn wiring. The gain rose
to about 1.15 MHz/uA at tt, so 50 MHz needs about 42 uA instead of about
47 uA, but the drawn ramp and logic nets and the wider discharge switch and
switch logic draw more from dvdd (0.11 mW at 55 uA), and the bias now carries
the folded sink and the mirror cascode leg. The row stays on the pending list
with this figure.

## Met with the charge path of one tail unit

Design review R19 found that half of every tail current went through the
diode of the 2:1 mirror and did no work. With tails of one reference unit and
a 1:1 mirror the charge current is unchanged and the tail current halves.
The power bench of the `make signoff` of 2026-12-25 (drawn ring extracted,
the other blocks as schematic) read 0.721 mW at 50 MHz, tt, against 0.9 mW:
ring avdd 0.398, bias avdd 0.097, divider 0.013, dvdd 0.145 and the pin
0.068 mW. The row left the pending list.
