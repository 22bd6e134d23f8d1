# Characterisation of buf32

Written by ledgm bench from signoff sim runs of build/buf32/buf32.spice: benches mc; corners tt, ss_hot, ff_cold, sf_hot; supplies of each row; 20 samples; signoff's seeds.

## mc

| corner | figure | n | mean | sigma | abs(mean) + 3 sigma | samples past 100 mV |
|---|---|---|---|---|---|---|
| ff_cold, 4.75 V | offset_low_code0_mv | 20 | -0.6527 | 2.144 | 7.086 | none |
| ff_cold, 4.75 V | offset_mid_code0_mv | 20 | 0.004262 | 1.251 | 3.757 | none |
| ff_cold, 4.75 V | offset_high_code0_mv | 20 | 0.3072 | 1.75 | 5.557 | none |
| ff_cold, 4.75 V | offset_low_code31_mv | 20 | -2.277 | 6.882 | 22.92 | none |
| ff_cold, 4.75 V | offset_mid_code31_mv | 20 | -0.6477 | 3.379 | 10.78 | none |
| ff_cold, 4.75 V | offset_high_code31_mv | 20 | -1.341 | 4.104 | 13.65 | none |
| ff_cold, 4.75 V | error_rise_mv | 20 | 3.702 | 2.733 | 11.9 | none |
| ff_cold, 4.75 V | error_fall_mv | 20 | 5.753 | 4.326 | 18.73 | none |
| ff_cold, 4.75 V | offset_trimmed_mv | 20 | 0.004262 | 1.251 | 3.757 | none |
| ff_cold, 5.25 V | offset_low_code0_mv | 20 | -0.3284 | 2.14 | 6.748 | none |
| ff_cold, 5.25 V | offset_mid_code0_mv | 20 | 0.07117 | 1.25 | 3.82 | none |
| ff_cold, 5.25 V | offset_high_code0_mv | 20 | 0.1215 | 1.248 | 3.864 | none |
| ff_cold, 5.25 V | offset_low_code31_mv | 20 | -0.7799 | 6.862 | 21.37 | none |
| ff_cold, 5.25 V | offset_mid_code31_mv | 20 | -0.3041 | 3.356 | 10.37 | none |
| ff_cold, 5.25 V | offset_high_code31_mv | 20 | 90.09 | 282.4 | 937.3 | 1, 20 |
| ff_cold, 5.25 V | error_rise_mv | 20 | 3.167 | 2.335 | 10.17 | none |
| ff_cold, 5.25 V | error_fall_mv | 20 | 5.599 | 3.932 | 17.39 | none |
| ff_cold, 5.25 V | offset_trimmed_mv | 20 | 0.07117 | 1.25 | 3.82 | none |
| sf_hot, 4.75 V | offset_low_code0_mv | 20 | -0.4509 | 1.688 | 5.515 | none |
| sf_hot, 4.75 V | offset_mid_code0_mv | 20 | -0.06076 | 1.214 | 3.702 | none |
| sf_hot, 4.75 V | offset_high_code0_mv | 20 | 0.3001 | 1.675 | 5.325 | none |
| sf_hot, 4.75 V | offset_low_code31_mv | 20 | -1.372 | 4.304 | 14.28 | none |
| sf_hot, 4.75 V | offset_mid_code31_mv | 20 | -0.7542 | 2.71 | 8.883 | none |
| sf_hot, 4.75 V | offset_high_code31_mv | 20 | -0.3831 | 3.52 | 10.94 | none |
| sf_hot, 4.75 V | error_rise_mv | 20 | 8.352 | 23.28 | 78.19 | 7 |
| sf_hot, 4.75 V | error_fall_mv | 20 | 4.79 | 3.63 | 15.68 | none |
| sf_hot, 4.75 V | offset_trimmed_mv | 20 | -0.06076 | 1.214 | 3.702 | none |
| sf_hot, 5.25 V | offset_low_code0_mv | 20 | 0.2958 | 1.685 | 5.351 | none |
| sf_hot, 5.25 V | offset_mid_code0_mv | 20 | 0.1844 | 1.221 | 3.846 | none |
| sf_hot, 5.25 V | offset_high_code0_mv | 20 | 0.2344 | 1.214 | 3.877 | none |
| sf_hot, 5.25 V | offset_low_code31_mv | 20 | 1.664 | 4.24 | 14.38 | none |
| sf_hot, 5.25 V | offset_mid_code31_mv | 20 | 0.3529 | 2.757 | 8.625 | none |
| sf_hot, 5.25 V | offset_high_code31_mv | 20 | 0.5776 | 2.53 | 8.167 | none |
| sf_hot, 5.25 V | error_rise_mv | 20 | 2.322 | 1.644 | 7.255 | none |
| sf_hot, 5.25 V | error_fall_mv | 20 | 5.001 | 3.366 | 15.1 | none |
| sf_hot, 5.25 V | offset_trimmed_mv | 20 | 0.1844 | 1.221 | 3.846 | none |
| ss_hot, 4.75 V | offset_low_code0_mv | 20 | -0.4474 | 1.909 | 6.174 | none |
| ss_hot, 4.75 V | offset_mid_code0_mv | 20 | -0.03512 | 1.222 | 3.7 | none |
| ss_hot, 4.75 V | offset_high_code0_mv | 20 | 0.2715 | 1.655 | 5.236 | none |
| ss_hot, 4.75 V | offset_low_code31_mv | 20 | -1.282 | 5.271 | 17.09 | none |
| ss_hot, 4.75 V | offset_mid_code31_mv | 20 | -0.7161 | 2.943 | 9.546 | none |
| ss_hot, 4.75 V | offset_high_code31_mv | 20 | -0.4985 | 3.587 | 11.26 | none |
| ss_hot, 4.75 V | error_rise_mv | 20 | 3.422 | 2.187 | 9.984 | none |
| ss_hot, 4.75 V | error_fall_mv | 20 | 5.328 | 4.054 | 17.49 | none |
| ss_hot, 4.75 V | offset_trimmed_mv | 20 | -0.03512 | 1.222 | 3.7 | none |
| ss_hot, 5.25 V | offset_low_code0_mv | 20 | 0.3154 | 1.91 | 6.045 | none |
| ss_hot, 5.25 V | offset_mid_code0_mv | 20 | 0.1687 | 1.229 | 3.856 | none |
| ss_hot, 5.25 V | offset_high_code0_mv | 20 | 0.2036 | 1.221 | 3.868 | none |
| ss_hot, 5.25 V | offset_low_code31_mv | 20 | 1.908 | 5.219 | 17.56 | none |
| ss_hot, 5.25 V | offset_mid_code31_mv | 20 | 0.2692 | 2.952 | 9.125 | none |
| ss_hot, 5.25 V | offset_high_code31_mv | 20 | 0.3853 | 2.718 | 8.54 | none |
| ss_hot, 5.25 V | error_rise_mv | 20 | 2.379 | 1.563 | 7.066 | none |
| ss_hot, 5.25 V | error_fall_mv | 20 | 5.702 | 3.784 | 17.05 | none |
| ss_hot, 5.25 V | offset_trimmed_mv | 20 | 0.1687 | 1.229 | 3.856 | none |
| tt, 4.75 V | offset_low_code0_mv | 20 | -0.5576 | 2.061 | 6.74 | none |
| tt, 4.75 V | offset_mid_code0_mv | 20 | -0.03503 | 1.214 | 3.678 | none |
| tt, 4.75 V | offset_high_code0_mv | 20 | 0.2721 | 1.694 | 5.354 | none |
| tt, 4.75 V | offset_low_code31_mv | 20 | -1.751 | 6.096 | 20.04 | none |
| tt, 4.75 V | offset_mid_code31_mv | 20 | -0.7558 | 2.933 | 9.556 | none |
| tt, 4.75 V | offset_high_code31_mv | 20 | -0.6269 | 3.955 | 12.49 | none |
| tt, 4.75 V | error_rise_mv | 20 | 3.387 | 2.22 | 10.05 | none |
| tt, 4.75 V | error_fall_mv | 20 | 5.51 | 4.176 | 18.04 | none |
| tt, 4.75 V | offset_trimmed_mv | 20 | -0.03503 | 1.214 | 3.678 | none |
| tt, 5.25 V | offset_low_code0_mv | 20 | 0.02646 | 2.059 | 6.205 | none |
| tt, 5.25 V | offset_mid_code0_mv | 20 | 0.1021 | 1.22 | 3.761 | none |
| tt, 5.25 V | offset_high_code0_mv | 20 | 0.1427 | 1.213 | 3.781 | none |
| tt, 5.25 V | offset_low_code31_mv | 20 | 0.8034 | 6.048 | 18.95 | none |
| tt, 5.25 V | offset_mid_code31_mv | 20 | -0.0866 | 2.936 | 8.894 | none |
| tt, 5.25 V | offset_high_code31_mv | 20 | 0.05453 | 2.729 | 8.241 | none |
| tt, 5.25 V | error_rise_mv | 20 | 2.455 | 1.571 | 7.168 | none |
| tt, 5.25 V | error_fall_mv | 20 | 5.575 | 3.621 | 16.44 | none |
| tt, 5.25 V | offset_trimmed_mv | 20 | 0.1021 | 1.22 | 3.761 | none |
