# Long mismatch run

The tune bench ran on the drawn ring (extracted, capacitance only) at tt over 50 mismatch samples with the command's fixed seeds (`make mismatch`).

The command's tables say 'on the schematic' because the bias, reference and output blocks are schematic. The ring in every run is the extracted one.

## Tuning over mismatch

Command: `signoff sim signoff/lewsaw.toml tune --corner tt -j 4 --out build/sweeps/mismatch --samples 50`, exit 0.

Rows as the command judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| frequency at the low end of the fixed control-current range | at most 10 | 6.9682 | MHz | tt vdd=1.62 | 6.1876 | 6.9682 | met on the schematic |
| frequency at the high end of the fixed control-current range | at least 50 | 55.698 | MHz | tt vdd=1.98 | 55.698 | 58.691 | met on the schematic |
| largest deviation of frequency from the best-fit line against control current | at most 3 | 2.1824 | % of span | tt vdd=1.62 | 1.3748 | 2.1824 | met on the schematic |
| largest deviation from the best-fit line, every mismatch sample | at most 3 | 2.3796 | % of span | tt sample 47 | 1.4069 | 2.3796 | met on the schematic |
| control pin at least 0.3 V under avdd at every current of the tuning sweep, so a PMOS source can feed it | at least 0.3 | 0.4758 | V | tt vdd=1.62 | 0.4758 | 0.79053 | met on the schematic |
| measured pin current within 1 % of the requested one at every current of the tuning sweep | at most 1 | 0.34803 | % | tt vdd=1.62 | 0.10679 | 0.34803 | met on the schematic |

Every figure that each run printed:

| run | f_lo_mhz | f_hi_mhz | k_mhz_per_ua | lin_err_pct |
|---|---|---|---|---|
| tt_sample_1 | 6.18457 | 55.8468 | 1.0979 | 1.43659 |
| tt_sample_10 | 5.9995 | 55.1892 | 1.09279 | 1.43087 |
| tt_sample_11 | 7.37979 | 60.9497 | 1.18681 | 2.23433 |
| tt_sample_12 | 7.32545 | 60.9537 | 1.19156 | 2.23773 |
| tt_sample_13 | 6.01186 | 55.2373 | 1.09592 | 1.50529 |
| tt_sample_14 | 6.75853 | 58.6861 | 1.16152 | 1.90997 |
| tt_sample_15 | 6.0657 | 55.5854 | 1.11605 | 1.6239 |
| tt_sample_16 | 6.60676 | 57.8699 | 1.1345 | 1.72101 |
| tt_sample_17 | 6.73473 | 58.268 | 1.15215 | 1.89243 |
| tt_sample_18 | 6.42174 | 56.9269 | 1.12623 | 1.7159 |
| tt_sample_19 | 6.66534 | 58.2573 | 1.14684 | 1.80858 |
| tt_sample_2 | 6.51195 | 57.2987 | 1.12806 | 1.67148 |
| tt_sample_20 | 6.80765 | 58.9189 | 1.16246 | 1.91193 |
| tt_sample_21 | 6.81857 | 58.5608 | 1.15314 | 1.91715 |
| tt_sample_22 | 6.998 | 59.8127 | 1.17683 | 2.01319 |
| tt_sample_23 | 6.31346 | 56.4911 | 1.11794 | 1.5268 |
| tt_sample_24 | 6.21831 | 56.5793 | 1.12588 | 1.54902 |
| tt_sample_25 | 7.07268 | 59.9327 | 1.17939 | 2.02063 |
| tt_sample_26 | 6.70513 | 58.409 | 1.15367 | 1.88133 |
| tt_sample_27 | 6.62489 | 57.9518 | 1.14095 | 1.75627 |
| tt_sample_28 | 6.80452 | 58.752 | 1.15913 | 1.93745 |
| tt_sample_29 | 6.95809 | 59.7038 | 1.17368 | 2.04522 |
| tt_sample_3 | 7.10534 | 59.9392 | 1.16995 | 2.0611 |
| tt_sample_30 | 7.03505 | 59.6165 | 1.16315 | 1.977 |
| tt_sample_31 | 6.15083 | 55.6409 | 1.10957 | 1.53678 |
| tt_sample_32 | 6.46471 | 57.5152 | 1.13808 | 1.72521 |
| tt_sample_33 | 6.76963 | 58.6959 | 1.1588 | 1.82105 |
| tt_sample_34 | 6.32441 | 56.5785 | 1.12299 | 1.57089 |
| tt_sample_35 | 6.31468 | 56.5982 | 1.12035 | 1.63871 |
| tt_sample_36 | 7.03532 | 59.6925 | 1.16391 | 2.08285 |
| tt_sample_37 | 6.77875 | 58.607 | 1.15209 | 1.89809 |
| tt_sample_38 | 6.96295 | 59.4903 | 1.16905 | 1.95803 |
| tt_sample_39 | 7.22897 | 60.5101 | 1.18244 | 2.16137 |
| tt_sample_4 | 6.41261 | 57.1605 | 1.13609 | 1.69646 |
| tt_sample_40 | 6.25269 | 56.5964 | 1.13069 | 1.65344 |
| tt_sample_41 | 6.57549 | 57.966 | 1.14504 | 1.81066 |
| tt_sample_42 | 6.09262 | 55.6515 | 1.10396 | 1.5352 |
| tt_sample_43 | 6.55622 | 57.9083 | 1.14511 | 1.76087 |
| tt_sample_44 | 6.88808 | 58.8603 | 1.1528 | 1.95719 |
| tt_sample_45 | 7.29686 | 60.6939 | 1.18793 | 2.20638 |
| tt_sample_46 | 6.67783 | 58.0354 | 1.14829 | 1.8682 |
| tt_sample_47 | 7.32124 | 61.0475 | 1.19934 | 2.3796 |
| tt_sample_48 | 6.43795 | 56.8777 | 1.12363 | 1.74594 |
| tt_sample_49 | 6.32084 | 56.4652 | 1.12231 | 1.6932 |
| tt_sample_5 | 6.79746 | 58.66 | 1.16135 | 1.94813 |
| tt_sample_50 | 5.88705 | 54.6493 | 1.09055 | 1.40694 |
| tt_sample_6 | 6.70235 | 58.1003 | 1.14249 | 1.77024 |
| tt_sample_7 | 6.75563 | 58.8053 | 1.15986 | 1.83073 |
| tt_sample_8 | 6.77141 | 58.3931 | 1.15198 | 1.89948 |
| tt_sample_9 | 7.41538 | 61.0326 | 1.19068 | 2.27481 |
| tt_vdd_1.62 | 6.96824 | 58.6909 | 1.15181 | 2.18245 |
| tt_vdd_1.98 | 6.18762 | 55.698 | 1.1033 | 1.37477 |

The sweep took 68.5 core-minutes.
