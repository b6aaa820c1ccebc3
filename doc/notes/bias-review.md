# Reading review of the folded bias input

The folded input (see the bias input note) was reviewed by reading, apart
from its design, before the bias block is drawn, against the design review's
R10 and R13 and the plan's Bias section. The bias bench was run on the
schematic at the four locked corners and both supplies for the numbers that
reading could not settle. The review found no serious fault. The loop's sign is
right, there is no second rest point at power-up, the reference cascode is
saturated at ff_hot and 5 uA (nref within 11 mV of a resting tail, 0.23 V
across the cascode), and the pin meets avdd - 0.3 V at ss_cold, 1.62 V and
50 uA by 30 mV.

| finding | severity | state |
|---|---|---|
| The start-up diode's comment claimed the pin stays 0.3 V over nref at ff_hot and 5 uA; the bench reads 0.23 V. | moderate | comment corrected; the bench prints pin_over_nref_v and fgate_v |
| The pmos is clamped in triode against the follower gate at 50 uA at every corner at 1.62 V, not only at ss_cold, so the top of the pin range is still vbn plus the follower's V_GS. | moderate | comment corrected; headroom holds by 12 mV on the tune bench of the drawn ring |
| The pin pole stays above the unity-gain frequency only with the bench's 200 fF source; a larger source capacitance lowers the margin (67 deg worst). | moderate | open: the datasheet gives the 200 fF that the bench drives |
| The datasheet's phase margin, pin headroom and start-up figures were stale. | moderate | datasheet redone from this session's sign-off run |
| The follower's isolated p-well adds well capacitance on vbn that the schematic does not carry. | moderate | open: the bias block has no layout yet |
| The folded sink xmb is a 0.5 um single finger beside 3.75 um reference fingers, which spreads the copy at rest over -1.5 to +2.7 %. | minor | open |
| The mirror cascode leg's comment still named a low-threshold mirror. | minor | comment corrected |
| Two comments gave figures that no bench prints (10 mV, the vbn dip). | minor | corrected, or replaced by bench figures |
