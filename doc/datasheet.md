# lewsaw datasheet

Lewsaw is a current-controlled clock oscillator for SKY130 built from six
coupled sawtooth stages. The frequency is proportional to the control current
sunk into `ictrl`, with a small offset, and the clock at `out` has a 50 %
duty cycle. Every tail current source in the ring is switched off while its
stage is reset, which removes a third of the tail current and the 1/f noise
of the source during that time.

Every figure below comes from one sign-off run, the `make signoff` of the
clean-clone CI run of commit 61e555c (2026-12-25). It simulates the drawn
ring, extracted with capacitance only, together with the bias, reference
and output blocks as schematic (transistor level, junction areas on every
MOSFET). Its model bench builds the model from block runs (bias, reference,
one drawn stage among drawn neighbours with the ring's extracted routing)
at each corner and holds it to the extracted ring at five currents. The
noise and jitter figures are estimates from .noise of one steered stage.
Each figure names its bench and whether it is extracted, schematic or
model.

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

Minimum and maximum are over the four corners (tt at 1.8 V and 27 C,
ss_cold at 1.62 V and -40 C, ss_hot and ff_hot at 1.98 V and 125 C, slow and
fast with their res and cap) and, where the bench sweeps it, over avdd of
1.62 and 1.98 V. Typical is tt, and where the bench runs at both supply ends it
gives both, 1.62 V first. "Extracted" means the drawn ring, extracted, with
the other blocks as schematic.

| quantity | min | typ | max | source, run |
|---|---|---|---|---|
| frequency at 25 uA | 28.70 MHz (ss_hot) | 30.92 MHz | 30.92 MHz (tt) | extracted, function bench, sign-off run |
| duty cycle at out | 50.22 % (tt) | 50.22 % | 50.47 % (ff_hot) | extracted, function bench, sign-off run |
| frequency at 5 uA | 5.94 MHz (ss_cold, 1.98 V) | 6.97 / 6.19 MHz | 7.31 MHz (ff_hot, 1.62 V) | extracted, tune bench, sign-off run |
| frequency at 50 uA | 53.09 MHz (ss_hot, 1.98 V) | 58.69 / 55.70 MHz | 60.10 MHz (ff_hot, 1.62 V) | extracted, tune bench, sign-off run |
| gain, least-squares over 7 currents | 1.045 MHz/uA (ss_hot, 1.98 V) | 1.152 / 1.103 MHz/uA | 1.175 MHz/uA (ff_hot, 1.62 V) | extracted, tune bench, sign-off run |
| linearity, largest deviation from the fit | 1.37 % of span (tt, 1.98 V) | 2.18 / 1.37 % | 2.68 % (ff_hot, 1.62 V) | extracted, tune bench, sign-off run |
| linearity over 10 mismatch samples, tt | 1.43 % of span | | 2.27 % | extracted, tune bench, sign-off run |
| frequency shift over 1.62 to 1.98 V at 25 uA | 4.49 % (ss_cold) | 9.36 % | 11.16 % (ff_hot) | extracted, supply bench, sign-off run |
| the same, from the model | 6.31 % (ss_cold) | 10.04 % | 10.62 % (ff_hot) | model, model bench, sign-off run |
| cycles to single-ramp operation after a 1 us supply ramp, 5 and 50 uA | 2.78 (ff_hot) | 4.80 / 5.45 | 15.72 (ss_cold) | extracted, startup bench, sign-off run |
| bias loop phase margin, 5 and 50 uA | 70.6 deg (tt) | 70.6 / 81.1 deg | 85.4 deg (ss_cold) | schematic, bias bench, sign-off run |
| control pin headroom under avdd | 0.312 V (ss_cold, 1.62 V) | 0.476 / 0.791 V | 0.979 V (ff_hot, 1.98 V) | extracted, tune bench, sign-off run |
| tail release, share of its window at 50 uA | 43.5 % (ss_cold, 1.98 V) | 59.4 / 45.7 % | 65.2 % (ss_hot, 1.62 V) | schematic stage, release bench, sign-off run |
| power at 50 MHz | | 1.094 mW | | extracted, power bench, sign-off run (tt only) |
| charge-path current saved by switched bias | | 26.9 % | | extracted, saving bench, sign-off run (tt only) |
| switched against constant bias at the same current | | 1.88 % | | extracted, saving bench, sign-off run (tt only) |

### Model

The model reads like the plan's equations: f = 1 / (sum of six steps), each
step the pair's turn-on plus Cn VREF1 / Ic, with Cn the charge current over
the ramp's slope just below VREF1, and the steps of stages 1 to 3 shortened
by their leaks. Every figure is from the model bench of the sign-off run,
and the deviation is the model against the extracted ring run by the same
bench.

| quantity | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| largest deviation from the ring, 5 to 50 uA (row model, at most 2 %) | 2.653 % | 2.821 % | 3.445 % | 3.472 % |
| frequency at 5 uA | 6.49 MHz | 6.56 MHz | 6.03 MHz | 6.43 MHz |
| frequency at 50 uA | 57.48 MHz | 53.08 MHz | 51.60 MHz | 54.43 MHz |
| VREF1 | 1.125 V | 1.013 V | 1.238 V | 1.238 V |
| Cn at 25 uA | 109.7 fF | 101.2 fF | 120.0 fF | 119.4 fF |
| turn-on beyond Cn VREF1 / Ic at 25 uA | 0.88 ns | 1.63 ns | 0.69 ns | 0.37 ns |
| leak unit, share of the charge current | 0.90 % | 0.69 % | 0.86 % | 1.17 % |
| spread of the six steps at 25 uA | 7.4 % | 5.3 % | 7.2 % | 9.7 % |
| clock duty cycle | 49.6 % | 49.8 % | 49.6 % | 49.5 % |

The model reads slow against the ring: by 2.6 to 3.5 % at 5 and 10 uA at
tt, ss_hot and ff_hot, where its stage run steps longer than the ring's
unleaked stages, and by 2.8 % at 50 uA at ss_cold. The row is open, and the
model agreement note gives the four attempts.

### Noise (estimates)

From .noise of one steered stage at the model's current for 30 MHz, tt
(24.19 uA), with the shared bias and reference counted once for all six
steps (model bench at tt, sign-off run). The switched tail's flicker noise is reduced by the
duty cycle only. The 5 and 8 dB columns are the optimistic bound of a 0 V
off-gate, which the measurements do not support at such an off-voltage.

| estimate | 0 dB | 5 dB | 8 dB |
|---|---|---|---|
| cycle-to-cycle jitter at 30 MHz | 33.59 ps rms | 33.58 ps rms | 33.58 ps rms |
| jitter of one step | 9.66 ps rms | | |
| accumulated jitter after 10^4 cycles | 43.9 ns rms | | |
| phase noise at 1 MHz offset | -107.9 dBc/Hz | | |

The white channel noise of the tail, pair, mirror and cascodes sets the
cycle-to-cycle figure, so the flicker factor hardly moves it. The flicker
noise of the shared bias, which moves every step alike, sets the
accumulated jitter and the close-in phase noise. The stretch row asks at
most 10 ps rms cycle to cycle, and the estimate misses it by more than
three times.

## Curves

Made by `make plots` (tools/plots.py) from runs of the benches of the same
commit in the working tree, whose figures equal those of the sign-off run.

Tuning curves at the four corners and both supply ends, with each curve's
deviation from its best-fit line (extracted, tune bench):

![tuning](img/tuning.png)

The model against the ring at each corner (model bench):

![model](img/model.png)

Frequency against supply at 25 uA (extracted, supply bench):

![supply](img/supply.png)

Start-up at tt after the 1 us supply ramp, at 5 and 50 uA (extracted,
startup bench):

![startup](img/startup.png)

Accumulated jitter against cycle count and phase noise at 30 MHz, tt
(estimates, model bench at tt):

![noise](img/noise.png)

The six ramps and the clock at tt and 25 uA (extracted, function bench):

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
The ring model reads up to 3.5 % from the ring, over its 2 % row, and its
cycle-to-cycle jitter estimate is over three times the 10 ps stretch row. At
ss_cold and 1.62 V the pair leaves part of the tail current in its far side
(the noise deck's operating point), which the noise estimate reports as the
steered share.
