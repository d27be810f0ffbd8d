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
| term | schematic | 0.1 CPU minutes, 0.0 minutes of wall time |
| ctle | schematic | 1.0 CPU minutes, 0.6 minutes of wall time |
| la | schematic | 0.9 CPU minutes, 0.5 minutes of wall time |
| sampler | schematic | 5.5 CPU minutes, 3.1 minutes of wall time |
| c2c | schematic | 2.3 CPU minutes, 1.2 minutes of wall time |
| clk | schematic | 0.2 CPU minutes, 0.1 minutes of wall time |
| demux | schematic | 2.6 CPU minutes, 1.3 minutes of wall time |
| supply | schematic | 0.1 CPU minutes, 0.0 minutes of wall time |
| pi | schematic | 14.4 CPU minutes, 7.8 minutes of wall time |
| clock_dc | schematic | 1.6 CPU minutes, 0.9 minutes of wall time |
| vreg | schematic | 1.5 CPU minutes, 0.7 minutes of wall time |

## Rows

A value outside its row's limit is marked as missed. These were missed at the crossings:

- latch_swing at ff_hot_low, ss_bcs
- sampler_clock_switching at ff_hot_low
- c2c_current at ff_hot_low, ss_bcs, ff_wcs
- pi_clock_swing at ff_hot_low, ss_bcs
- pi_headroom at ff_hot_low, ss_bcs
- clk_headroom at ff_hot_low
- pi_headroom_trough at ff_hot_low, ss_bcs
- clk_headroom_trough at ff_hot_low
- vreg_amp_current at ff_hot_low
- vreg_startup at ss_cold

| Bench | Figure | Row | Limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs | Status |
|---|---|---|---|---|---|---|---|---|
| term | r_diff_ohm | termination | 85 to 115 ohm | 108.22 | 91.278 | 91.278 | 108.22 | met |
| ctle | boost_long_db | ctle_boost_long | at least 12 dB, ss only | 16.058 | 12.867 | 12.708 | 16.433 | met |
| ctle | boost_short_db | ctle_boost_short | at most 4 dB, ss only | 2.8571 | 1.459 | 1.6015 | 2.7226 | met |
| ctle | sat_margin_mv | ctle_headroom | at least 0 mV | 34.08 | 120.56 | 28.976 | 197.98 | met |
| ctle | sat_margin_trough_mv | ctle_headroom_trough | at least 0 mV | 15.396 | 101.36 | 10.175 | 178.86 | met |
| la | bw_ghz | la_bandwidth | none, recorded | 1.1144 | 1.4389 | 1.51 | 1.0812 | recorded |
| la | sat_margin_mv | la_headroom | at least 0 mV | 64.919 | 131.14 | 74.135 | 225.85 | met |
| la | sat_margin_trough_mv | la_headroom_trough | at least 0 mV | 42.167 | 124.94 | 50.442 | 202.13 | met |
| sampler | swing_mv | latch_swing | at least 550 mV | 586.59 | 495.74 (missed) | 478.97 (missed) | 673.37 | missed at ff_hot_low, ss_bcs |
| sampler | errors | sampler_errors | at most 0 bits | 0 | 0 | 0 | 0 | met |
| sampler | sat_margin_mv | sampler_headroom | at least 0 mV | 58.168 | 117.39 | 48.84 | 152.1 | met |
| sampler | sat_margin_trough_mv | sampler_headroom_trough | at least 0 mV | 49.182 | 104.92 | 39.503 | 149.83 | met |
| sampler | clock_off_trough_pct | sampler_clock_switching | at most 5 % | 0.37489 | 5.6669 (missed) | 2.4847 | 0.36744 | missed at ff_hot_low |
| c2c | current_ua | c2c_current | at most 500 uA | 489.8 | 572.39 (missed) | 516.1 (missed) | 561.11 (missed) | missed at ff_hot_low, ss_bcs, ff_wcs |
| c2c | sat_margin_mv | c2c_headroom | at least 0 mV | 79.264 | 122.74 | 55.51 | 165.54 | met |
| c2c | sat_margin_trough_mv | c2c_headroom_trough | at least 0 mV | 75.863 | 100.83 | 54.116 | 164.35 | met |
| demux | order_errors | demux_order | at most 0 bits | 0 | 0 | 0 | 0 | met |
| demux | words | demux_words | at least 8 words | 16 | 16 | 16 | 16 | met |
| supply | resonance_mhz | supply_resonance | 140 to 230 MHz | 180.72 | 176 | 182.45 | 173.88 | met |
| supply | q_factor | supply_q | at most 1 | 0.68947 | 0.79044 | 0.82335 | 0.66205 | met |
| supply | die_ripple_mvpp | supply_ripple | at most 60 mV | 29.601 | 26.121 | 26.512 | 29.51 | met |
| pi | min_step_ps | pi_min_step | at least 1 ps, ss and ff only | 13.36 | 13.1 | 13.1 | 13.08 | met |
| pi | min_step_ps | pi_min_step_mismatch | at least 1 ps, 8 mismatch samples | 13.36 | 13.1 | 13.1 | 13.08 | met |
| pi | max_step_ps | pi_max_step | at most 25 ps, ss and ff only | 17.99 | 23.5 | 18.53 | 23.61 | met |
| pi | max_step_ps | pi_max_step_mismatch | at most 25 ps, 8 mismatch samples | 17.99 | 23.5 | 18.53 | 23.61 | met |
| pi | swing_mvpp | pi_clock_swing | at least 750 mV | 970.02 | 353.51 (missed) | 552.91 (missed) | 833.6 | missed at ff_hot_low, ss_bcs |
| clock_dc | slice_margin_mv | pi_headroom | at least 0 mV | 20.884 | -13.748 (missed) | -30.771 (missed) | 72.119 | missed at ff_hot_low, ss_bcs |
| clock_dc | buffer_margin_mv | clk_headroom | at least 0 mV | 95.689 | -61.105 (missed) | 30.396 | 32.129 | missed at ff_hot_low |
| clock_dc | slice_margin_trough_mv | pi_headroom_trough | at least 0 mV | 14.587 | -14.398 (missed) | -35.903 (missed) | 70.806 | missed at ff_hot_low, ss_bcs |
| clock_dc | buffer_margin_trough_mv | clk_headroom_trough | at least 0 mV | 88.642 | -64.825 (missed) | 24.949 | 28.254 | missed at ff_hot_low |
| vreg | pass_vds_mv | vreg_dropout | at least 140 mV | 208.2 | 304.89 | 250.83 | 352.23 | met |
| vreg | slice_cm_v | vreg_slice_room | at least 0.45 V | 0.57526 | 0.49191 | 0.573 | 0.50297 | met |
| vreg | amp_ua | vreg_amp_current | at most 500 uA | 362.12 | 538.43 (missed) | 391.47 | 491.62 | missed at ff_hot_low |
| vreg | vclk_drop_mv | vreg_line | at most 10 mV | 7.983 | 4.724 | 6.041 | 5.309 | met |
| vreg | ripple_10mhz_mvpp | vreg_ripple_10mhz | at most 6 mV | 2.858 | 2.533 | 2.202 | 4.8184 | met |
| vreg | ripple_100mhz_mvpp | vreg_ripple_100mhz | at most 6 mV | 1.3314 | 1.0911 | 1.1404 | 1.241 | met |
| vreg | ripple_500mhz_mvpp | vreg_ripple_500mhz | at most 6 mV | 0.31304 | 0.26171 | 0.27403 | 0.29179 | met |
| vreg | pm_full_deg | vreg_pm_full | at least 45 deg | 61.406 | 60.726 | 62.777 | 55.692 | met |
| vreg | pm_half_deg | vreg_pm_half | at least 45 deg | 54.496 | 55.425 | 56.917 | 49.706 | met |
| vreg | startup_error_pct | vreg_startup | at most 2 % | 2.3576 (missed) | 0.011723 | 0.017404 | 1.4619 | missed at ss_cold |

These rows hold figures that their bench prints only at a locked corner, so the crossings have none: vreg_ripple_10mhz_rbcs, vreg_ripple_100mhz_rbcs, vreg_ripple_500mhz_rbcs, vreg_pm_full_rbcs, vreg_pm_half_rbcs, vreg_startup_rbcs, vreg_slice_room_rbcs, vreg_dropout_rbcs, vreg_ripple_10mhz_rwcs, vreg_ripple_100mhz_rwcs, vreg_ripple_500mhz_rwcs, vreg_pm_full_rwcs, vreg_pm_half_rwcs, vreg_startup_rwcs, vreg_slice_room_rwcs, vreg_dropout_rwcs.

## Other figures

These figures have no row. The interpolator's per-code steps and crossings are left out here and stay in build/crossed/pi.

| Bench | Figure | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| ctle | input_cm_v | 0.798 | 0.798 | 0.798 | 0.882 |
| ctle | output_cm_v | 0.88382 | 0.8957 | 0.91162 | 0.97113 |
| ctle | la_cm_v | 0.88176 | 0.89134 | 0.90886 | 0.96639 |
| ctle | supply_ma | 22.081 | 25.899 | 23.671 | 25.516 |
| ctle | gain_low_long | -4.4729 | -6.9874 | -6.5621 | -4.9536 |
| ctle | gain_high_long | 11.585 | 5.8799 | 6.1454 | 11.479 |
| ctle | gain_low_short | -4.4858 | -6.9904 | -6.5685 | -4.967 |
| ctle | gain_high_short | -1.6287 | -5.5314 | -4.967 | -2.2443 |
| ctle | gain_tone | -4.4756 | -6.9859 | -6.5636 | -4.9571 |
| ctle | in_high | 0.4158 | 0.38176 | 0.38176 | 0.4158 |
| ctle | in_low | -0.4158 | -0.38176 | -0.38176 | -0.4158 |
| ctle | out_high | 0.24622 | 0.16725 | 0.17543 | 0.22984 |
| ctle | out_low | -0.24637 | -0.16735 | -0.17552 | -0.23001 |
| ctle | dc_gain_long_db | -4.4729 | -6.9874 | -6.5621 | -4.9536 |
| ctle | dc_gain_short_db | -4.4858 | -6.9904 | -6.5685 | -4.9669 |
| ctle | tone_mvppd | 831.6 | 763.53 | 763.53 | 831.6 |
| ctle | gain_drop_800mv_db | 0.07286 | 0.18015 | 0.18799 | 0.18874 |
| la | input_cm_v | 0.88382 | 0.8957 | 0.91162 | 0.97113 |
| la | output_cm_v | 0.88176 | 0.89134 | 0.90886 | 0.96639 |
| la | offset_loop_ua | 193.56 | 214.11 | 202.11 | 214.53 |
| la | la_mid_db | 26.837 | 19.361 | 19.107 | 27.392 |
| la | path_mid_db | 22.392 | 12.389 | 12.558 | 22.464 |
| la | la_edge_hz | 1.1144e+09 | 1.4389e+09 | 1.51e+09 | 1.0812e+09 |
| la | loop_edge_hz | 99582 | 46822 | 43857 | 1.1209e+05 |
| la | output_high | 0.55695 | 0.42483 | 0.42631 | 0.60368 |
| la | output_low | -0.54762 | -0.43602 | -0.43281 | -0.58875 |
| la | gain_db | 26.837 | 19.361 | 19.107 | 27.392 |
| la | swing_mvpp | 1104.6 | 860.85 | 859.12 | 1192.4 |
| la | hp_corner_khz | 99.582 | 46.822 | 43.857 | 112.09 |
| sampler | clock_high | 0.37473 to 0.3752 | 0.37299 to 0.37328 | 0.37363 to 0.37412 | 0.3751 to 0.37544 |
| sampler | clock_low | -0.37529 to -0.37478 | -0.37198 to -0.37188 | -0.37411 to -0.37373 | -0.37422 to -0.37389 |
| sampler | edge_start | 2.1598e-09 to 2.1604e-09 | 2.1635e-09 to 2.1637e-09 | 2.161e-09 to 2.1614e-09 | 2.161e-09 to 2.1616e-09 |
| sampler | edge_end | 2.3669e-09 | 2.369e-09 to 2.3692e-09 | 2.3678e-09 | 2.3675e-09 to 2.3676e-09 |
| sampler | vq | -0.66569 to 0.65772 | -0.63337 to 0.63032 | -0.59743 to 0.59427 | -0.73559 to 0.73068 |
| sampler | vo | -1.5918e-06 to 1.14 | 2.2297e-05 to 1.14 | 5.2222e-07 to 1.14 | 2.1886e-07 to 1.26 |
| sampler | vq20 | -0.65875 to 0.6571 | -0.6117 to 0.61128 | -0.58164 to 0.58185 | -0.73291 to 0.73369 |
| sampler | vo20 | -8.7059e-07 to 1.14 | 2.1972e-05 to 1.14 | 2.9975e-07 to 1.14 | -2.0306e-07 to 1.26 |
| sampler | tclock | 1.2668e-09 to 1.5267e-08 | 1.2672e-09 to 1.5267e-08 | 1.2662e-09 to 1.5266e-08 | 1.2676e-09 to 1.5268e-08 |
| sampler | tout | 1.3538e-09 to 1.5355e-08 | 1.3428e-09 to 1.5347e-08 | 1.3462e-09 to 1.5347e-08 | 1.3615e-09 to 1.5362e-08 |
| sampler | master_off | 5.9483e-07 to 2.9495e-06 | 3.1405e-05 to 5.6328e-05 | 1.156e-05 to 2.588e-05 | 9.9254e-07 to 2.7754e-06 |
| sampler | master_on | 0.00076704 to 0.0012042 | 0.0011029 to 0.001265 | 0.00098359 to 0.0012193 | 0.0010682 to 0.0013261 |
| sampler | slave_off | 4.8419e-07 to 1.7843e-06 | 2.9002e-05 to 7.3402e-05 | 1.02e-05 to 2.4479e-05 | 9.7661e-07 to 4.8574e-06 |
| sampler | slave_on | 0.0011263 to 0.0012122 | 0.0011819 to 0.0012625 | 0.0011487 to 0.0012123 | 0.0012522 to 0.0013364 |
| sampler | clk_to_q_ps | 87.67 | 80.42 | 80.91 | 94.104 |
| sampler | clk_to_q_mean_ps | 87.518 | 80.077 | 80.788 | 93.948 |
| sampler | tail_ma | 1.0204 | 1.257 | 1.1149 | 1.2198 |
| sampler | errors_20mv | 0 | 0 | 0 | 0 |
| sampler | clock_mvppd | 750.5 | 745.26 | 748.23 | 749.66 |
| sampler | clock_rise_ps | 207.03 | 205.5 | 206.82 | 206.46 |
| sampler | clock_off_pct | 0.24177 | 4.4039 | 1.8457 | 0.26283 |
| sampler | errors_trough | 0 | 0 | 0 | 0 |
| sampler | errors_20mv_trough | 0 | 0 | 0 | 0 |
| c2c | data_rise | 4.8644e-09 to 4.8783e-09 | 4.7649e-09 to 4.7659e-09 | 4.8756e-09 to 4.8866e-09 | 4.7481e-09 to 4.7516e-09 |
| c2c | data_fall | 3.8774e-09 to 3.8933e-09 | 3.7827e-09 to 3.7859e-09 | 3.872e-09 to 3.8846e-09 | 3.7709e-09 to 3.7757e-09 |
| c2c | in_rise | 3.5109e-09 | 3.5107e-09 | 3.5102e-09 | 3.5112e-09 |
| c2c | out_rise | 3.8184e-09 | 3.7304e-09 | 3.8568e-09 | 3.6916e-09 |
| c2c | in_fall | 4.0111e-09 | 4.0102e-09 | 4.0103e-09 | 4.0102e-09 |
| c2c | out_fall | 4.3274e-09 | 4.2418e-09 | 4.3438e-09 | 4.2038e-09 |
| c2c | out_next | 7.8193e-09 | 7.7305e-09 | 7.8577e-09 | 7.6919e-09 |
| c2c | out_high | 3.8184e-09 | 3.7304e-09 | 3.8568e-09 | 3.6916e-09 |
| c2c | high_start | 3.8184e-09 | 3.7304e-09 | 3.8568e-09 | 3.6916e-09 |
| c2c | high_end | 4.3274e-09 | 4.2418e-09 | 4.3438e-09 | 4.2038e-09 |
| c2c | current | 0.0004898 | 0.00057239 | 0.0005161 | 0.00056111 |
| c2c | delay_ps | 311.92 | 225.62 | 340.05 | 186.96 |
| c2c | delay_skew_ps | -8.824 | -11.858 | 13.085 | -13.223 |
| c2c | duty_pct | 50.893 | 51.139 | 48.689 | 51.214 |
| c2c | data_toggle_ps | 986.94 | 982.11 | 1003.6 | 977.26 |
| c2c | data_toggle_trough_ps | 985.02 | 980.06 | 1001.9 | 975.96 |
| clk | tin | 5.0098e-09 | 5.01e-09 | 4.0093e-09 | 5.0106e-09 |
| clk | tout | 5.083e-09 | 5.0764e-09 | 4.0759e-09 | 5.0826e-09 |
| clk | peak | 0.48356 | 0.35089 | 0.38912 | 0.42849 |
| clk | valley | -0.4837 | -0.35123 | -0.3895 | -0.42863 |
| clk | cm_v | 0.62336 | 0.67887 | 0.67638 | 0.62705 |
| clk | vclk_v | 0.91742 | 0.94187 | 0.92961 | 0.93477 |
| clk | next_peak | 0.45415 | 0.32349 | 0.36137 | 0.39911 |
| clk | next_valley | -0.45459 | -0.32436 | -0.36234 | -0.3995 |
| clk | low | 4.0295e-09 | 4.0284e-09 | 4.0258e-09 | 4.0321e-09 |
| clk | high | 4.1699e-09 | 4.1447e-09 | 4.1465e-09 | 4.1625e-09 |
| clk | a1 | -1.5256e-10 | -1.0389e-10 | -1.1401e-10 | -1.3534e-10 |
| clk | b1 | 2.134e-10 | 1.6703e-10 | 1.8418e-10 | 1.9308e-10 |
| clk | a3 | -4.0944e-11 | -3.4502e-11 | -3.6305e-11 | -3.8557e-11 |
| clk | b3 | 1.2562e-11 | 1.0192e-11 | 1.2552e-11 | 9.2755e-12 |
| clk | delay_ps | 73.203 | 66.332 | 66.687 | 71.981 |
| clk | swing_mvpp | 967.26 | 702.12 | 778.62 | 857.13 |
| clk | third_harmonic_pct | 16.326 | 18.29 | 17.734 | 16.819 |
| clk | amplitude_mv | 454.15 | 323.49 | 361.37 | 399.11 |
| clk | edge_ps | 140.38 | 116.31 | 120.69 | 130.46 |
| demux | ld_setup_ps | 217.69 | 295.19 | 198.5 | 340.83 |
| demux | ld_hold_ps | 212.11 | 151.32 | 223.77 | 115.64 |
| demux | window_setup_ps | 531.64 | 552.28 | 562.46 | 534.18 |
| demux | window_hold_ps | 876.75 | 898.64 | 858.35 | 927.36 |
| demux | latch_setup_ps | 454.42 | 477.14 | 457.47 | 482.93 |
| demux | latch_hold_ps | 434.73 | 455.37 | 436.03 | 463.17 |
| demux | shift_hold_ps | 48.538 | 31.437 | 49.58 | 26.66 |
| demux | q_first_ps | 286.2 | 179.93 | 292.31 | 146.42 |
| demux | q_last_ps | 397.12 | 241.59 | 392.58 | 204.19 |
| supply | zdie_peak_mohm | 1513.7 | 1426.4 | 1476 | 1502.1 |
| pi | tc | 3.0831e-08 to 1.7183e-07 | 3.0742e-08 to 1.7174e-07 | 3.0777e-08 to 1.7178e-07 | 3.08e-08 to 1.718e-07 |
| pi | te | 3.108e-08 to 1.7208e-07 | 3.0989e-08 to 1.7199e-07 | 3.1026e-08 to 1.7202e-07 | 3.1048e-08 to 1.7205e-07 |
| pi | peak | 0.48466 to 0.4975 | 0.17734 to 0.20847 | 0.27786 to 0.31765 | 0.41654 to 0.43444 |
| pi | valley | -0.49889 to -0.48524 | -0.20722 to -0.17581 | -0.31668 to -0.27443 | -0.43422 to -0.41579 |
| pi | data_edge_ps | 251.03 | 248.27 | 249.14 | 248.9 |
| pi | data_edge_error_ps | 2.8 | 3.23 | 2.7 | 3.3 |
| pi | ckd_cm_v | 0.80186 | 0.76959 | 0.78878 | 0.84429 |
| pi | cke_cm_v | 0.80244 | 0.76738 | 0.7873 | 0.84345 |
| pi | vclk_v | 0.90499 | 0.80989 | 0.86044 | 0.88536 |
| pi | cke_peak | 0.4985 | 0.21136 | 0.32168 | 0.43891 |
| pi | cke_valley | -0.50038 | -0.21272 | -0.32066 | -0.44065 |
| pi | a1 | -1.7185e-11 to 6.3735e-11 | -3.4192e-11 to 4.4671e-11 | -2.7775e-11 to 5.0585e-11 | -2.9013e-11 to 6.3741e-11 |
| pi | b1 | -6.4388e-11 to -1.6876e-11 | -4.5018e-11 to -3.3771e-11 | -5.1153e-11 to -2.7294e-11 | -6.4338e-11 to -2.8674e-11 |
| pi | a3 | -4.6666e-13 to 1.8246e-12 | -9.4315e-13 to 1.593e-12 | -9.3218e-13 to 1.5907e-12 | -1.1325e-12 to 1.5635e-12 |
| pi | b3 | -1.6837e-12 to -5.4336e-14 | -1.5755e-12 to -6.5389e-13 | -1.509e-12 to -5.9426e-13 | -1.4263e-12 to -7.3801e-13 |
| pi | cke_swing_mvpp | 998.88 | 424.08 | 642.35 | 879.56 |
| pi | h3_pct | 2.7391 | 3.279 | 3.0859 | 2.6057 |
| vreg | vclk_v | 0.90979 | 0.80983 | 0.86521 | 0.88308 |
| vreg | vclk_trough_v | 0.9018 | 0.80511 | 0.85917 | 0.87777 |
| vreg | load_ma | 26.782 | 29.665 | 27.483 | 30.353 |
| vreg | vref_v | 0.61501 | 0.53399 | 0.57754 | 0.58823 |
| vreg | ugf_full_mhz | 5.5881 | 4.7831 | 4.5155 | 6.4199 |
| vreg | ugf_half_mhz | 4.7718 | 3.8602 | 3.7278 | 5.2891 |
| vreg | startup_settle_us | 14.374 | 10.068 | 10.375 | 13.425 |
| vreg | cpu_s | 18.69 | 19 | 22.29 | 17.06 |

## Findings

The crossings pair device corners with supplies, temperatures and resistor corners that no locked corner reaches, and the clock path on its regulated rail meets its rows at tt, ss and ff but not at all of them. We keep them here as recorded findings rather than as rows. A corner added to signoff/forcml.toml would be judged on every row that names no corner, the lane and model benches among them, at about 30 CPU minutes a corner, which CI does not have. Every figure is from the tables above (`make crossed`, schematic with the drawn clock buffer and interpolator extracted and the regulator on its schematic).

- Clock rail at ff_hot_low and ss_bcs. The regulator's reference follows the slices' load drop and an nMOS floor, so at 100 C with bcs resistors it puts vclk where the slices' unit sources lose their drain room (slice margin -13.7 and -30.8 mV) and, at ff_hot_low, where the clock buffers' input pairs do too (-61.1 mV). The data clock then swings only 354 and 553 mVppd at its weakest code against the 0.75 Vppd that a latch clock pair needs. A reference that holds vclk flatter across corners is the fix that the sign-change kick at ff also asks for (signoff/pending).
- Regulator. At ff_hot_low the amplifier draws 538 uA against its 500 uA row, and at ss_cold the rail is still 2.4 % from its final value at the end of the start-up run, against 2 %.
- Latch swing and clock switching. The holding latch settles to 495.7 mV at ff_hot_low and 479.0 mV at ss_bcs against 0.55 V, and at ff_hot_low the off clock switch keeps 5.7 % of its tail against 5 % (sampler bench, on its own 0.75 Vppd clock).
- Converter current. The crossings draw 490 to 572 uA a converter (row c2c_current).
