# Earlier LNA results by corner, kept by hand

doc/results.py appends this file to doc/results.md as it stands. The
values.csv files of these runs are not kept, so their tables cannot be
written again; their figures are not of the present design or extraction.

## signoff run signoff/lna.toml, 2026-12-25, CI on a clean clone of b1a08ca (C-only extraction of lna_core)

This run judged the rows on the capacitance-only extraction of lna_core,
which leaves out the wiring's resistance, with the match fitted to it.
Its table was written by doc/results.py from the run's values.csv, which
is not kept; its heading and the netlist column were then changed by hand
to name the extraction, which the run's command line had given as
"lna_core extracted".

| Row | Unit | tt | ss_cold | ss_hot | ff_cold | Other | Netlist |
|---|---|---|---|---|---|---|---|
| s21 | dB | 15.64 | 12.86 | 14.16 | 14.65 |  | lna_core C-only extraction, lna_match schematic |
| nf | dB | 4.023 | 3.64 | 4.905 | 3.414 |  | lna_core C-only extraction, lna_match schematic |
| s11 | dB | -8.595 | -9.036 | -8.593 | -8.648 |  | lna_core C-only extraction, lna_match schematic |
| k |  | 21.15 | 25.53 | 26.68 | 21.27 |  | lna_core C-only extraction, lna_match schematic |
| b1 |  | 0.3531 | 0.4548 | 0.398 | 0.3217 |  | lna_core C-only extraction, lna_match schematic |
| yield_s21 |  |  |  |  |  | ss_cold, mean of 100 samples: 1 | lna_core C-only extraction, lna_match schematic |
| iip3 | dBm |  | -19.81 | -17.4 |  |  | model (model bench) |
| power | mW | 27.32 |  |  |  |  | lna_core C-only extraction, lna_match schematic |
| nf_stretch | dB | 4.023 |  |  |  |  | lna_core C-only extraction, lna_match schematic |
| iip3_stretch | dBm | -18.52 |  |  |  |  | model (model bench) |
| function_tt | dB | 22.42 |  |  |  |  | lna_core C-only extraction, lna_match schematic |
| function | dB | 22.42 | 21.47 | 20.88 | 22 |  | lna_core C-only extraction, lna_match schematic |
| loop_pm | deg | 92.36 | 94.55 | 97.2 | 88.67 |  | schematic copy (loop bench) |
| enable_settle | ns | 468.3 | 745.8 | 501.3 | 444.1 |  | lna_core C-only extraction, lna_match schematic |
| model_s21 | dB | 0.7344 | 0.7249 | 0.7422 | 0.7366 |  | model against the extracted chain |
| iip3_transistors | dBm |  | -19.26 | -17.25 |  |  | lna_core C-only extraction, lna_match schematic |
| model_iip3 | dB |  | 0.545 |  |  |  | model against the extracted chain |
| model_gain | dB | 23.19 |  |  |  |  | model (model bench) |
| replica_mid | % | 0.3478 | 0.06524 | -0.3797 | 0.7407 |  | lna_core C-only extraction, lna_match schematic |
| drain_rep | % | 0.4892 | 0.5127 | 0.3545 | 0.7189 |  | lna_core C-only extraction, lna_match schematic |
| d1_window | V | 0.2648 | 0.2563 | 0.1833 | 0.1786 |  | schematic copy (bias bench) |
| vbp_margin | V | 0.3058 | 0.1307 | 0.1094 | 0.4074 |  | lna_core C-only extraction, lna_match schematic |
| ota_saturation | V | 0.1255 | 0.04466 | 0.03034 | 0.22 |  | schematic copy (bias bench) |
| rppd_current | I/Imax | 0.5707 | 0.4529 | 0.6055 | 0.4895 |  | lna_core C-only extraction, lna_match schematic |
| s21_2g4_cold | dB |  | 21.53 |  |  |  | lna_core C-only extraction, lna_match schematic |
| s21_min_hot | dB |  |  | 14.16 |  |  | lna_core C-only extraction, lna_match schematic |
| s21_mismatch_low | dB |  |  |  |  | lowest 21 of 100 samples | lna_core C-only extraction, lna_match schematic |
| rppd_noise |  | 1 | 1 | 1 | 1 |  | kit devices alone |
| gamma_nmos |  | 0.8457 | 0.8012 | 0.8642 | 0.8243 |  | kit devices alone |
| noise_pad | dB | -1.124e-06 | -1.05e-06 | -1.17e-06 | -1.05e-06 |  | kit devices alone |
| reenable_settle | ns |  |  |  |  | tt dropout=1: 401.6; ss_cold dropout=1: 564.6; ss_hot dropout=1: 419.5; ff_cold dropout=1: 381.7 | lna_core C-only extraction, lna_match schematic |
| s11_margin | dB | -8.595 | -9.036 | -8.593 | -8.648 |  | lna_core C-only extraction, lna_match schematic |
| nf_gnss | dB | 4.51 | 3.974 | 5.37 | 3.911 |  | lna_core C-only extraction, lna_match schematic |
| nf_1g2 | dB | 4.785 | 4.171 | 5.632 | 4.202 |  | lna_core C-only extraction, lna_match schematic |

## signoff sim signoff/lna.toml with every bench --schematic, 2026-12-24 (earlier design)

This run is of an earlier design: the loads without their shunts, the OTA
with one unit tail finger, the first match and XRL 4 um wide. Its
values.csv is not kept, and its table was carried over from the previous
version of this file.

| Row | Unit | tt | ss_cold | ss_hot | ff_cold | Other | Netlist |
|---|---|---|---|---|---|---|---|
| s21 | dB | 17.37 | 17 | 16.35 | 16.39 |  | schematic |
| nf | dB | 4.186 | 3.776 | 5.053 | 3.597 |  | schematic |
| s11 | dB | -7.482 | -8.715 | -7.824 | -7.588 |  | schematic |
| k |  | 14.57 | 16.34 | 16.57 | 16.37 |  | schematic |
| b1 |  | 0.3577 | 0.4618 | 0.4045 | 0.3248 |  | schematic |
| yield_s21 |  |  |  |  |  | ss_cold, mean of 100 samples: 1 | schematic |
| power | mW | 27 |  |  |  |  | schematic |
| nf_stretch | dB | 4.186 |  |  |  |  | schematic |
| function_tt | dB | 21.86 |  |  |  |  | schematic |
| function | dB | 21.86 | 21 | 20.75 | 20.85 |  | schematic |
| loop_pm | deg | 74.11 | 73.29 | 83.99 | 63.13 |  | schematic copy (loop bench) |
| enable_settle | ns | 492.1 | 714.1 | 696.1 | 468.6 |  | schematic |
| iip3_transistors | dBm |  | -18.16 | -16.26 |  |  | schematic |
| replica_mid | % | 0.0841 | -0.1764 | -0.2028 | 0.06947 |  | schematic |
| drain_rep | % | 0.01043 | 0.011 | 0.008172 | 0.01249 |  | schematic |
| d1_window | V | 0.335 | 0.2884 | 0.1675 | 0.3008 |  | schematic copy (bias bench) |
| vbp_margin | V | 0.2582 | 0.08876 | 0.06135 | 0.4552 |  | schematic |
| ota_saturation | V | -0.03068 | -0.07605 | -0.1272 | 0.08092 |  | schematic copy (bias bench) |
| s21_2g4_cold | dB |  | 21.03 |  |  |  | schematic |
| s21_min_hot | dB |  |  | 16.35 |  |  | schematic |
| s21_mismatch_low | dB |  |  |  |  | lowest 20.19 of 100 samples | schematic |
| reenable_settle | ns |  |  |  |  | tt dropout=1: 410.6; ss_cold dropout=1: 566.9; ss_hot dropout=1: 413.6; ff_cold dropout=1: 385.5 | schematic |
