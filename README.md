# lewsaw

Lewsaw is a six-stage coupled sawtooth current-controlled oscillator for a
processor clock generator on SKY130 (1.8 V devices). A control current of
5 to 50 uA sunk into `ictrl` sets the frequency, which is meant to cover 10 to
50 MHz and stay linear in the current from 1.62 to 1.98 V and -40 to 125 C.
Each stage charges a MIM capacitor from a current that a differential pair
turns on gradually, and each stage's tail source is switched off, gate at
0 V, while its capacitor is discharged, which removes its 1/f noise and a
third of its current. The circuits are hand-written SPICE subcircuits in
`spice/`, one block a file.

```
            avdd                                 dvdd
             |                                    |
 ictrl ->[lewsaw_bias]--vbn, vbp, vbl--+          |
             |                         v          |
         [lewsaw_vref]--vref1->[lewsaw_ring]--swb2, swb5-->[lewsaw_out]--> out
                                  ^   six lewsaw_stage,          (latch and
 sb -------------------------------   stage n started by ramp n-1,  buffer,
                                      reset by ramp n+2)            50 fF)
```

## Ports

| port | direction | description |
|---|---|---|
| avdd | supply | charge path, bias and reference, 1.62 to 1.98 V |
| dvdd | supply | reset inverters, latch and output buffer, same domain as avdd |
| vss | ground | |
| ictrl | input | control current sunk into the IP, 5 to 50 uA |
| sb | input | 1 for switched biasing (default), 0 for constant bias |
| out | output | clock, 50 % duty, 50 fF load |

## Operation

Stage n starts to charge when the ramp of stage n-1 crosses VREF1
(5/8 of avdd), and its own ramp crosses VREF1 one step later. The discharge
switch of stage n is driven by two inverters that sense the ramp of stage
n+2, and the same signal holds the tail gate at 0 V through the discharge.
Only the VREF1 crossings set the period, so the frequency is the charge
current over six times the charge on the ramp capacitor at VREF1. The tail
carries one reference unit of the control current into a 1:1 cascoded PMOS
mirror, so the charge current is the control current itself. Small PMOS leaks in stages 1 to 3 break every static state at
power-up. The output latch is set and reset by the first inverter outputs of
stages 2 and 5.

## Results

Figures are from the `make signoff` of the clean-clone CI run of commit
62d07c6 (2026-12-25), `signoff run` of the three configurations in
`signoff/`. Every row of `signoff/lewsaw.toml` simulates the drawn ring,
extracted with capacitance only, with the bias, reference and output blocks
as schematic (transistor-level netlists with junction areas, no layout
yet). Each figure is the worst case over the five corners tt, ss_cold,
sf_cold, ss_hot and ff_hot and, where the row names them, over avdd of 1.62
and 1.98 V. The run writes them to `build/signoff/NAME/spec/values.csv`.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| single-ramp operation, typical (function_tt) | 1 | 1 | tt | met |
| single-ramp operation, every corner | 1 | 1 | all | met |
| frequency at 5 uA (f_lo) | at most 10 MHz | 7.93 MHz | ff_hot, 1.62 V | met |
| frequency at 50 uA (f_hi) | at least 50 MHz | 52.99 MHz | ss_hot, 1.98 V | met |
| linearity | at most 3 % of span | 1.38 % | ss_hot, 1.62 V | met |
| linearity over 10 mismatch samples | at most 3 % of span | 1.62 % | tt, sample 9 | met |
| frequency shift, 1.62 to 1.98 V at 22 uA | at most 25 % | 15.2 % | ss_hot | met |
| start-up cycles after a 1 us supply ramp | at most 20 | 11.3 | ss_cold | met |
| pulses once settled | 1 | 1 | all | met |
| bias loop phase margin | at least 60 deg | 71.7 deg | tt | met |
| power at 50 MHz | at most 0.9 mW | 0.721 mW | tt | met |
| charge-path saving against constant bias | at least 25 % | 26.5 % | tt | met |
| model against transistors | at most 2 % | 5.076 % | ss_hot | missed |
| jitter, cycle to cycle, estimate (stretch) | at most 10 ps | 39.5 ps | tt | missed |
| switched against constant bias at equal current (stretch) | at most 1 % | 0.36 % | tt | met |
| pin headroom in the tuning sweep (project row) | at least 0.3 V | 0.318 V | ss_cold, 1.62 V | met |
| pin current against request (project row) | at most 1 % | 0.72 % | ss_cold, 1.62 V | met |
| tail release within two thirds of its window (project row) | at most 66.7 % | 64.9 % | ss_cold, 1.62 V | met |
| drawn stage, a sixth of its longest step at 50 uA (`lewsaw_stage`) | at least 50 MHz | 50.43 MHz | ss_hot, 1.98 V | met |
| drawn ring with the other blocks, single-ramp operation (`lewsaw_ring`) | 1 | 1 | all | met |

Power at 50 MHz splits into 0.398 mW on the ring's avdd, 0.097 mW in the
bias, 0.013 mW in the divider, 0.145 mW on dvdd and 0.068 mW at the pin. The
saving row judges the charge path, the six stages' avdd current at the
ring's port, switched against constant bias at the same frequency: 130.3
against 177.2 uA at 29.9 MHz. Over the whole avdd the saving is 20.3 %,
because switching costs the bias follower 4.0 uA more on avdd to recharge
the tail gates. The switch logic draws 18.0 uA more on dvdd, which neither
saving counts.

The model row compares the model bench's model with the extracted ring at
five currents. It reads 2.550 % at tt, 1.357 % at ss_cold, 1.728 % at
sf_cold, 5.076 % at ss_hot and 1.531 % at ff_hot, slow at every current at
ss_hot. The model is rebuilt on the new stage in later work. The jitter
figure is an estimate from .noise, with the switched tail's flicker reduced
by the duty cycle only (39.53 ps with the 5 and 8 dB bound).

Both drawn cells have no DRC error in KLayout or Magic and match their
schematics in netgen. The stage is 1097 um2 and the ring 11077 um2, with
25.2 fF of wiring on each ramp (`signoff extract` of the ring), and the
5.3 um ramp MIM is 42.9 to 57.3 % of the ramp node over the corners (model
bench). Each configuration's planted fault is caught: the output latch
reset from the wrong stage fails function_tt, a folded sink in the bias
block drawn ten times too long (which moves the model's frequency) fails
bias_stability, and a missing via on one ramp tap fails the ring's LVS. The
rows still missed, and every part not yet built, are listed in
`signoff/pending` with their figures. The long sweeps (range crossings,
starts from static states, 50 mismatch samples) are recorded in
`doc/sweeps/`. Every crossing of process, temperature, supply and passives met every row it ran (f(50 uA) at least 52.42 MHz at sf, 125 C, 1.98 V, linearity at most 1.64 % of span), every start from a static, all-high or two-pulse state settled to one pulse within 10.05 cycles at the five corners, and the 50 mismatch samples at tt read at most 1.63 % of span. The datasheet in `doc/datasheet.md` has the curves.

![stage layout](doc/img/stage_layout.png)

## Using it

`signoff` is a tool that the project needs: it is the sign-off command of
this machine, and it runs every bench of `signoff/lewsaw.toml` at the
corners of the specification. Only a run whose last line reads SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failure stands in
`signoff/pending`, which lists each row not yet met with its best figure and
each part of the specification not yet built.

| command | what it does |
|---|---|
| `make` | installs the Python packages and runs the typical function bench, printing the frequency and duty cycle at out |
| `make test` | prints `signoff/pending`, runs the pytest cases (measurements, the model's arithmetic, the noise estimate) and `make signoff` |
| `make signoff` | draws the layout and runs `signoff run` on every configuration in `signoff/`, printing the wall time and core-minutes |
| `make crossings`, `make states`, `make mismatch` | the long sweeps outside CI, recorded in `doc/sweeps/` with their core-minutes |
| `make tables` | rebuilds the gm/ID and inverter delay tables in `tables/` from ngspice sweeps (outside CI) |
| `make plots` | redraws the datasheet curves in `doc/img/` from the waveforms and model records of the last `signoff run` |
| `make layout` | draws the stage and ring GDS into `build/gds/` from the sizes in the stage schematic |
| `make images` | draws the layout and redraws its pictures in `doc/img/` |

The last whole CI run (`.ci/run` in a clean clone of commit 2d65f13, with
an empty HOME) passed with the same figures as that of 62d07c6, and its
`make signoff` took 471 s of wall time and 49.6 core-minutes on 8 cores (CPU time of the three runs at five corners,
including the model bench at every corner, the planted faults and the layout
checks), inside the budget of 60 core-minutes that keeps CI under 30 minutes
on 2 cores. The run of 62d07c6 read 483 s and 52.9 core-minutes, and the `make signoff` of commit ae991cf, with the fixture current
then at 25 uA, read 447 s and 47.5 core-minutes. Earlier runs at four corners
on the same machine read 49.2 to 58.9 core-minutes, so the margin moves with
the machine's load.

The IP has no synthesised logic: the switches, inverters and latch are
transistor-level parts of the stage and output blocks, so there is no
OpenROAD flow and no SystemVerilog; `signoff` judges the blocks as an
analog library.

Python packages come from `requirements.txt`. ngspice and `signoff` must be
on the PATH, and the SKY130 kit under `$PDK_ROOT`.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block: lewsaw, lewsaw_bias, lewsaw_vref, lewsaw_ring, lewsaw_stage, lewsaw_out |
| layout/ | the gdstk script that draws the stage and ring, and the script that pictures them |
| benches/ | plain ngspice testbenches, one a row group, the model's block decks in `benches/model/`, and the shared bench-side source |
| lewsaw/ | waveform measurements run as post scripts of the benches, the ring model (`lewsaw.model`, the model bench) and the noise estimate (`lewsaw.noise`) |
| tests/ | pytest cases of known answer for the measurements, the model and the noise estimate, and the planted faults |
| tables/ | gm/ID and delay tables, generated by `make tables` |
| tools/ | the table generator, the datasheet plots and the long sweeps |
| doc/ | the datasheet, the design review table, notes on each design failure, and the sweep records |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
