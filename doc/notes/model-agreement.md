# Ring model against the transistors

The model row asks the model's frequency to stay within 2 % of the drawn
ring's at five control currents (5, 10, 20, 35 and 50 uA) at each corner.
The model takes one stage's step from a stage run among drawn neighbours at
the ring's timing, its charge current and leaks from dc runs, and adds the
leak-shortened steps of stages 1 to 3 (Lewsaw architecture, section Model).

Attempts so far, each from `signoff sim signoff/lewsaw.toml model --corner
<corner>` with the ring extracted (capacitance only), except the fourth,
which ran the stage deck alone at tt:

1. Schematic stage with each ramp net's extracted wiring, about 48.7 fF,
   added to its ramp, and the previous stage's ramp as a line that its own
   last pass bends. tt read 1.4 to 2.0 %, ss_hot 1.3 %, and ss_cold 4.6 to
   5.2 %, with the model fast at 10 and 20 uA. A ring run without leaks
   stepped 6.93 ns at ss_cold and 20 uA against 6.62 ns in the stage run,
   which points at capacitance that the schematic stage lacks: the drawn
   stage's junctions, dummies and internal wiring.
2. The drawn stage, extracted, with the ring's ramp routing that the cell
   does not hold: the mean ramp wiring of the ring (48.7 fF) less the
   cell's own ramp (16.1 fF), 32.5 fF. tt read 10.5 % and ss_cold 10.0 %,
   the model slow at every current. The subtraction left in the wiring of
   the prev and sense ports of the neighbours (4.0 and 7.4 fF), which the
   ring joins to the ramp and which the stage run already holds in its
   drawn neighbours, so that wiring counted twice.
3. The same with the neighbours' joined ports subtracted as well, 21.2 fF
   of added routing. tt read 2.653 %, ss_cold 2.821 %, ss_hot 3.445 % and
   ff_hot 3.472 %. At tt the model is 2.6 % slow at 5 and 10 uA and within
   1.5 % from 20 uA up.
4. The stage run launched its stage a lap before the measured step as
   well, from a rest at the operating point, so that the measured step
   starts from a whole lap of conduction, discharge and rest. At tt and
   5 uA the step came to 26.01 ns, 1.2 % over the ring's 25.70 ns against
   3.0 % before, and the rest before the launch to 37.1 ns against the
   ring's 33.0 ns. At 20 and 50 uA the run lost its order: the successor
   stage started from the operating point at rest and turned on about 8 ns
   late at 20 uA, so the fixed ramp of stage n+3 reset it before it had
   launched stage n+2. The change was reverted.

A hand run of the model bench's ring deck (extracted ring, ngspice, 2026-12-25)
at tt and 5 uA, with every ramp saved, placed the
low-current error in the step and not in the leak. Its second lap stepped
23.82, 24.44, 24.82, 25.70, 25.68 and 25.72 ns in stages 1 to 6, and the
fourth and fifth laps gave the period of the second within 0.02 %, so the
ring had settled. Stages 4 to 6, which have no leak, step 25.70 ns, where
the stage run of the third attempt steps 26.48 ns, 3.0 % longer. The leaks
shorten the ring's period by 4.0 ns against about 4.5 ns in the model,
which moves the model the other way.

Both ramps stay near 0 V for about 5 ns after the launch while the mirror
node is pulled down from its rest. The ring's mirror rests about 14 mV
lower, its ramp leaves 0 V about 1 ns sooner, and the gap of 35 mV between
the two ramps is set by 7 ns after the launch and then holds. The ramp
slope just below VREF1 is also 1.4 % lower in the stage run. The ramp
couples 3.5 fF to the other ramps, which the stage run holds as
capacitance to ground, but the one neighbour that still rises during the
step, the previous ramp, couples only 0.85 fF, so the coupling explains
at most a third of the slope's part.

The fourth attempt shows how strongly the step follows the mirror's
history. A mirror left at rest for the whole operating point turns on far
later than one that rested for the ring's 4.4 steps, and the neighbours of
the stage run, which start from such a rest, move the reset and release of
the measured stage. In the stage run of the third attempt the measured
stage was discharged 3.7 steps before its launch and released 1.07 steps
before it, where the ring's stage 4 was discharged 3.19 steps and released
1.28 steps before its launch (tt, 5 uA).

The row stays pending with its figures. The next thing to try is a stage
run whose neighbours have each run a whole lap before the measured step,
with the ramp coupling held as coupling rather than as capacitance to
ground.

Two smaller findings that the bench keeps:

- The ring's first lap after its start reads 0.9 to 1.4 % slower than the
  later ones (hand runs of the ring deck, extracted, at tt, 5 to 50 uA), so the bench measures the lap
  after it. Its second crossing of VREF1 can come two laps in at 50 uA
  (ss_cold and ss_hot), so the window stays at 3.3 laps at 1 MHz/uA: a
  window of 3.3 laps at 1.2 MHz/uA lost the third crossing at 50 uA at
  ss_cold and ss_hot (model bench, extracted ring, 2026-12-25).
- Stage runs at 70 and 100 points a step read within 0.04 % of one at
  150 points at 5, 20 and 50 uA (reltol 1e-4 in each), so the bench takes
  80. At the default reltol and 80 points the step at 5 uA moved by 1.5 %,
  so the stage and ring runs keep reltol 1e-4.
