# Long mismatch run

The tune bench ran on the drawn ring (extracted, capacitance only) at tt over 50 mismatch samples with the command's fixed seeds (`make mismatch`).

The command's tables say 'on the schematic' because the bias, reference and output blocks are schematic. The ring in every run is the extracted one.

## Tuning over mismatch

Command: `signoff sim signoff/lewsaw.toml tune --corner tt -j 2 --out build/sweeps/mismatch --samples 50`, exit 0.

Rows as the command judged them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| frequency at the low end of the fixed control-current range | at most 10 | 7.6362 | MHz | tt vdd=1.62 | 6.6909 | 7.6362 | met on the schematic |
| frequency at the high end of the fixed control-current range | at least 50 | 61.099 | MHz | tt vdd=1.98 | 61.099 | 68.823 | met on the schematic |
| largest deviation of frequency from the best-fit line against control current | at most 3 | 1.0831 | % of span | tt vdd=1.62 | 0.77513 | 1.0831 | met on the schematic |
| largest deviation from the best-fit line, every mismatch sample | at most 3 | 1.6252 | % of span | tt sample 12 | 0.4214 | 1.6252 | met on the schematic |
| control pin at least 0.3 V under avdd at every current of the tuning sweep, so a PMOS source can feed it | at least 0.3 | 0.48258 | V | tt vdd=1.62 | 0.48258 | 0.80411 | met on the schematic |
| measured pin current within 1 % of the requested one at every current of the tuning sweep | at most 1 | 0.34379 | % | tt vdd=1.62 | 0.11047 | 0.34379 | met on the schematic |

Every figure that each run printed:

| run | f_lo_mhz | f_hi_mhz | k_mhz_per_ua | lin_err_pct |
|---|---|---|---|---|
| tt_sample_1 | 7.16564 | 64.9611 | 1.27651 | 0.90153 |
| tt_sample_10 | 6.62184 | 62.1882 | 1.23516 | 0.827464 |
| tt_sample_11 | 8.18511 | 69.4485 | 1.35842 | 1.4678 |
| tt_sample_12 | 8.27853 | 70.2919 | 1.37781 | 1.62519 |
| tt_sample_13 | 6.2091 | 60.0047 | 1.19789 | 0.421401 |
| tt_sample_14 | 7.69733 | 67.8507 | 1.34452 | 1.35955 |
| tt_sample_15 | 6.5316 | 62.3958 | 1.25795 | 0.76161 |
| tt_sample_16 | 7.34854 | 65.4404 | 1.28585 | 1.09676 |
| tt_sample_17 | 7.52155 | 66.8108 | 1.32629 | 1.30411 |
| tt_sample_18 | 6.57342 | 61.8811 | 1.23482 | 0.726277 |
| tt_sample_19 | 6.67448 | 61.6646 | 1.22548 | 0.941855 |
| tt_sample_2 | 7.45502 | 66.8553 | 1.31772 | 1.06298 |
| tt_sample_20 | 7.54546 | 66.6067 | 1.31857 | 1.35674 |
| tt_sample_21 | 7.51397 | 66.4506 | 1.31276 | 1.11221 |
| tt_sample_22 | 7.45428 | 66.8167 | 1.32412 | 1.21619 |
| tt_sample_23 | 6.83995 | 63.0218 | 1.25274 | 0.819229 |
| tt_sample_24 | 6.53802 | 62.268 | 1.24752 | 0.712713 |
| tt_sample_25 | 7.41239 | 65.4818 | 1.29789 | 1.21683 |
| tt_sample_26 | 7.51415 | 66.9613 | 1.32812 | 1.25387 |
| tt_sample_27 | 7.10611 | 64.3506 | 1.27427 | 1.01276 |
| tt_sample_28 | 7.48945 | 66.6068 | 1.31953 | 1.24889 |
| tt_sample_29 | 7.3579 | 66.1401 | 1.30922 | 1.10332 |
| tt_sample_3 | 7.41785 | 65.4844 | 1.28822 | 1.10353 |
| tt_sample_30 | 7.98552 | 69.064 | 1.35154 | 1.34141 |
| tt_sample_31 | 6.47203 | 61.2632 | 1.22818 | 0.744228 |
| tt_sample_32 | 6.88569 | 63.552 | 1.26415 | 0.888728 |
| tt_sample_33 | 7.41664 | 66.0674 | 1.30879 | 1.17791 |
| tt_sample_34 | 7.21609 | 65.2363 | 1.29692 | 0.978732 |
| tt_sample_35 | 7.13942 | 64.7575 | 1.28337 | 0.959713 |
| tt_sample_36 | 7.93723 | 68.6558 | 1.34404 | 1.25974 |
| tt_sample_37 | 7.37312 | 65.9572 | 1.30426 | 1.06696 |
| tt_sample_38 | 7.45336 | 66.6545 | 1.31881 | 1.19275 |
| tt_sample_39 | 8.22812 | 69.5375 | 1.36093 | 1.58696 |
| tt_sample_4 | 6.84257 | 63.2469 | 1.26348 | 0.942281 |
| tt_sample_40 | 6.52438 | 62.0111 | 1.24661 | 0.755926 |
| tt_sample_41 | 7.39241 | 66.2505 | 1.31129 | 1.16925 |
| tt_sample_42 | 6.91943 | 63.8512 | 1.26867 | 0.961558 |
| tt_sample_43 | 7.13581 | 65.1313 | 1.29413 | 1.03 |
| tt_sample_44 | 7.21051 | 64.8753 | 1.28085 | 0.960865 |
| tt_sample_45 | 8.08887 | 68.929 | 1.35552 | 1.48015 |
| tt_sample_46 | 6.86687 | 63.1326 | 1.2597 | 0.908449 |
| tt_sample_47 | 8.0641 | 69.55 | 1.3744 | 1.49833 |
| tt_sample_48 | 6.45369 | 60.9785 | 1.21521 | 0.632644 |
| tt_sample_49 | 6.93666 | 63.4978 | 1.26641 | 0.917635 |
| tt_sample_5 | 7.46393 | 66.4485 | 1.32115 | 1.1956 |
| tt_sample_50 | 6.40077 | 61.3316 | 1.22671 | 0.700147 |
| tt_sample_6 | 7.33816 | 65.3998 | 1.29132 | 1.10278 |
| tt_sample_7 | 7.26706 | 65.3943 | 1.29755 | 1.16241 |
| tt_sample_8 | 7.28333 | 65.3196 | 1.29597 | 1.11023 |
| tt_sample_9 | 8.55964 | 71.6086 | 1.39954 | 1.61757 |
| tt_vdd_1.62 | 7.63619 | 68.8233 | 1.36531 | 1.08312 |
| tt_vdd_1.98 | 6.69095 | 61.0992 | 1.21 | 0.775128 |

The sweep took 40.2 core-minutes.
