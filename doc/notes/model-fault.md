# Planted fault for the model

The model work needs a planted circuit slip that moves a figure of the
model and that a row catches. A fault reruns its row at every corner the
row names, so it has to land on a short bench.

The first candidate was the leak bias leg left at a wider first-draft
width, which scales every leak unit. With w=4 in place of w=1 the function
bench at tt (`signoff sim`, extracted ring with the other blocks as
schematic, 2026-12-25) read single_ramp 0 only because the clock duty cycle reached
51.25 %, 0.25 % past its 49 to 51 % band. With w=8 (a copy of the follower
sink) the model bench at tt (extracted) raised the leak unit from 0.90 to
8.36 % and its frequency at
5 uA from 6.49 to 7.99 MHz, yet the duty cycle at out still stayed at 50.46
to 51.03 %, because the leaks move the set and the reset of the latch
alike. A fault that is caught by 0.03 % would flip with any small change, so
it was dropped.

The planted fault is the folded sink xmb of the bias block drawn with
l=5 in place of l=0.5. The bias bench (schematic, `signoff sim` at tt and ss_cold, 2026-12-25;
a few seconds at each corner) reads a
phase margin of 48.0 deg at tt, under the row's 60 deg, and a tail copy
error at rest of 6.7 % against 0.1 to 0.6 % without the slip. The model moves with it: at tt its frequency at 5 uA
goes from 6.49 to 6.84 MHz and at 50 uA from 57.48 to 60.14 MHz (model
bench with the patch applied, `signoff sim`, 2026-12-25).
