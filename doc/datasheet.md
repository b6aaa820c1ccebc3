# lewsaw datasheet

Lewsaw is a current-controlled clock oscillator for SKY130 built from six
coupled sawtooth stages. The frequency is proportional to the control current
sunk into `ictrl`, with a small offset, and the clock at `out` has a 50 %
duty cycle. Every tail current source in the ring is switched off while its
stage is reset, which removes a third of the tail current and the 1/f noise
of the source during that time.

All figures below are simulated on the schematic (transistor level, junction
areas on every MOSFET, wire loads estimated) by `signoff run
signoff/lewsaw.toml`. No layout has been drawn, so no figure is extracted,
and no noise figure exists yet.

## Pins

| pin | kind | description |
|---|---|---|
| avdd | supply | 1.62 to 1.98 V, charge path, bias and reference |
| dvdd | supply | same domain as avdd, reset inverters, latch and buffer |
| vss | ground | |
| ictrl | current input | 5 to 50 uA sunk into the pin; the pin stays at least 0.33 V under avdd |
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

| quantity | tt, 1.8 V, 27 C | worst over corners | condition |
|---|---|---|---|
| frequency at 25 uA | 31.2 MHz | | function bench |
| duty cycle at out | 50.4 % | 49 to 51 % in every period | function bench |
| frequency at 5 uA | 7.30 MHz (1.62 V) | 9.86 MHz, ff_hot, 1.62 V | tune bench |
| frequency at 50 uA | 63.5 MHz (1.62 V) | 51.9 MHz, ss_cold, 1.98 V | tune bench |
| gain | 1.25 MHz/uA (1.62 V) | | least-squares fit, 7 currents |
| linearity | 1.45 % of span (1.98 V) | 2.30 %, ff_hot, 1.62 V | tune bench |
| linearity over 10 mismatch samples | 1.31 to 2.18 % of span | | tune bench |
| frequency shift over 1.62 to 1.98 V | 15.9 % | 17.6 %, ss_cold | supply bench, 25 uA |
| start-up after a 1 us supply ramp | 5.5 cycles | 10.7 cycles, ss_cold, 50 uA | startup bench |
| power at 50 MHz | 0.978 mW | | power bench |
| charge-path current saved by switched bias | 25.6 % | | saving bench |
| switched against constant bias, same current | 0.15 % | | saving bench |
| bias loop phase margin | 88 deg | 88.0 deg | bias bench, 5 and 50 uA |

The tuning curves at the three corners and both supply ends, with the
deviation from each best-fit line, are in `img/tuning.png`. The six ramps and
the clock at tt and 25 uA are in `img/waveforms.png`. Both are made by
`make plots` (tools/plots.py) from the waveforms of the last `signoff run`.

![tuning](img/tuning.png)

![waveforms](img/waveforms.png)

## Blocks

| cell | contents |
|---|---|
| lewsaw_bias | cascoded low-threshold reference with its cascode gate at vref1, a folded PMOS input from the pin that drives the gate of a body-tied low-threshold source follower to vbn, 3.5 pF of MIM on the follower gate, a low-threshold leg for the mirror cascodes (vbp) and a standard-threshold leg for the start-up leaks (vbl) |
| lewsaw_vref | res_high_po divider of 3 and 5 units (31.6 kohm each), vref1 = 5/8 avdd, 1.8 pF of MIM decoupling |
| lewsaw_stage | switched tail (nfet_01v8_lvt, 16/0.5 um), low-threshold nmos pass switch and 0 V pull-down, low-threshold pair, 2:1 pfet_01v8_lvt mirror with cascodes on vbp, 88 fF MIM ramp capacitor, discharge switch, two sense inverters, three leak units |
| lewsaw_ring | six stages, stage n started by ramp n-1 and reset by ramp n+2, leaks of 4, 3 and 2 % in stages 1 to 3 |
| lewsaw_out | NAND latch set by stage 2 and reset by stage 5, two-inverter buffer into 50 fF |

## Limitations

The power at 50 MHz is 8.7 % over its limit. Both range rows hold with thin
margins (1.4 % on f_lo at ff_hot, 3.7 % on f_hi at ss_cold). The bias copy
error is 3 to 9 % over a charge, so the gain moves with corner more than the
budget of the plan allowed. The follower's body is tied to its source, which
needs an isolated p-well in layout. The ring model, the noise and jitter
estimates and the layout are not built yet.
