# Starts from static and multi-pulse states

The drawn ring (extracted, capacitance only) ran from each pattern forced on the six ramps (pattern 1 to 3: ramps 1 and 4, 2 and 5, 3 and 6 high; 4: all low; 5: all high; 6: two pulses three stages apart) at 5 and 50 uA and every locked corner (`make states`). The two settle_cycles and pulses in each cell are at 5 and at 50 uA, counted in ring periods from the release of the forced state. A ring that has not settled by the end of its run reads one period more than it ran.

The command's tables say 'on the schematic' because the bias, reference and output blocks are schematic. The ring in every run is the extracted one.

## States

Command: `signoff sim build/sweeps/states.toml states --corner tt,ss_cold,sf_cold,ss_hot,ff_hot -j 2 --out build/sweeps/states --at pattern=1,2,3,4,5,6`, exit 0.

Rows as the command judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

Every figure that each run printed:

| run | settle_cycles | pulses | f_mhz |
|---|---|---|---|
| ff_hot_pattern_1.0 | 3.06065, 4.52088 | 1, 1 | 6.97867, 64.0148 |
| ff_hot_pattern_2.0 | 2.41459, 3.44296 | 1, 1 | 6.97416, 64.0301 |
| ff_hot_pattern_3.0 | 2.24268, 3.81936 | 1, 1 | 6.98184, 64.0199 |
| ff_hot_pattern_4.0 | 3.73757, 5.15174 | 1, 1 | 6.98016, 63.9871 |
| ff_hot_pattern_5.0 | 3.58577, 4.04413 | 1, 1 | 6.97986, 64.0591 |
| ff_hot_pattern_6.0 | 2.61253, 3.87923 | 1, 1 | 6.9807, 64.0346 |
| sf_cold_pattern_1.0 | 9.80176, 8.65662 | 1, 1 | 6.43291, 59.3395 |
| sf_cold_pattern_2.0 | 5.77557, 5.52212 | 1, 1 | 6.4267, 59.3081 |
| sf_cold_pattern_3.0 | 7.06617, 6.56537 | 1, 1 | 6.42829, 59.3337 |
| sf_cold_pattern_4.0 | 8.59408, 7.4864 | 1, 1 | 6.43233, 59.2492 |
| sf_cold_pattern_5.0 | 7.57417, 6.71959 | 1, 1 | 6.43504, 59.3344 |
| sf_cold_pattern_6.0 | 7.30878, 6.69958 | 1, 1 | 6.42622, 59.3357 |
| ss_cold_pattern_1.0 | 10.0482, 9.08091 | 1, 1 | 6.84029, 62.5178 |
| ss_cold_pattern_2.0 | 6.04737, 5.60534 | 1, 1 | 6.83771, 62.4719 |
| ss_cold_pattern_3.0 | 7.36974, 6.86626 | 1, 1 | 6.84476, 62.4859 |
| ss_cold_pattern_4.0 | 7.95886, 6.9604 | 1, 1 | 6.84821, 62.4265 |
| ss_cold_pattern_5.0 | 7.04378, 6.20114 | 1, 1 | 6.84383, 62.4921 |
| ss_cold_pattern_6.0 | 7.53378, 6.97987 | 1, 1 | 6.84342, 62.518 |
| ss_hot_pattern_1.0 | 6.6502, 7.05633 | 1, 1 | 5.90778, 53.4835 |
| ss_hot_pattern_2.0 | 4.38569, 4.71848 | 1, 1 | 5.90435, 53.5085 |
| ss_hot_pattern_3.0 | 5.186, 5.49131 | 1, 1 | 5.91239, 53.4948 |
| ss_hot_pattern_4.0 | 5.84547, 5.99873 | 1, 1 | 5.90505, 53.4852 |
| ss_hot_pattern_5.0 | 5.07557, 5.2634 | 1, 1 | 5.90892, 53.5838 |
| ss_hot_pattern_6.0 | 5.20926, 5.59581 | 1, 1 | 5.90648, 53.512 |
| tt_pattern_1.0 | 7.18361, 7.11375 | 1, 1 | 7.11887, 64.3861 |
| tt_pattern_2.0 | 4.54468, 4.80297 | 1, 1 | 7.12619, 64.3731 |
| tt_pattern_3.0 | 5.35447, 5.57618 | 1, 1 | 7.12417, 64.3973 |
| tt_pattern_4.0 | 6.2843, 6.1008 | 1, 1 | 7.13156, 64.3407 |
| tt_pattern_5.0 | 5.4094, 5.46153 | 1, 1 | 7.12098, 64.4244 |
| tt_pattern_6.0 | 5.70527, 5.6541 | 1, 1 | 7.13534, 64.406 |

The sweep took 33.6 core-minutes.
