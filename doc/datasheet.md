# lewsaw datasheet

Lewsaw is a current-controlled clock oscillator for SKY130 built from six
coupled sawtooth stages. The frequency is proportional to the control current
sunk into `ictrl`, with a small offset, and the clock at `out` has a 50 %
duty cycle. Every tail current source in the ring is switched off while its
stage is reset, which removes a third of the tail current and the 1/f noise
of the source during that time.

Every figure below comes from one sign-off run, the `make signoff` of the
clean-clone CI run of commit 62d07c6 (2026-12-25). It simulates the drawn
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

Minimum and maximum are over the five corners (tt at 1.8 V and 27 C,
ss_cold and sf_cold at 1.62 V and -40 C, ss_hot and ff_hot at 1.98 V and
125 C, slow and fast with their res and cap) and, where the bench sweeps it, over avdd of
1.62 and 1.98 V. Typical is tt, and where the bench runs at both supply ends it
gives both, 1.62 V first. "Extracted" means the drawn ring, extracted, with
the other blocks as schematic.

| quantity | min | typ | max | source, run |
|---|---|---|---|---|
| frequency at 22 uA | 24.82 MHz (ss_hot) | 29.83 MHz | 29.83 MHz (tt) | extracted, function bench, sign-off run |
| duty cycle at out | 50.23 % (ss_cold) | 50.40 % | 50.52 % (ff_hot) | extracted, function bench, sign-off run |
| frequency at 5 uA | 5.80 MHz (sf_cold, 1.98 V) | 7.64 / 6.69 MHz | 7.93 MHz (ff_hot, 1.62 V) | extracted, tune bench, sign-off run |
| frequency at 50 uA | 52.99 MHz (ss_hot, 1.98 V) | 68.82 / 61.10 MHz | 70.63 MHz (ff_hot, 1.62 V) | extracted, tune bench, sign-off run |
| gain, least-squares over 7 currents | 1.049 MHz/uA (ss_hot, 1.98 V) | 1.365 / 1.210 MHz/uA | 1.396 MHz/uA (ff_hot, 1.62 V) | extracted, tune bench, sign-off run |
| linearity, largest deviation from the fit | 0.59 % of span (sf_cold, 1.98 V) | 1.08 / 0.78 % | 1.38 % (ss_hot, 1.62 V) | extracted, tune bench, sign-off run |
| linearity over 10 mismatch samples, tt | 0.83 % of span | | 1.62 % | extracted, tune bench, sign-off run |
| frequency shift over 1.62 to 1.98 V at 22 uA | 12.08 % (sf_cold) | 14.72 % | 15.21 % (ss_hot) | extracted, supply bench, sign-off run |
| the same, from the model | 14.13 % (sf_cold) | 16.24 % | 16.81 % (ss_hot) | model, model bench, sign-off run |
| cycles to single-ramp operation after a 1 us supply ramp, 5 and 50 uA | 3.15 (ss_hot) | 5.30 / 6.50 | 11.30 (ss_cold) | extracted, startup bench, sign-off run |
| bias loop phase margin, 5 and 50 uA | 71.7 deg (tt) | 71.7 / 82.1 deg | 86.3 deg (ss_cold) | schematic, bias bench, sign-off run |
| M1's share of the tail at mid-charge, 5 and 50 uA | 99.66 % (sf_cold, 50 uA) | 100.0 / 100.0 % | 100.0 % | schematic replica, bias bench, sign-off run |
| control pin headroom under avdd | 0.318 V (ss_cold, 1.62 V) | 0.483 / 0.804 V | 1.002 V (ff_hot, 1.98 V) | extracted, tune bench, sign-off run |
| tail release, share of its window at 50 uA | 32.5 % (sf_cold, 1.98 V) | 57.4 / 41.2 % | 64.9 % (ss_cold, 1.62 V) | schematic stage, release bench, sign-off run |
| power at 50 MHz | | 0.721 mW | | extracted, power bench, sign-off run (tt only) |
| charge-path current saved by switched bias (the saving row) | | 26.49 % | | extracted, saving bench, sign-off run (tt only) |
| whole avdd current saved by switched bias | | 20.32 % | | extracted, saving bench, sign-off run (tt only) |
| switched against constant bias at the same current | | 0.36 % | | extracted, saving bench, sign-off run (tt only) |

Power at 50 MHz, tt, splits into 0.398 mW on the ring's avdd, 0.097 mW in
the bias block, 0.013 mW in the divider, 0.145 mW on dvdd and 0.068 mW at the
control pin (power bench, interpolated between 42 and 52 uA). The saving
row judges the charge path, the six stages' avdd current at the ring's
port: 130.3 uA switched against 177.2 uA with constant bias at the same
29.9 MHz. Switching costs the bias follower 4.0 uA more on avdd, for the
tail gates' recharge, so the whole avdd saves 20.3 %, and the switch logic
18.0 uA more on dvdd, which neither figure counts (saving bench).

### Model

The model reads like the plan's equations: f = 1 / (sum of six steps), each
step the pair's turn-on plus Cn VREF1 / Ic, with Cn the charge current over
the ramp's slope just below VREF1, and the steps of stages 1 to 3 shortened
by their leaks. Every figure is from the model bench of the sign-off run,
and the deviation is the model against the extracted ring run by the same
bench.

| quantity | tt | ss_cold | sf_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| largest deviation from the ring, 5 to 50 uA (row model, at most 2 %) | 2.550 % | 1.357 % | 1.728 % | 5.076 % | 1.531 % |
| frequency at 5 uA | 7.03 MHz | 6.76 MHz | 6.36 MHz | 5.75 MHz | 7.14 MHz |
| frequency at 50 uA | 63.63 MHz | 62.92 MHz | 60.40 MHz | 50.55 MHz | 63.76 MHz |
| VREF1 | 1.125 V | 1.013 V | 1.013 V | 1.238 V | 1.238 V |
| Cn at 25 uA | 127.7 fF | 119.6 fF | 130.4 fF | 145.6 fF | 119.1 fF |
| ramp MIM, and its share of Cn | 59.4 fF, 46.5 % | 68.6 fF, 57.3 % | 68.6 fF, 52.6 % | 68.6 fF, 47.1 % | 51.0 fF, 42.9 % |
| turn-on beyond Cn VREF1 / Ic at 25 uA | -0.04 ns | 0.81 ns | 0.35 ns | 0.09 ns | 0.37 ns |
| leak unit, share of the charge current | 0.85 % | 0.62 % | 0.61 % | 0.84 % | 1.25 % |
| spread of the six steps at 25 uA | 6.5 % | 4.9 % | 5.0 % | 6.9 % | 11.4 % |
| clock duty cycle | 49.6 % | 49.8 % | 49.7 % | 49.6 % | 49.4 % |

The model reads slow against the ring, by 3.3 to 5.1 % at every current at
ss_hot and by 1.5 to 2.6 % at tt. Its stage run was built for the earlier
stage, and the row is open until the model is rebuilt on the stage of one
tail unit.

### Noise (estimates)

From .noise of one steered stage at the model's current for 30 MHz, tt
(22.29 uA), with the shared bias and reference counted once for all six
steps (model bench at tt, sign-off run). The switched tail's flicker noise is reduced by the
duty cycle only. The 5 and 8 dB columns are the optimistic bound of a 0 V
off-gate, which the measurements do not support at such an off-voltage.

| estimate | 0 dB | 5 dB | 8 dB |
|---|---|---|---|
| cycle-to-cycle jitter at 30 MHz | 39.54 ps rms | 39.53 ps rms | 39.53 ps rms |
| jitter of one step | 11.38 ps rms | | |
| accumulated jitter after 10^4 cycles | 47.7 ns rms | | |
| phase noise at 1 MHz offset | -106.5 dBc/Hz | | |

The white channel noise of the tail, pair, mirror and cascodes sets the
cycle-to-cycle figure, so the flicker factor hardly moves it. The flicker
noise of the shared bias, which moves every step alike, sets the
accumulated jitter and the close-in phase noise. The stretch row asks at
most 10 ps rms cycle to cycle, and the estimate misses it by about four
times.

## Curves

Made by `make plots` (tools/plots.py) from the waveforms and model records
of the same sign-off run.

Tuning curves at the five corners and both supply ends, with each curve's
deviation from its best-fit line (extracted, tune bench):

![tuning](img/tuning.png)

The model against the ring at each corner (model bench):

![model](img/model.png)

Frequency against supply at 22 uA (extracted, supply bench):

![supply](img/supply.png)

Start-up at tt after the 1 us supply ramp, at 5 and 50 uA (extracted,
startup bench):

![startup](img/startup.png)

Accumulated jitter against cycle count and phase noise at 30 MHz, tt
(estimates, model bench at tt):

![noise](img/noise.png)

The six ramps and the clock at tt and 22 uA (extracted, function bench):

![waveforms](img/waveforms.png)

## Blocks

| cell | contents |
|---|---|
| lewsaw_bias | cascoded low-threshold reference with its cascode gate at vref1, a folded PMOS input from the pin that drives the gate of a body-tied low-threshold source follower to vbn, 3.5 pF of MIM on the follower gate, 200 fF on vbn, a low-threshold leg for the mirror cascodes (vbp) and a standard-threshold leg for the start-up leaks (vbl) |
| lewsaw_vref | res_high_po divider of 3 and 5 units (31.6 kohm each), vref1 = 5/8 avdd, 1.8 pF of MIM decoupling |
| lewsaw_stage | switched tail of one reference unit (nfet_01v8_lvt, 8/0.5 um), low-threshold nmos pass switch and 0 V pull-down, low-threshold pair, 1:1 pfet_01v8 mirror of 24/0.15 um with low-threshold cascodes on vbp, 5.3 um MIM ramp capacitor beside about 25 fF of drawn ramp wiring, discharge switch, two sense inverters, three leak units |
| lewsaw_ring | six stages, stage n started by ramp n-1 and reset by ramp n+2, leaks of 4, 3 and 2 % in stages 1 to 3 |
| lewsaw_out | NAND latch set by stage 2 and reset by stage 5, two-inverter buffer into 50 fF |

## Layout

The stage (1097 um2; the ring is 11077 um2, from the sign-off run) stacks its
devices in rows: the interdigitated 1:1 mirror and its cascodes with end
dummies, the common-centroid pair on one source, the tail, the switch logic
and the leaks, with the MIM beside the lowest rows next to the ramp port.
The ring places stages 1 to 3 over stages 4 to 6, stage n+3 mirrored under
stage n, around a channel of met4 ramp lanes, each between vss shields and
as long as the longest ramp's span, so that every ramp net has the same
length and neighbours (25.2 fF of wiring each, from `signoff extract` of the
drawn ring). vbn, vbp, vbl, vref1 and the supplies run as met4 straps. Both
cells are drawn by `make layout` and pass DRC in KLayout and Magic and LVS in
netgen in the sign-off run.

![stage](img/stage_layout.png)

![ring](img/ring_layout.png)

## Limitations

The charge current copies the control current 10 to 19 % high at mid-charge
(bias bench), because the pair's common source rides up with the previous
ramp, so the gain moves with corner more than the plan's budget allowed. The
bias copy error over a charge is 1.5 to 7.2 %, over its budget of 3 % at
most corners. The bias, reference and output blocks have no layout, so the
follower's isolated p-well is not simulated with its well capacitance. The
ring model reads up to 5.1 % from the ring at ss_hot, over its 2 % row, and
its cycle-to-cycle jitter estimate is about four times the 10 ps stretch row.
