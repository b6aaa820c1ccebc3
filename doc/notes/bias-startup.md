# Folded bias input slow to start

With the folded input, the startup bench at ss_cold found no VREF1 crossing
at 50 uA before the end of its run. The bias loop came up only about 0.5 us
after the supply ramp had ended.

Cause: at power-up vbn is low, so the reference is off and nothing holds
nref down. It rose behind the pin to about 0.59 V below it, the V_SG of the
folded PMOS sat at its threshold, and the PMOS charged the 3.5 pF filter with
about 2 uA. The pin stayed within 10 mV of avdd, where the bench source
delivers only 2 to 5 uA, which slowed the start further.

Trials, all with the startup bench at ss_cold (settling cycles at 5 and
50 uA, limit 20):

| start-up element | cycles |
|---|---|
| none | no crossing at 50 uA |
| nfet_01v8 diode from nref to vbn, 0.42/2 um | 12.3 and 18.6 |
| nfet_01v8_lvt diode from nref to vbn, 0.42/4 um | 11.9 and 14.2 |
| pfet_01v8 from the pin into the filter, gate on vbn, 1/0.5 um | 12.9 and 25.0 |
| same, 4/0.5 um | 12.4 and 18.9 |
| folded PMOS gated by vbn instead of nref | 9.8 and 9.9, but the pin reached 1.42 V at 50 uA |
| nfet_01v8 diode from the pin into the filter, 2/0.5 um | 9.7 and 10.2 |

Fix: the last one. At power-up the diode has the whole pin voltage across it
and passes the pin current straight into the filter. In operation it shares
the sink current with the PMOS. That current leaves the filter node only
through the sink, so the copy does not move, and the pin stays at least 0.3 V
above nref at ff_hot, 1.98 V and 5 uA. The startup rows read 3.8 cycles at
ff_hot, 5.2 at tt, 7.0 at ss_hot and 10.2 at ss_cold (10.7 at ss_cold
before the folded input). The peak pin voltage during the start rose from
1.33 to 1.47 V at ss_cold.

Runs: `signoff sim signoff/lewsaw.toml startup --corner C --schematic
--samples 0` at each corner, schematic.
