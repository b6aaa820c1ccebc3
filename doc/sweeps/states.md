# Starts from static and multi-pulse states

The drawn ring (extracted, capacitance only) ran from each pattern forced on the six ramps (pattern 1 to 3: ramps 1 and 4, 2 and 5, 3 and 6 high; 4: all low; 5: all high; 6: two pulses three stages apart) at 5 and 50 uA and every locked corner (`make states`). The two settle_cycles and pulses in each cell are at 5 and at 50 uA, counted in ring periods from the release of the forced state. A ring that has not settled by the end of its run reads one period more than it ran.

The command's tables say 'on the schematic' because the bias, reference and output blocks are schematic. The ring in every run is the extracted one.

## States

Command: `signoff sim build/sweeps/states.toml states --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/sweeps/states --at pattern=1,2,3,4,5,6`, exit 0.

Rows as the command judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

Every figure that each run printed:

| run | settle_cycles | pulses | f_mhz |
|---|---|---|---|
| ff_hot_pattern_1.0 | 4.81824, 5.3886 | 1, 1 | 6.48999, 56.2808 |
| ff_hot_pattern_2.0 | 3.49335, 4.09936 | 1, 1 | 6.48004, 56.2629 |
| ff_hot_pattern_3.0 | 3.89793, 4.53027 | 1, 1 | 6.48803, 56.2975 |
| ff_hot_pattern_4.0 | 5.84421, 6.27341 | 1, 1 | 6.48436, 56.2031 |
| ff_hot_pattern_5.0 | 4.37954, 4.79532 | 1, 1 | 6.49109, 56.3822 |
| ff_hot_pattern_6.0 | 3.96386, 4.17682 | 1, 1 | 6.48596, 56.3131 |
| ss_cold_pattern_1.0 | 8.97931, 7.35635 | 1, 1 | 6.59315, 53.3988 |
| ss_cold_pattern_2.0 | 5.62718, 4.93304 | 1, 1 | 6.59134, 53.366 |
| ss_cold_pattern_3.0 | 6.68075, 5.7314 | 1, 1 | 6.59225, 53.3748 |
| ss_cold_pattern_4.0 | 7.46375, 6.01117 | 1, 1 | 6.60217, 53.1412 |
| ss_cold_pattern_5.0 | 6.71866, 5.18412 | 1, 1 | 6.59297, 53.5817 |
| ss_cold_pattern_6.0 | 6.82838, 5.86852 | 1, 1 | 6.59422, 53.4557 |
| ss_hot_pattern_1.0 | 6.61767, 6.41602 | 1, 1 | 6.13154, 52.9796 |
| ss_hot_pattern_2.0 | 4.42967, 4.45127 | 1, 1 | 6.12607, 52.9996 |
| ss_hot_pattern_3.0 | 5.18734, 5.11061 | 1, 1 | 6.11468, 52.9914 |
| ss_hot_pattern_4.0 | 6.01832, 5.79348 | 1, 1 | 6.12488, 52.8942 |
| ss_hot_pattern_5.0 | 4.64928, 4.76278 | 1, 1 | 6.12839, 53.1114 |
| ss_hot_pattern_6.0 | 5.24465, 5.16723 | 1, 1 | 6.14631, 53.0375 |
| tt_pattern_1.0 | 6.30818, 6.0979 | 1, 1 | 6.53414, 57.2529 |
| tt_pattern_2.0 | 4.25809, 4.25379 | 1, 1 | 6.52753, 57.2298 |
| tt_pattern_3.0 | 4.97186, 4.87655 | 1, 1 | 6.53878, 57.2382 |
| tt_pattern_4.0 | 5.72778, 5.51326 | 1, 1 | 6.54369, 57.1513 |
| tt_pattern_5.0 | 4.53594, 4.46442 | 1, 1 | 6.51669, 57.3602 |
| tt_pattern_6.0 | 4.99446, 4.95597 | 1, 1 | 6.53452, 57.2495 |

The sweep took 34.7 core-minutes.
