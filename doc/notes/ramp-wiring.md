# Ramp wiring of the drawn ring

The schematic carried 9 fF of estimated wiring on each ramp (4 fF in the ring
and 5 fF in the stage). The extracted ring carries 49.8 to 49.9 fF on each
ramp, close to 40 % on top of the schematic's 130 fF node. About 29 fF of it is
inside the stages (the stage's own ramp net, 17 fF, the sense trunk of the
stage two places on, 7.5 fF, and the prev trunk of the next stage, 4.3 fF), and
about 21 fF is the channel of ramp tracks between the rows, of which 9.5 fF are
the vss shields and tap guards.

Cause: every ramp reaches three rows of its own stage through a met3 trunk and
met2 tracks, runs the full width of the ring (66 um) on met4, and has three
taps that cross the channel. At about 0.1 fF/um the lengths give the
capacitance. The estimates had assumed 60 um of met2 in the ring and 70 um in
the stage. Wider trunk spacing (1.2 um instead of 0.8 um) and a different ramp
track pitch (1.0 or 2.0 um instead of 1.4 um) changed it by less than 1.5 fF.

Effect: the charge time grows by as much, so the gain falls. The function bench
at tt, 1.8 V, at its own control current, ran at 22.7 MHz on the extracted ring
against 33.6 MHz on the schematic, with the step spread (7.03 to 7.53 ns
against 4.72 to 5.10 ns) and the duty cycle (50.27 % against 50.43 %)
unchanged. The stage bench gave f_hi as below (MHz, slowest and fastest of the
six stages).

| corner | vdd (V) | schematic | extracted |
|---|---|---|---|
| tt | 1.62 | 65.95 to 70.88 | 46.06 to 49.03 |
| tt | 1.98 | 57.35 to 61.53 | 39.35 to 41.90 |
| ss_cold | 1.62 | 66.25 to 69.70 | 45.31 to 48.11 |
| ss_cold | 1.98 | 54.45 to 57.36 | 38.05 to 39.93 |
| ss_hot | 1.62 | 54.49 to 58.45 | 39.83 to 42.24 |
| ss_hot | 1.98 | 47.39 to 50.60 | 33.94 to 36.00 |
| ff_hot | 1.62 | 64.68 to 70.54 | 45.04 to 48.33 |
| ff_hot | 1.98 | 57.64 to 62.48 | 39.54 to 42.67 |

Fix (open): the ramp MIM must shrink by about the added wiring to re-centre the
gain. With the plate at 4.5 um instead of 6.5 um, and no other change, the
extracted ring gave f_hi of 45.52 to 48.56 MHz at ss_hot, 1.98 V. The layout
script follows the new size from the stage schematic.

Runs: `signoff sim` of the stage and function benches, each at one corner,
through a configuration that lists lewsaw_ring and lewsaw_stage with their
layouts and includes the bias, reference and output schematics, with and
without `--schematic`. The schematic runs have no wiring estimates. Wiring from
`signoff extract signoff/lewsaw_ring.toml lewsaw_ring`, capacitance only.
