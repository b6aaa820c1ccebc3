# Unequal coupling between the ramps in the ring

The ring places stages 1 to 3 above a channel of ramp tracks and stages 4 to 6
below it. The lower row was first turned half a turn. Every ramp has three met3
taps that cross the whole channel, so the taps and tracks of every ramp have
the same length. The first extraction still gave unequal coupling between ramps
at the same distance in the ring. Ramp1 to ramp5 and ramp2 to ramp4 had 2.08
fF, while the other pairs two stages apart had 0.48 fF, and the wiring on ramp3
and ramp6 was 1.3 fF below that on the other ramps (44.65 to 46.02 fF).

Cause: the taps of the lower row fall between those of the upper row, and four
of them pass only 1.9 um from a tap of another ramp. Ramp3 and ramp6 each pass
their own second tap there, so they gained nothing. A ramp that is discharged
kicks its neighbour by the coupling over the node's 130 fF, and an uneven kick
skews the steps and the duty cycle at out.

Fix: the lower row is mirrored instead of turned, which also keeps every finger
in the same left-to-right order in all six stages, and shifted by half the tap
pitch (2.4 um), so that its taps fall midway between those of the upper row
whatever the stage's width. Every ramp tap has a met3 vss guard on each side
across the channel, 1.2 um from its centre and tied to the met4 shields through
via3, and neighbouring taps share their guard. The coupling matrix is now the
same for every ramp (0.90 fF to the ramps one stage away, 0.43 fF two away,
1.05 fF three away), and the wiring on every ramp is 49.74 to 49.80 fF. The
guards add about 4 fF to each ramp, near 3 % of the node, which lowers the
frequency at a given current by about as much. Run: `signoff extract
signoff/lewsaw_ring.toml lewsaw_ring`, extracted layout, capacitance only.

A first version of the fix put the guards 0.95 um from each tap and kept the
turned lower row, whose offset followed the stage's width. A stage drawn with
a 5.8 um MIM moved the lower taps by 0.7 um, a guard landed on a ramp tap, and
LVS found vss shorted to every ramp. The offset is now taken from the tap
pitch alone. Run: `signoff run` on a copy of the ring configuration with the
stage schematic's MIM at 5.8 um, `--only drc,lvs`.
