# Crossed corners

The locked corners pair slow devices with a hot, low supply and fast devices with a cold, high one. The specification's ranges (1.2 V plus or minus 5 %, -20 to 100 C) and the independent spread of resistors and capacitors also allow the crossings below, and every block bench runs once at each of them outside CI.

| Crossing | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -20 C | wcs |
| ff_hot_low | ff | 1.14 V | 100 C | bcs |
| ss_bcs | ss | 1.14 V | 100 C | bcs |
| ff_wcs | ff | 1.26 V | -20 C | wcs |

The crossings are extra corners in bench/crossed.toml, which includes the sign-off configuration and its locked limits unchanged. CI runs only the configurations in signoff/, so it never runs them. `make crossed` runs `tclsh bench/crossed.tcl`, which calls `signoff sim bench/crossed.toml BENCH --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs -j 2 --samples 0` for each bench in turn and writes this file from the logs in build/crossed. A row limited to ss or ff is still shown against its limit, because it tells what the block needs. The runs draw no mismatch samples, so a mismatch row is compared with the plain value at each crossing.

## Runs

Every figure is from ngspice on the netlists named below.

| Bench | Netlist | Cost of the 4 runs |
|---|---|---|
| term | schematic | 0.1 CPU minutes, 0.1 minutes of wall time |
| ctle | schematic | 1.0 CPU minutes, 0.6 minutes of wall time |
| la | schematic | 0.8 CPU minutes, 0.4 minutes of wall time |
| sampler | schematic | 3.5 CPU minutes, 1.8 minutes of wall time |
| c2c | schematic | 1.2 CPU minutes, 0.7 minutes of wall time |
| clk | schematic | 0.1 CPU minutes, 0.1 minutes of wall time |
| demux | schematic | 9.0 CPU minutes, 5.6 minutes of wall time |
| supply | schematic | 0.1 CPU minutes, 0.1 minutes of wall time |
| pi | schematic | 31.1 CPU minutes, 26.8 minutes of wall time |

## Rows

Every row was met at every crossing.

| Bench | Figure | Row | Limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs | Status |
|---|---|---|---|---|---|---|---|---|
| term | r_diff_ohm | termination | 85 to 115 ohm | 108.22 | 91.278 | 91.278 | 108.22 | met |
| ctle | boost_long_db | ctle_boost_long | at least 12 dB, ss only | 16.058 | 12.867 | 12.708 | 16.433 | met |
| ctle | boost_short_db | ctle_boost_short | at most 4 dB, ss only | 2.8571 | 1.459 | 1.6015 | 2.7224 | met |
| ctle | sat_margin_mv | ctle_headroom | at least 0 mV | 34.08 | 120.56 | 28.976 | 197.98 | met |
| la | sat_margin_mv | la_headroom | at least 0 mV | 64.919 | 131.14 | 74.135 | 225.85 | met |
| sampler | sat_margin_mv | sampler_headroom | at least 0 mV | 59.872 | 85.118 | 31.475 | 154.92 | met |
| sampler | errors | sampler_errors | at most 0 bits | 0 | 0 | 0 | 0 | met |
| c2c | sat_margin_mv | c2c_headroom | at least 0 mV | 98.403 | 147.31 | 65.308 | 187.73 | met |
| clk | sat_margin_mv | clk_headroom | at least 0 mV | 64.088 | 136.01 | 47.552 | 153.21 | met |
| demux | order_errors | demux_order | at most 0 bits | 0 | 0 | 0 | 0 | met |
| demux | words | demux_words | at least 8 words | 16 | 16 | 16 | 16 | met |
| supply | resonance_mhz | supply_resonance | 140 to 230 MHz | 180.72 | 176 | 182.45 | 173.88 | met |
| supply | q_factor | supply_q | at most 1 | 0.68947 | 0.79044 | 0.82335 | 0.66205 | met |
| supply | die_ripple_mvpp | supply_ripple | at most 60 mV | 29.601 | 26.121 | 26.512 | 29.51 | met |
| pi | min_step_ps | pi_min_step | at least 1 ps, ss and ff only | 14.44 | 13.95 | 13.82 | 13.78 | met |
| pi | min_step_ps | pi_min_step_mismatch | at least 1 ps, 8 mismatch samples | 14.44 | 13.95 | 13.82 | 13.78 | met |
| pi | max_step_ps | pi_max_step | at most 25 ps, ss and ff only | 19.66 | 18.6 | 18.67 | 17.21 | met |
| pi | max_step_ps | pi_max_step_mismatch | at most 25 ps, 8 mismatch samples | 19.66 | 18.6 | 18.67 | 17.21 | met |
| pi | sat_margin_mv | pi_headroom | at least 0 mV | 38.992 | 123.14 | 44.197 | 153.21 | met |

## Other figures

These figures have no row. The interpolator's per-code steps and crossings are left out here and stay in build/crossed/pi.

| Bench | Figure | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| ctle | input_cm_v | 0.798 | 0.798 | 0.798 | 0.882 |
| ctle | output_cm_v | 0.88382 | 0.8957 | 0.91162 | 0.97113 |
| ctle | la_cm_v | 0.88176 | 0.89134 | 0.90886 | 0.96639 |
| ctle | supply_ma | 22.123 | 25.219 | 23.332 | 25.198 |
| ctle | gain_low_long | -4.4729 | -6.9874 | -6.5621 | -4.9536 |
| ctle | gain_high_long | 11.585 | 5.8799 | 6.1454 | 11.479 |
| ctle | gain_low_short | -4.4858 | -6.9904 | -6.5685 | -4.9669 |
| ctle | gain_high_short | -1.6287 | -5.5314 | -4.9671 | -2.2445 |
| ctle | gain_tone | -4.4756 | -6.9859 | -6.5636 | -4.9571 |
| ctle | in_high | 0.4158 | 0.38176 | 0.38176 | 0.4158 |
| ctle | in_low | -0.4158 | -0.38176 | -0.38176 | -0.4158 |
| ctle | out_high | 0.24622 | 0.16725 | 0.17543 | 0.22984 |
| ctle | out_low | -0.24637 | -0.16735 | -0.17552 | -0.23001 |
| ctle | dc_gain_long_db | -4.4729 | -6.9874 | -6.5621 | -4.9536 |
| ctle | dc_gain_short_db | -4.4858 | -6.9904 | -6.5685 | -4.9669 |
| ctle | tone_mvppd | 831.6 | 763.53 | 763.53 | 831.6 |
| ctle | gain_drop_800mv_db | 0.07292 | 0.18015 | 0.188 | 0.18877 |
| la | input_cm_v | 0.88382 | 0.8957 | 0.91162 | 0.97113 |
| la | output_cm_v | 0.88176 | 0.89134 | 0.90886 | 0.96639 |
| la | offset_loop_ua | 193.56 | 214.11 | 202.11 | 214.53 |
| la | la_mid_db | 26.837 | 19.361 | 19.106 | 27.385 |
| la | path_mid_db | 22.391 | 12.389 | 12.558 | 22.457 |
| la | la_edge_hz | 1.106e+09 | 1.4422e+09 | 1.5022e+09 | 1.0328e+09 |
| la | loop_edge_hz | 99564 | 46816 | 43850 | 1.1193e+05 |
| la | output_high | 0.55502 | 0.43146 | 0.43166 | 0.59622 |
| la | output_low | -0.55958 | -0.43927 | -0.43502 | -0.60828 |
| la | gain_db | 26.837 | 19.361 | 19.106 | 27.385 |
| la | bw_ghz | 1.106 | 1.4422 | 1.5022 | 1.0328 |
| la | swing_mvpp | 1114.6 | 870.73 | 866.67 | 1204.5 |
| la | hp_corner_khz | 99.564 | 46.816 | 43.85 | 111.93 |
| sampler | vq | -0.60135 to 0.59776 | -0.54922 to 0.54821 | -0.51427 to 0.51259 | -0.65339 to 0.653 |
| sampler | vo | -2.2542e-07 to 1.14 | 2.2007e-05 to 1.14 | 3.5916e-07 to 1.14 | 1.1579e-07 to 1.26 |
| sampler | vq20 | -0.60094 to 0.59764 | -0.53295 to 0.53218 | -0.50813 to 0.5068 | -0.6555 to 0.65534 |
| sampler | vo20 | 1.7951e-08 to 1.14 | 2.2238e-05 to 1.14 | 6.2207e-07 to 1.14 | 1.6822e-07 to 1.26 |
| sampler | tclock | 2.5084e-09 to 1.6508e-08 | 2.5088e-09 to 1.6509e-08 | 2.5082e-09 to 1.6508e-08 | 2.5088e-09 to 1.6509e-08 |
| sampler | tout | 2.5995e-09 to 1.66e-08 | 2.6056e-09 to 1.6606e-08 | 2.6019e-09 to 1.6602e-08 | 2.6005e-09 to 1.6601e-08 |
| sampler | clk_to_q_ps | 91.24 | 96.98 | 93.93 | 91.766 |
| sampler | clk_to_q_mean_ps | 91.217 | 96.936 | 93.896 | 91.703 |
| sampler | swing_mv | 581.52 | 480.19 | 472.57 | 621.02 |
| sampler | tail_ma | 1.0453 | 1.1775 | 1.0837 | 1.1459 |
| sampler | errors_20mv | 0 | 0 | 0 | 0 |
| c2c | in_rise | 3.502e-09 | 3.502e-09 | 3.5018e-09 | 3.5022e-09 |
| c2c | out_rise | 3.8377e-09 | 3.7213e-09 | 3.9246e-09 | 3.6685e-09 |
| c2c | in_fall | 4.002e-09 | 4.002e-09 | 4.0018e-09 | 4.0022e-09 |
| c2c | out_fall | 4.3269e-09 | 4.225e-09 | 4.3587e-09 | 4.1815e-09 |
| c2c | out_next | 7.8379e-09 | 7.7214e-09 | 7.9249e-09 | 7.6686e-09 |
| c2c | out_high | 3.8377e-09 | 3.7213e-09 | 3.9246e-09 | 3.6685e-09 |
| c2c | high_start | 3.8377e-09 | 3.7213e-09 | 3.9246e-09 | 3.6685e-09 |
| c2c | high_end | 4.3269e-09 | 4.225e-09 | 4.3587e-09 | 4.1815e-09 |
| c2c | current | 0.00052058 | 0.00059289 | 0.00054204 | 0.00058416 |
| c2c | delay_ps | 330.23 | 221.22 | 389.85 | 172.79 |
| c2c | delay_skew_ps | 10.807 | -3.681 | 65.86 | -12.945 |
| c2c | duty_pct | 48.916 | 50.368 | 43.41 | 51.294 |
| c2c | current_ua | 520.58 | 592.89 | 542.04 | 584.16 |
| clk | tin | 5.0037e-09 | 5.0037e-09 | 4.0034e-09 | 5.0038e-09 |
| clk | tout | 5.033e-09 | 5.0303e-09 | 4.0293e-09 | 5.0347e-09 |
| clk | peak | 0.4887 | 0.40835 | 0.40082 | 0.50787 |
| clk | valley | -0.48835 | -0.4082 | -0.40062 | -0.50757 |
| clk | cm_v | 0.87039 | 0.88396 | 0.90267 | 0.96551 |
| clk | a1 | -7.0293e-11 | -5.2607e-11 | -4.9537e-11 | -7.7123e-11 |
| clk | b1 | 2.9117e-10 | 2.4582e-10 | 2.421e-10 | 3.0038e-10 |
| clk | a3 | -4.7915e-11 | -3.8276e-11 | -3.6744e-11 | -5.0278e-11 |
| clk | b3 | 6.2181e-11 | 5.7023e-11 | 5.7263e-11 | 6.1666e-11 |
| clk | delay_ps | 29.343 | 26.608 | 25.813 | 30.854 |
| clk | swing_mvpp | 977.05 | 816.55 | 801.43 | 1015.4 |
| clk | third_harmonic_pct | 26.207 | 27.32 | 27.533 | 25.656 |
| demux | ld_setup_ps | 188.61 | 298.52 | 187.82 | 336.62 |
| demux | ld_hold_ps | 254.65 | 179.95 | 262.78 | 139.46 |
| demux | window_setup_ps | 1531.7 | 1515.7 | 1544.9 | 1508.2 |
| demux | window_hold_ps | 1957.4 | 1971.4 | 1947.8 | 1969.3 |
| demux | latch_hold_ps | 170.87 | 104.84 | 169.27 | 87.684 |
| supply | zdie_peak_mohm | 1513.7 | 1426.4 | 1476 | 1502.1 |
| pi | tc | 1.1676e-08 to 1.5668e-07 | 1.1587e-08 to 1.5659e-07 | 1.16e-08 to 1.566e-07 | 1.1652e-08 to 1.5665e-07 |
| pi | te | 1.1922e-08 to 1.5692e-07 | 1.1832e-08 to 1.5683e-07 | 1.1846e-08 to 1.5685e-07 | 1.1897e-08 to 1.569e-07 |
| pi | peak | 0.22838 to 0.29036 | 0.21097 to 0.26762 | 0.14939 to 0.19143 | 0.39129 to 0.46619 |
| pi | valley | -0.28789 to -0.23164 | -0.26669 to -0.21233 | -0.19102 to -0.15069 | -0.46674 to -0.39429 |
| pi | data_edge_ps | 245.19 | 244.65 | 245.55 | 244.67 |
| pi | data_edge_error_ps | 6.84 | 5.85 | 5.33 | 6.24 |
| pi | swing_mvpp | 461.17 | 423.33 | 300.42 | 785.59 |
| pi | ckd_cm_v | 0.87759 | 0.88642 | 0.9053 | 0.95792 |
| pi | cke_cm_v | 0.87881 | 0.88683 | 0.90575 | 0.95983 |
| pi | cke_peak | 0.29854 | 0.27357 | 0.19656 | 0.47663 |
| pi | cke_valley | -0.29653 | -0.27322 | -0.1956 | -0.47614 |
| pi | a1 | -2.4717e-12 to 5.2346e-11 | -1.9223e-11 to 7.9638e-11 | -1.1289e-11 to 5.8497e-11 | -9.5929e-12 to 9.5384e-11 |
| pi | b1 | -2.1515e-11 to 1.6454e-11 | -3.3288e-11 to -2.2889e-11 | -2.435e-11 to -5.8765e-12 | -3.7844e-11 to 1.5237e-12 |
| pi | a3 | -7.742e-13 to 5.8371e-13 | -2.6645e-12 to 9.8687e-13 | -1.6935e-12 to 6.9151e-13 | -1.7466e-12 to 8.9028e-13 |
| pi | b3 | -1.8318e-12 to -1.7839e-13 | -1.8581e-12 to -7.8313e-13 | -1.5499e-12 to -5.1204e-13 | -2.4946e-12 to -2.4218e-13 |
| pi | cke_swing_mvpp | 595.07 | 546.79 | 392.16 | 952.77 |
| pi | h3_pct | 3.6243 | 3.9203 | 3.9049 | 3.1922 |
