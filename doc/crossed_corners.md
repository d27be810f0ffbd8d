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
| pi | schematic | 12.0 CPU minutes, 8.5 minutes of wall time |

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
| clk | sat_margin_mv | clk_headroom | at least 0 mV | 176.23 | 199.35 | 155.79 | 264.09 | met |
| demux | order_errors | demux_order | at most 0 bits | 0 | 0 | 0 | 0 | met |
| demux | words | demux_words | at least 8 words | 16 | 16 | 16 | 16 | met |
| supply | resonance_mhz | supply_resonance | 140 to 230 MHz | 180.72 | 176 | 182.45 | 173.88 | met |
| supply | q_factor | supply_q | at most 1 | 0.68947 | 0.79044 | 0.82335 | 0.66205 | met |
| supply | die_ripple_mvpp | supply_ripple | at most 60 mV | 29.601 | 26.121 | 26.512 | 29.51 | met |
| pi | min_step_ps | pi_min_step | at least 1 ps, ss and ff only | 13.3 | 12.6 | 12.58 | 12.87 | met |
| pi | min_step_ps | pi_min_step_mismatch | at least 1 ps, 8 mismatch samples | 13.3 | 12.6 | 12.58 | 12.87 | met |
| pi | max_step_ps | pi_max_step | at most 25 ps, ss and ff only | 18.1 | 19.2 | 18.9 | 18.74 | met |
| pi | max_step_ps | pi_max_step_mismatch | at most 25 ps, 8 mismatch samples | 18.1 | 19.2 | 18.9 | 18.74 | met |
| pi | sat_margin_mv | pi_headroom | at least 0 mV | 80.945 | 162.13 | 80.23 | 235.35 | met |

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
| clk | tin | 5.0093e-09 | 4.0101e-09 | 4.0091e-09 | 4.0098e-09 |
| clk | tout | 5.0683e-09 | 4.0683e-09 | 4.0637e-09 | 4.0756e-09 |
| clk | peak | 0.56636 | 0.4472 | 0.44932 | 0.59436 |
| clk | valley | -0.56588 | -0.44711 | -0.44909 | -0.59392 |
| clk | cm_v | 0.84966 | 0.87236 | 0.8887 | 0.94557 |
| clk | a1 | -1.6488e-10 | -1.2704e-10 | -1.2259e-10 | -1.8115e-10 |
| clk | b1 | 2.6649e-10 | 2.1415e-10 | 2.2255e-10 | 2.6612e-10 |
| clk | a3 | -5.2049e-11 | -4.7112e-11 | -4.6105e-11 | -5.1061e-11 |
| clk | b3 | 2.0578e-11 | 1.6906e-11 | 2.0151e-11 | 1.8103e-11 |
| clk | delay_ps | 59.014 | 58.215 | 54.589 | 65.741 |
| clk | swing_mvpp | 1132.2 | 894.31 | 898.41 | 1188.3 |
| clk | third_harmonic_pct | 17.86 | 20.102 | 19.803 | 16.829 |
| demux | ld_setup_ps | 188.61 | 298.52 | 187.82 | 336.62 |
| demux | ld_hold_ps | 254.65 | 179.95 | 262.78 | 139.46 |
| demux | window_setup_ps | 1531.7 | 1515.7 | 1544.9 | 1508.2 |
| demux | window_hold_ps | 1957.4 | 1971.4 | 1947.8 | 1969.3 |
| demux | latch_hold_ps | 170.87 | 104.84 | 169.27 | 87.684 |
| supply | zdie_peak_mohm | 1513.7 | 1426.4 | 1476 | 1502.1 |
| pi | tc | 6.8035e-09 to 1.478e-07 | 6.7224e-09 to 1.4772e-07 | 6.7419e-09 to 1.4774e-07 | 6.7627e-09 to 1.4776e-07 |
| pi | te | 7.0516e-09 to 1.4805e-07 | 6.9693e-09 to 1.4797e-07 | 6.9894e-09 to 1.4799e-07 | 7.0105e-09 to 1.4801e-07 |
| pi | peak | 0.49006 to 0.51996 | 0.36352 to 0.40952 | 0.29546 to 0.34171 | 0.57148 to 0.59353 |
| pi | valley | -0.51579 to -0.48733 | -0.40858 to -0.36251 | -0.34123 to -0.29491 | -0.58649 to -0.56619 |
| pi | data_edge_ps | 249.92 | 246.16 | 247.4 | 247.95 |
| pi | data_edge_error_ps | 3.2 | 5.21 | 3.7 | 3.73 |
| pi | swing_mvpp | 978 | 726.3 | 590.39 | 1137.7 |
| pi | ckd_cm_v | 0.85177 | 0.87439 | 0.89127 | 0.93569 |
| pi | cke_cm_v | 0.85154 | 0.87182 | 0.88928 | 0.93402 |
| pi | cke_peak | 0.52214 | 0.41822 | 0.34773 | 0.59709 |
| pi | cke_valley | -0.52233 | -0.41832 | -0.34819 | -0.59713 |
| pi | a1 | 4.3344e-12 to 6.182e-11 | -1.6601e-11 to 7.788e-11 | -7.3239e-12 to 6.6172e-11 | -6.351e-12 to 9.0387e-11 |
| pi | b1 | -3.9468e-11 to 6.5597e-12 | -5.6701e-11 to -3.2229e-11 | -4.4328e-11 to -1.4763e-11 | -6.4098e-11 to -1.8387e-11 |
| pi | a3 | 6.594e-13 to 9.9423e-13 | 1.7123e-13 to 2.2215e-12 | -4.9005e-13 to 1.2053e-12 | 8.5969e-13 to 1.9034e-12 |
| pi | b3 | -1.9357e-12 to 4.8741e-13 | -3.3402e-12 to 6.1874e-14 | -2.0724e-12 to -1.7985e-13 | -2.924e-12 to 7.3224e-13 |
| pi | cke_swing_mvpp | 1044.5 | 836.53 | 695.91 | 1194.2 |
| pi | h3_pct | 3.2894 | 3.9682 | 3.141 | 3.3043 |

## Findings

The crossings with bcs resistors at 100 C and the two cold crossings show figures that no locked corner reaches. We keep them here as recorded findings rather than as rows. A corner added to signoff/forcml.toml would be judged on every row that names no corner, the lane and model benches among them, which by the CI account in the README costs about 30 CPU minutes a corner, while CI already uses its 180 CPU minutes. Every figure below is from the tables above (`make crossed`, schematic) and, for tt, ss and ff, from the same benches under `signoff sim`.

- LA gain. At ss_bcs and ff_hot_low the gain of the limiting amplifier at 100 MHz is 19.1 and 19.4 dB, and the gain from the pads to the sampler input 12.6 and 12.4 dB, against 22.9 to 23.7 dB and 17.3 to 17.9 dB at tt, ss and ff (la bench). The CTLE's long-setting boost there is 12.7 and 12.9 dB, close to the 12 dB that the specification asks at ss (ctle bench). Both crossings pair bcs resistors with 100 C, which no locked corner does.
- Converter duty cycle. At ss_bcs the cml2cmos output has a duty cycle of 43.4 % with 65.9 ps between its rise and fall delays, against 48.1 to 52.0 % at tt, ss and ff (c2c bench).
- Latch swing. The holding latch settles to 472.6 mV at ss_bcs and 480.2 mV at ff_hot_low, against the 0.55 V that a CML latch needs (sampler bench, swing_mv). The row latch_swing now judges this figure at tt, ss and ff, where it misses at ff (doc/notes/sampler-latch-swing.md).
- Converter current and LA bandwidth. The crossings draw 520.6 to 592.9 uA a converter (row c2c_current) and give an LA bandwidth of 1.03 GHz at ff_wcs and 1.11 GHz at ss_cold (recorded row la_bandwidth, which has no limit).
