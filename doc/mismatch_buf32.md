# Characterisation of buf32

Written by ledgm bench from signoff sim runs of build/buf32/buf32.spice: benches mc; corners tt, ss_hot, ff_cold, sf_hot; supplies of each row; 20 samples; signoff's seeds.

## mc

| corner | figure | n | mean | sigma | abs(mean) + 3 sigma | samples past 100 mV |
|---|---|---|---|---|---|---|
| ff_cold, 4.75 V | offset_low_code0_mv | 20 | 0.3526 | 2.942 | 9.18 | none |
| ff_cold, 4.75 V | offset_mid_code0_mv | 20 | 0.1826 | 1.064 | 3.374 | none |
| ff_cold, 4.75 V | offset_high_code0_mv | 20 | 0.0233 | 1.201 | 3.627 | none |
| ff_cold, 4.75 V | offset_low_code31_mv | 20 | -0.146 | 22.24 | 66.87 | none |
| ff_cold, 4.75 V | offset_mid_code31_mv | 20 | 0.02265 | 9.205 | 27.64 | none |
| ff_cold, 4.75 V | offset_high_code31_mv | 20 | -0.4282 | 11.08 | 33.66 | none |
| ff_cold, 4.75 V | offset_trimmed_mv | 20 | 0.1826 | 1.064 | 3.374 | none |
| ff_cold, 5.25 V | offset_low_code0_mv | 20 | 0.6783 | 2.918 | 9.431 | none |
| ff_cold, 5.25 V | offset_mid_code0_mv | 20 | 0.2601 | 1.066 | 3.459 | none |
| ff_cold, 5.25 V | offset_high_code0_mv | 20 | 0.2762 | 1.034 | 3.379 | none |
| ff_cold, 5.25 V | offset_low_code31_mv | 20 | 2.562 | 22.23 | 69.26 | none |
| ff_cold, 5.25 V | offset_mid_code31_mv | 20 | 0.6532 | 9.258 | 28.43 | none |
| ff_cold, 5.25 V | offset_high_code31_mv | 20 | 27.03 | 84.71 | 281.2 | 2, 14 |
| ff_cold, 5.25 V | offset_trimmed_mv | 20 | 0.2601 | 1.066 | 3.459 | none |
| sf_hot, 4.75 V | offset_low_code0_mv | 20 | 0.3538 | 2.045 | 6.488 | none |
| sf_hot, 4.75 V | offset_mid_code0_mv | 20 | 0.2049 | 1.06 | 3.384 | none |
| sf_hot, 4.75 V | offset_high_code0_mv | 20 | 0.09451 | 1.177 | 3.624 | none |
| sf_hot, 4.75 V | offset_low_code31_mv | 20 | 0.5064 | 12.88 | 39.15 | none |
| sf_hot, 4.75 V | offset_mid_code31_mv | 20 | -22.48 | 101.8 | 328 | 18 |
| sf_hot, 4.75 V | offset_high_code31_mv | 20 | -37.71 | 171.9 | 553.4 | 18 |
| sf_hot, 4.75 V | offset_trimmed_mv | 20 | 0.2049 | 1.06 | 3.384 | none |
| sf_hot, 5.25 V | offset_low_code0_mv | 20 | 1.102 | 2.023 | 7.172 | none |
| sf_hot, 5.25 V | offset_mid_code0_mv | 20 | 0.4599 | 1.066 | 3.659 | none |
| sf_hot, 5.25 V | offset_high_code0_mv | 20 | 0.4368 | 1.036 | 3.545 | none |
| sf_hot, 5.25 V | offset_low_code31_mv | 20 | 5.876 | 12.8 | 44.26 | none |
| sf_hot, 5.25 V | offset_mid_code31_mv | 20 | -21.94 | 108.5 | 347.5 | 18 |
| sf_hot, 5.25 V | offset_high_code31_mv | 20 | 1.771 | 7.202 | 23.38 | none |
| sf_hot, 5.25 V | offset_trimmed_mv | 20 | 0.4599 | 1.066 | 3.659 | none |
| ss_hot, 4.75 V | offset_low_code0_mv | 20 | 0.4404 | 2.463 | 7.83 | none |
| ss_hot, 4.75 V | offset_mid_code0_mv | 20 | 0.2171 | 1.074 | 3.439 | none |
| ss_hot, 4.75 V | offset_high_code0_mv | 20 | 0.05698 | 1.165 | 3.553 | none |
| ss_hot, 4.75 V | offset_low_code31_mv | 20 | 0.6471 | 15.76 | 47.94 | none |
| ss_hot, 4.75 V | offset_mid_code31_mv | 20 | 0.2371 | 8.862 | 26.82 | none |
| ss_hot, 4.75 V | offset_high_code31_mv | 20 | -0.4146 | 8.996 | 27.4 | none |
| ss_hot, 4.75 V | offset_trimmed_mv | 20 | 0.2171 | 1.074 | 3.439 | none |
| ss_hot, 5.25 V | offset_low_code0_mv | 20 | 1.204 | 2.439 | 8.521 | none |
| ss_hot, 5.25 V | offset_mid_code0_mv | 20 | 0.4208 | 1.082 | 3.665 | none |
| ss_hot, 5.25 V | offset_high_code0_mv | 20 | 0.3908 | 1.051 | 3.545 | none |
| ss_hot, 5.25 V | offset_low_code31_mv | 20 | 6.156 | 15.64 | 53.07 | none |
| ss_hot, 5.25 V | offset_mid_code31_mv | 20 | 1.94 | 8.991 | 28.91 | none |
| ss_hot, 5.25 V | offset_high_code31_mv | 20 | 1.527 | 7.378 | 23.66 | none |
| ss_hot, 5.25 V | offset_trimmed_mv | 20 | 0.4208 | 1.082 | 3.665 | none |
| tt, 4.75 V | offset_low_code0_mv | 20 | 0.4148 | 2.753 | 8.675 | none |
| tt, 4.75 V | offset_mid_code0_mv | 20 | 0.203 | 1.066 | 3.402 | none |
| tt, 4.75 V | offset_high_code0_mv | 20 | 0.04309 | 1.192 | 3.619 | none |
| tt, 4.75 V | offset_low_code31_mv | 20 | 0.1945 | 18.46 | 55.58 | none |
| tt, 4.75 V | offset_mid_code31_mv | 20 | 0.1417 | 8.868 | 26.75 | none |
| tt, 4.75 V | offset_high_code31_mv | 20 | 23.69 | 106.6 | 343.6 | 15 |
| tt, 4.75 V | offset_trimmed_mv | 20 | 0.203 | 1.066 | 3.402 | none |
| tt, 5.25 V | offset_low_code0_mv | 20 | 1.002 | 2.729 | 9.19 | none |
| tt, 5.25 V | offset_mid_code0_mv | 20 | 0.3478 | 1.072 | 3.564 | none |
| tt, 5.25 V | offset_high_code0_mv | 20 | 0.3216 | 1.04 | 3.443 | none |
| tt, 5.25 V | offset_low_code31_mv | 20 | 4.601 | 18.31 | 59.53 | none |
| tt, 5.25 V | offset_mid_code31_mv | 20 | 1.339 | 8.962 | 28.22 | none |
| tt, 5.25 V | offset_high_code31_mv | 20 | 1.296 | 7.414 | 23.54 | none |
| tt, 5.25 V | offset_trimmed_mv | 20 | 0.3478 | 1.072 | 3.564 | none |
