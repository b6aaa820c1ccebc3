# lewsaw datasheet

Lewsaw is a current-controlled clock oscillator for SKY130 built from six
coupled sawtooth stages. The frequency is proportional to the control current
sunk into `ictrl`, with a small offset, and the clock at `out` has a 50 %
duty cycle. Every tail current source in the ring is switched off while its
stage is reset, which removes a third of the tail current and the 1/f noise
of the source during that time.

Every figure below comes from `make signoff` of 2026-12-25, which simulates
the drawn ring, extracted with capacitance only, together with the bias,
reference and output blocks as schematic (transistor level, junction areas
on every MOSFET). No noise figure exists yet.

## Pins

| pin | kind | description |
|---|---|---|
| avdd | supply | 1.62 to 1.98 V, charge path, bias and reference |
| dvdd | supply | same domain as avdd, reset inverters, latch and buffer |
| vss | ground | |
| ictrl | current input | 5 to 50 uA sunk into the pin; the pin stays at least 0.31 V under avdd; the bias loop is characterised with 200 fF on the pin |
| sb | logic input | 1 switched biasing, 0 constant bias |
| out | clock output | rail to rail into 50 fF |

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 125 C |
| control current | 5 to 50 uA, from a PMOS source on avdd |
| load on out | 50 fF |

## Characteristics

| quantity | tt, 1.8 V, 27 C | worst over the four corners | condition |
|---|---|---|---|
| frequency at 25 uA | 30.9 MHz | | function bench |
| duty cycle at out | 50.2 % | 49 to 51 % in every period | function bench |
| frequency at 5 uA | 6.97 MHz (1.62 V) | 7.31 MHz, ff_hot, 1.62 V | tune bench |
| frequency at 50 uA | 58.7 MHz (1.62 V) | 53.1 MHz, ss_hot, 1.98 V | tune bench |
| gain | 1.15 MHz/uA (1.62 V) | | least-squares fit, 7 currents |
| linearity | 1.37 % of span (1.98 V) | 2.68 %, ff_hot, 1.62 V | tune bench |
| linearity over 10 mismatch samples | 1.43 to 2.27 % of span | | tune bench |
| frequency shift over 1.62 to 1.98 V | 9.4 % | 11.3 %, ff_hot | supply bench, 25 uA |
| start-up after a 1 us supply ramp | 5.5 cycles | 15.7 cycles, ss_cold | startup bench, 5 and 50 uA |
| power at 50 MHz | 1.094 mW | | power bench |
| charge-path current saved by switched bias | 26.9 % | | saving bench |
| switched against constant bias, same current | 1.88 % | | saving bench |
| bias loop phase margin | 70.6 deg | 70.6 deg | bias bench, 5 and 50 uA |
| tail release, share of its window at 50 uA | 59.4 % (1.62 V) | 65.2 %, ss_hot, 1.62 V | release bench |

The tuning curves at the four corners and both supply ends, with the
deviation from each best-fit line, are in `img/tuning.png`. The six ramps and
the clock at tt and 25 uA are in `img/waveforms.png`. Both are made by
`make plots` (tools/plots.py) from the waveforms of the last `signoff run`.

![tuning](img/tuning.png)

![waveforms](img/waveforms.png)

## Blocks

| cell | contents |
|---|---|
| lewsaw_bias | cascoded low-threshold reference with its cascode gate at vref1, a folded PMOS input from the pin that drives the gate of a body-tied low-threshold source follower to vbn, 3.5 pF of MIM on the follower gate, 400 fF on vbn, a low-threshold leg for the mirror cascodes (vbp) and a standard-threshold leg for the start-up leaks (vbl) |
| lewsaw_vref | res_high_po divider of 3 and 5 units (31.6 kohm each), vref1 = 5/8 avdd, 1.8 pF of MIM decoupling |
| lewsaw_stage | switched tail (nfet_01v8_lvt, 16/0.5 um), low-threshold nmos pass switch and 0 V pull-down, low-threshold pair, 2:1 pfet_01v8 mirror with low-threshold cascodes on vbp, 3 um MIM ramp capacitor beside about 50 fF of drawn ramp wiring, discharge switch, two sense inverters, three leak units |
| lewsaw_ring | six stages, stage n started by ramp n-1 and reset by ramp n+2, leaks of 4, 3 and 2 % in stages 1 to 3 |
| lewsaw_out | NAND latch set by stage 2 and reset by stage 5, two-inverter buffer into 50 fF |

## Layout

The stage (20.1 x 70.7 um, 1419 um2; the ring is 75.3 x 184.5 um) stacks its devices in rows: the
interdigitated 2:1 mirror and its cascodes with end dummies, the
common-centroid pair on one source, the tail, the switch logic, and the MIM
nearest the ramp port. The ring folds the six stages in two rows of three
around a channel of ramp tracks, the lower row mirrored, so that every ramp
net has the same length and neighbours (48.7 fF of wiring each, from
`signoff extract` of the drawn ring, with the same coupling to the others). vbn, vbp, vbl, vref1 and the supplies run
as met4 straps. Both cells are drawn by `make layout` and pass DRC in
KLayout and Magic and LVS in netgen in the sign-off run.

![stage](img/stage_layout.png)

![ring](img/ring_layout.png)

## Limitations

The power at 50 MHz is 22 % over its limit. At sf, -40 C and 1.62 V, a crossing outside the
four corners, the charge mirror cannot carry the full tail current, so
f(50 uA) falls to 39.4 MHz and the linearity to 3.25 % of span. The switched and constant-bias
copies differ by 1.88 % at the same current, over the 1 % of that stretch
row. The bias copy error is 2.5 to 10 % over a charge, so the gain moves with
corner more than the budget of the plan allowed. The ramp node is mostly
wiring and device capacitance, whose extracted values do not follow the
kit's cap corner. The bias, reference and output blocks have no layout, so
the follower's isolated p-well is not simulated with its well capacitance.
The ring model and the noise and jitter estimates are not built yet.
