Design review
=============

The architecture was reviewed before any circuit was drawn, and a second
reading of the plan added three cases on the benches. Later reviews of the
built ring and of the charge path of one tail unit added R9 to R27. Each finding is kept
below with the case that breaks the plan, its severity, the change that
answers it and the run that covers it. Rows marked serious have a run in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff_hot and 1.62 V with 5 uA the range sits almost on the 10 MHz
       limit, while the slow end keeps a wide margin.
     - serious
     - The gain is set by the ramp capacitor so that both ends carry a
       similar margin, and the corner factors are budgeted at each end.
     - Rows f_lo and f_hi of the tune bench at every corner and both supply
       ends, with the gain printed (``k_mhz_per_ua``).
   * - R2
     - With the pin on vbn the bias cascode falls into triode at low current
       in the fast corner, and the copy error moves with corner.
     - serious
     - An NMOS follower from the pin drives vbn and keeps the cascode
       saturated. Tails and reference share one length of 0.5 um.
     - Row bias_stability and the copy error printed by the bias bench at
       every corner, 5 and 50 uA. Since the folded input of R13 the
       cascode stays saturated at ff_hot and 5 uA, but the copy error still
       reads 1.5 to 7.2 % over a charge at each corner's supply with the
       tail of one unit (bias bench in the ``make signoff`` of 2026-12-25,
       schematic), above the 3 % budget except at sf_cold and at ff_hot,
       50 uA. It stays open in the notes.
   * - R3
     - A gate recharge paid by the control current makes the switched copy
       slower than the constant-bias copy, so a saving taken at equal
       current reads high.
     - serious
     - The follower recharges the tail gates from avdd. The saving bench
       brackets the switched copy's frequency with constant-bias runs and
       interpolates, and compares the two at equal current separately.
     - Rows saving and bias_match of the saving bench, with both
       frequencies and currents printed.
   * - R4
     - Escape from the state with stages 1 and 4 high can take most of the
       20 cycles with small leaks.
     - moderate
     - Leaks of 4, 3 and 2 % in stages 1 to 3, and r between 0.52 and 0.70
       (release bench).
     - Startup bench in CI. ``make states`` on the drawn ring (2026-12-25):
       one pulse from every static and two-pulse start, at most 9.0 cycles.
   * - R5
     - Leaks in stages 1 to 3 skew the duty cycle when the latch is driven
       from stages 1 and 4.
     - moderate
     - The latch is set and reset by swb of stages 2 and 5.
     - Function bench, whose single-ramp verdict includes 49 to 51 % duty
       at out.
   * - R6
     - A 5 to 8 dB flicker reduction assumed for a 0 V off-gate is not
       supported by the measurements at such an off-voltage.
     - moderate
     - The model applies no reduction beyond the duty cycle by default and
       prints the optimistic bound beside it.
     - Model bench (``python3 -m lewsaw.model`` in ``signoff run``), which
       prints jitter_c2c_ps at 0 dB and jitter_c2c_5db_ps and
       jitter_c2c_8db_ps beside it, every one labelled an estimate; pytest
       case test_tail_flicker_takes_the_stated_factor.
   * - R7
     - An ideal control current drives the pin far above the supply during
       power-up and turns the leaks fully on.
     - moderate
     - Every bench feeds the pin from a cascoded PMOS mirror on its own
       supply, which follows avdd.
     - Startup bench, which prints the peak pin voltage at both currents.
   * - R8
     - The sign-off run fits 30 minutes only on five or more cores.
     - moderate
     - Ring transients run a few periods from a single-pulse start with no
       forced time step, and faults aim at the function row.
     - CI prints the core count and the wall time of the run.
   * - Pin headroom
     - At ss_cold, 1.62 V and 50 uA the pin rises above the 0.3 V headroom
       a PMOS source needs. Its current then droops, and a fit against the
       measured current hides the loss.
     - serious
     - The tune bench prints the pin headroom at every current and the
       largest error of the measured pin current against the requested one.
     - Project rows tune_pin_headroom and tune_current at every corner.
   * - Supply source
     - A simple PMOS source lets the control current rise with avdd and
       masks part of the frequency shift.
     - moderate
     - The supply bench trims the reference at each supply until the pin
       current equals the nominal value, and prints the remaining error.
     - Row supply.
   * - Clock at out
     - A latch wired to the wrong stages, or a buffer that does not reach
       the rails, leaves every ramp-based row green.
     - serious
     - Every frequency is taken at out, and single-ramp operation requires a
       rail-to-rail clock at out, once a ring period, with 49 to 51 % duty.
     - Rows function_tt and function. The planted fault wires the latch's
       reset input to swb2 at the top level and is caught by function_tt.
   * - R9
     - At ss, 125 C, 1.98 V with res and cap high and 50 uA the ring ran at
       about 45 MHz, because the switched tail came back on about 0.5 ns
       before its pair had to steer.
     - serious
     - The corner ss_hot joins the locked ones. The release chain, from
       ramp n+4 passing VREF2 to the tail gate within 1 % of vbn, is held to
       two thirds of its window (2-r)T at 50 uA.
     - Every locked row at ss_hot in CI. Project row release_share of the
       release bench (``release_ns``, ``window_ns``) at both supply ends of
       every corner. ``make crossings``.
   * - R10
     - The ratio of the lowest f(50 uA) to the highest f(5 uA) over the
       corners was 5.26 against the 5.0 needed, before layout and mismatch.
       At ff_hot and 5 uA the bias copy error was +9 % and the charge
       mirror's ratio drifted in weak inversion.
     - serious
     - The low-current excess is removed at its causes: the folded bias
       input (R13), and a standard-threshold charge mirror, whose
       low-threshold output had leaked about 0.5 uA into the resting ramp at
       ff_hot. The gain is then re-centred with the ramp MIM on the drawn
       ring.
     - Rows f_lo and f_hi on the extracted ring at every corner and both
       supply ends. ``make crossings``.
   * - R11
     - Power at 50 MHz read 0.978 mW at tt against 0.9 mW, and each tail
       idles for most of its on-time.
     - moderate
     - Power was measured again after the bias change (1.094 mW), and met
       once the charge path of R19 halved the tail current.
     - Row power at tt: 0.721 mW in the ``make signoff`` of 2026-12-25
       (extracted ring).
   * - R12
     - The CI log did not show the pending rows under keys with no colon.
     - moderate
     - ``make test`` prints the pending list before the run.
     - The CI log.
   * - R13
     - With the pin at vbn plus a follower's V_GS, no fixed shift keeps the
       reference cascode saturated at ff_hot and 5 uA while the pin stays
       under avdd - 0.3 V at ss_cold, 1.62 V and 50 uA.
     - serious
     - The bias input holds the reference drain apart from vbn, and the
       charge mirror's input cascode is biased to stay saturated at 5 uA at
       ff_hot. The changed input was reviewed by reading, apart from its
       design, before the bias block is drawn. The findings and their state
       are in the reading review note of the bias input.
     - Rows f_lo, f_hi, tune_pin_headroom, tune_current, bias_stability and
       saving at every corner, with the copy error printed by the bias bench.
       ``make crossings``.
   * - R14
     - The release chain was budgeted at 1.98 V, while the ring is about
       18 % faster at 1.62 V and the logic slower.
     - serious
     - The chain is printed and judged at both supply ends of every corner.
     - Project row release_share at 1.62 and 1.98 V, every corner; row
       linearity at ss_hot, 1.62 V.
   * - R15
     - Once the ring is extracted, a schematic stage run in the model lacks
       about 9 fF of ramp wiring and reads about 7 % fast.
     - serious
     - The model bench reads each ramp net's wiring from the extracted
       netlist and adds it to its stage run.
     - Model bench at every corner: the drawn stage, extracted, runs with
       the ring's ramp routing less its own and its neighbours' port wiring
       (10.95 fF on the redrawn ring); row model, pending at 1.4 to 5.1 %
       on the stage of one tail unit (``make signoff`` of 2026-12-25);
       pytest cases of routing in test_model.
   * - R16
     - With the extracted ring, the sign-off run grows past 60 core-minutes.
     - serious
     - Each bench's maximum step follows its period, its windows are sized
       by the lowest gain over the corners, and faults aim at the shortest
       bench that catches them. No corner, sample or row is dropped.
     - ``make signoff`` prints its wall time and core-minutes, and the
       README records them (49.6 and 52.9 core-minutes, 471 and 483 s on 8
       cores, in the clean-clone CI runs of commits 2d65f13 and 62d07c6, at five corners with the ring
       extracted and the model bench at every corner). The model's fault
       reruns only the bias bench, a few seconds a corner.
   * - R17
     - A one-stage bench whose sense input the bench chooses misses the
       release chain, the vbn dip and the ramp routing, and can pass where
       the ring fails.
     - minor
     - The stage bench runs the drawn stage among its drawn neighbours on one
       vbn, with the ring's extracted routing, and reads every stage's step.
     - Row f_hi of the drawn stage at every corner and both supply ends.
   * - R18
     - Under a layout fault only nets labelled in the top cell can be probed,
       so ring benches would crash on missing ramp vectors.
     - minor
     - ramp1 to ramp6 are labelled on metal in the ring's top cell.
     - The layout fault, caught by its check.
   * - R19
     - Each tail carried two reference units into a 2:1 mirror, so half of
       every steered tail current went through the mirror diode and did no
       work, and power read 1.094 mW at 50 MHz, tt.
     - serious
     - Tails of one reference unit and a 1:1 cascoded mirror, with the pair
       and pass switch halved. The mirror output, discharge switch, switch
       logic and bias follower keep their sizes.
     - Row power at tt, 0.721 mW; the power bench prints the split (ring
       0.398, bias 0.097, divider 0.013, dvdd 0.145, pin 0.068 mW in the
       ``make signoff`` of 2026-12-25).
   * - R20
     - The saving bench divided by the whole avdd current, so a cheaper
       tail lowered the figure through the bias and divider.
     - serious
     - The saving is the six stages' avdd current, measured at the ring's
       avdd port with the blocks instantiated by the bench. The whole-avdd
       saving and the two costs of switching are printed beside it.
     - Row saving at tt: 26.49 % of the charge path, 20.32 % of the whole
       avdd, the follower's extra 3.98 uA on avdd and the switch logic's
       extra 17.99 uA on dvdd (saving bench, clean-clone CI run of commit
       62d07c6).
   * - R21
     - At sf, -40 C and 1.62 V the charge mirror carried 64 of 105 uA of
       tail current, f(50 uA) read 39.4 MHz and the linearity 3.25 % of
       span, and no locked corner saw it.
     - serious
     - The lock has a fifth corner, sf_cold, on which every row runs, and
       the diode branch was changed (R24).
     - Every locked row at sf_cold in CI: f(50 uA) 59.63 and 53.57 MHz,
       linearity 0.74 and 0.59 % at 1.62 and 1.98 V. ``make crossings``.
   * - R22
     - The ramp MIM was a fifth of Cn, so the cap corners moved only a
       fifth of the ramp node.
     - moderate
     - The ring was redrawn with 25 fF of routing on each ramp in place of
       47 fF, and the MIM grew to 5.3 um.
     - The model bench prints Cn and the MIM's share: 42.9 % (ff_hot) to
       57.3 % (ss_cold) of 119 to 146 fF. Rows f_lo and f_hi at the cap
       corners.
   * - R23
     - The model's stage run starts from a rest the ring never has, and
       reads 3 % long at 5 uA, tt.
     - moderate
     - The model is rebuilt on the stage of one tail unit in later work.
     - Row model at every corner, pending with its figures.
   * - R24
     - A 1:1 mirror at half scale keeps every voltage of the diode branch,
       so it alone does not mend sf_cold.
     - serious
     - The mirror is pfet_01v8 at w = 24, l = 0.15, in weak inversion at
       50 uA with 3.6 um2 of gate. Low-threshold mirrors of l = 0.5 to 1
       carried the tail but bent the line by 3.7 to 4.8 % of span (charge
       mirror note).
     - The bias bench prints M1's share of the tail at mid-charge at every
       corner, at least 99.66 % (sf_cold, 50 uA), and the mirror's off
       current; rows f_hi and linearity at sf_cold; the drawn stage's f_hi.
   * - R25
     - The slow end of the range is at 1.98 V at ss_hot and sf_cold, and a
       slower turn-on would take it under 50 MHz.
     - serious
     - The gain is centred on the drawn ring with the ramp MIM so that
       f(50 uA) is at least 52.5 MHz at ss_hot and sf_cold, 1.98 V.
     - Rows f_hi and f_lo: 52.99 MHz at ss_hot and 53.57 MHz at sf_cold,
       1.98 V, and 7.93 MHz at ff_hot, 1.62 V (``make signoff`` of
       2026-12-25). The model bench prints Cn, the MIM share and the
       turn-on.
   * - R26
     - Five corners would take the sign-off run to about 60 core-minutes.
     - moderate
     - The tune bench runs five periods at the lowest gain, one for
       settling and three measured, in place of seven.
     - ``make signoff`` with five corners: 471 s and 49.6 core-minutes on 8
       cores in the clean-clone CI run of commit 2d65f13 (483 s and 52.9 at
       62d07c6), recorded in the README.
   * - R27
     - A follower halved with the tails would break the pin headroom at
       ss_cold, 1.62 V, 50 uA, and slow vbn's recovery.
     - moderate
     - The follower keeps its width and current. Only the vbn capacitor
       (200 fF) and the bias bench's tail replicas follow the tails.
     - Rows tune_pin_headroom (0.318 V) and tune_current (0.72 %) at
       ss_cold, 1.62 V; the bias bench's recharge time; row release_share
       (64.9 % at ss_cold, 1.62 V).
