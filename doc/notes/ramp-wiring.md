# Ramp wiring of the drawn ring

The schematic carried 9 fF of estimated wiring on each ramp (4 fF in the ring
and 5 fF in the stage). The extracted ring carries 49.74 to 49.80 fF on each
ramp, close to 40 % on top of the schematic's 130 fF node. About 29 fF of it is
inside the stages (the stage's own ramp net, 17 fF, the sense trunk of the
stage two places on, 7.4 fF, and the prev trunk of the next stage, 4.3 fF), and
about 21 fF is the channel of ramp tracks between the rows, of which 9.5 fF are
the vss shields and tap guards.

Cause: every ramp reaches three rows of its own stage through a met3 trunk and
met2 tracks, runs the full width of the ring (66 um) on met4, and has three
taps that cross the channel. At about 0.1 fF/um the lengths give the
capacitance. The estimates had assumed 60 um of met2 in the ring and 70 um in
the stage. Wider trunk spacing (1.2 um instead of 0.8 um) and a different ramp
track pitch (1.0 or 2.0 um instead of 1.4 um) changed it by less than 1.5 fF.

Effect: the charge time grows by as much, so the gain falls. The function bench
at tt, 1.8 V, at its own control current, ran at 23.4 MHz on the extracted ring
against 34.1 MHz on the schematic, with the step spread (6.82 to 7.31 ns
against 4.63 to 5.06 ns) and the duty cycle (50.36 % against 50.45 %)
unchanged. The stage bench gave f_hi as below (MHz, slowest and fastest of the
six stages).

| corner | vdd (V) | schematic | extracted |
|---|---|---|---|
| tt | 1.62 | 63.63 to 68.19 | 44.27 to 47.18 |
| tt | 1.98 | 55.62 to 60.59 | 38.84 to 41.66 |
| ss_cold | 1.62 | 62.93 to 66.45 | 44.35 to 46.41 |
| ss_cold | 1.98 | 55.01 to 58.53 | 38.61 to 40.47 |
| ss_hot | 1.62 | 54.30 to 58.68 | 38.91 to 41.46 |
| ss_hot | 1.98 | 48.17 to 52.31 | 34.16 to 36.54 |
| ff_hot | 1.62 | 64.06 to 68.68 | 43.92 to 47.33 |
| ff_hot | 1.98 | 57.67 to 63.45 | 39.56 to 42.93 |

Fix: the ramp MIM was cut from a 6.5 um to a 3 um plate, after the charge
mirror had moved to standard-threshold devices (see the note on the mirror's
off current). The layout script follows the size from the stage schematic.
The tune bench on the extracted ring (`signoff sim signoff/lewsaw.toml tune
--samples 0`, ss_hot and ff_hot) and the stage bench (`signoff sim
signoff/lewsaw_stage.toml stage`) gave the figures below. Plates of 4.0 and
2.5 um were run at ss_hot and ff_hot only, and 3.0 um at all four corners.

| plate (um) | lowest f(50 uA), ring | lowest f_hi, stage bench | highest f(5 uA) | worst linearity |
|---|---|---|---|---|
| 6.5 | 34.17 MHz | not run | 5.03 MHz | 2.06 % |
| 4.0 | 48.48 MHz | 46.61 MHz | 7.00 MHz | 2.57 % |
| 3.0 | 54.90 MHz (ss_hot, 1.98 V) | 52.52 MHz | 7.82 MHz (ff_hot, 1.62 V) | 2.76 % |
| 2.5 | 57.97 MHz | 55.52 MHz | 8.23 MHz | 2.90 % |

The 3 um plate leaves the ring 9.8 % above 50 MHz at 50 uA and 22 % below
10 MHz at 5 uA in its worst corners. A smaller plate widens the top margin
but costs linearity, which bends more as the fixed delays take a larger share
of the step. The ramp node is now mostly wiring and device capacitance, whose
extracted values do not follow the kit's cap corner, so the corner spread of
the gain is smaller than on the schematic.

Runs: `signoff sim` of the stage bench (`--at vdd=1.62,1.98`) and the function
bench, each at one corner, on the stage with the single low-threshold pass
switch and the vbl leak bias, through the ring and stage configurations, with
and without `--schematic`. The schematic runs have no wiring estimates. The
plate sizes were run on copies of the stage schematic and configuration, with
`--only drc,lvs,pex`. Wiring from `signoff extract signoff/lewsaw_ring.toml
lewsaw_ring`, capacitance only.

## Shorter routing for the stage of one tail unit

With the ramp MIM a fifth of Cn, the kit's cap corners moved only a fifth of
the ramp node. The stage and ring were redrawn for the stage of one tail
unit. Each ramp now runs on a met4 lane only as long as the longest net's
span (about 35 um in place of the ring's full width), between vss shields,
and its taps drop to 0.14 um met2 lines that cross the channel with vss
guards midway between them. In the stage the MIM sits beside the lowest rows,
so the ramp, prev and sense trunks no longer grow with it, and the leaks sit
under the ramp trunk. `signoff extract signoff/lewsaw_ring.toml lewsaw_ring
lewsaw_stage` then read 25.20 to 25.28 fF on each ramp (3 um MIM), against
47.07 to 47.11 fF before. Of that, 14.8 fF is in the stages (the ramp 9.7,
sense 3.2, prev 1.9 fF) and about 10.4 fF in the channel.

A lane shielded only from its partner (ramp n against ramp n+3) would save
about 1 fF, but couples 2.4 to 2.6 fF from ramp n+3, which discharges just
before ramp n starts, so every lane keeps a vss shield on both sides.

The MIM was then set to 5.3 um to centre the gain. The model bench of the
`make signoff` of 2026-12-25 read Cn at 25 uA of 127.7 fF at tt with the MIM
59.4 fF (46.5 %), and 119.1 to 145.6 fF with a share of 42.9 % (ff_hot, cap
low) to 57.3 % (ss_cold) over the five corners.
