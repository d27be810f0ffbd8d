# Interpolator steps

The clock path is swept through its 64 codes and back to code 0 by bench/pi.sp, with schematic netlists, estimated wire loads and the real sampler and cml2cmos loads. A code changes just after a data clock crossing and is read about 1.9 ns later. The four codes where a sign line moves are held 4 ns longer, because a sign change disturbs the clock phase for about 3 ns (see the note on sign changes). The crossing is the rising zero crossing of ckdp - ckdn, taken modulo the 1 ns clock period from the bench's I clock crossing. A step is the next code's crossing minus this one, and the last step wraps to code 0.

## Codes at tt

Run: bench pi by `signoff sim signoff/forcml.toml pi --corner tt --samples 0`, schematic, tt (1.20 V, 27 C), no mismatch.

| code | t lines high | si | sq | crossing (ps) | step to next (ps) |
|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 628.4 | 18.1 |
| 1 | 1 | 0 | 0 | 646.5 | 15.4 |
| 2 | 2 | 0 | 0 | 661.8 | 15.0 |
| 3 | 3 | 0 | 0 | 676.8 | 14.4 |
| 4 | 4 | 0 | 0 | 691.2 | 15.7 |
| 5 | 5 | 0 | 0 | 706.9 | 14.3 |
| 6 | 6 | 0 | 0 | 721.3 | 15.3 |
| 7 | 7 | 0 | 0 | 736.5 | 15.8 |
| 8 | 8 | 0 | 0 | 752.4 | 16.1 |
| 9 | 9 | 0 | 0 | 768.5 | 15.9 |
| 10 | 10 | 0 | 0 | 784.4 | 15.3 |
| 11 | 11 | 0 | 0 | 799.7 | 16.7 |
| 12 | 12 | 0 | 0 | 816.5 | 15.2 |
| 13 | 13 | 0 | 0 | 831.7 | 15.3 |
| 14 | 14 | 0 | 0 | 847.0 | 14.7 |
| 15 | 15 | 0 | 0 | 861.7 | 16.7 |
| 16 | 16 | 1 | 0 | 878.4 | 16.9 |
| 17 | 15 | 1 | 0 | 895.3 | 15.5 |
| 18 | 14 | 1 | 0 | 910.8 | 15.1 |
| 19 | 13 | 1 | 0 | 925.9 | 14.5 |
| 20 | 12 | 1 | 0 | 940.4 | 15.7 |
| 21 | 11 | 1 | 0 | 956.1 | 14.4 |
| 22 | 10 | 1 | 0 | 970.5 | 15.3 |
| 23 | 9 | 1 | 0 | 985.8 | 15.9 |
| 24 | 8 | 1 | 0 | 1.7 | 16.2 |
| 25 | 7 | 1 | 0 | 17.8 | 16.0 |
| 26 | 6 | 1 | 0 | 33.9 | 15.5 |
| 27 | 5 | 1 | 0 | 49.3 | 16.8 |
| 28 | 4 | 1 | 0 | 66.1 | 15.3 |
| 29 | 3 | 1 | 0 | 81.4 | 15.3 |
| 30 | 2 | 1 | 0 | 96.7 | 14.7 |
| 31 | 1 | 1 | 0 | 111.4 | 17.0 |
| 32 | 0 | 1 | 1 | 128.4 | 18.1 |
| 33 | 1 | 1 | 1 | 146.6 | 15.2 |
| 34 | 2 | 1 | 1 | 161.8 | 14.9 |
| 35 | 3 | 1 | 1 | 176.7 | 14.3 |
| 36 | 4 | 1 | 1 | 191.0 | 15.7 |
| 37 | 5 | 1 | 1 | 206.7 | 14.3 |
| 38 | 6 | 1 | 1 | 221.0 | 15.3 |
| 39 | 7 | 1 | 1 | 236.3 | 15.9 |
| 40 | 8 | 1 | 1 | 252.2 | 16.1 |
| 41 | 9 | 1 | 1 | 268.3 | 16.0 |
| 42 | 10 | 1 | 1 | 284.3 | 15.4 |
| 43 | 11 | 1 | 1 | 299.7 | 16.8 |
| 44 | 12 | 1 | 1 | 316.5 | 15.3 |
| 45 | 13 | 1 | 1 | 331.8 | 15.3 |
| 46 | 14 | 1 | 1 | 347.1 | 14.7 |
| 47 | 15 | 1 | 1 | 361.8 | 16.6 |
| 48 | 16 | 0 | 1 | 378.4 | 16.9 |
| 49 | 15 | 0 | 1 | 395.3 | 15.5 |
| 50 | 14 | 0 | 1 | 410.8 | 15.1 |
| 51 | 13 | 0 | 1 | 425.9 | 14.5 |
| 52 | 12 | 0 | 1 | 440.4 | 15.7 |
| 53 | 11 | 0 | 1 | 456.1 | 14.4 |
| 54 | 10 | 0 | 1 | 470.5 | 15.3 |
| 55 | 9 | 0 | 1 | 485.8 | 15.9 |
| 56 | 8 | 0 | 1 | 501.7 | 16.1 |
| 57 | 7 | 0 | 1 | 517.8 | 16.0 |
| 58 | 6 | 0 | 1 | 533.8 | 15.5 |
| 59 | 5 | 0 | 1 | 549.3 | 16.8 |
| 60 | 4 | 0 | 1 | 566.1 | 15.3 |
| 61 | 3 | 0 | 1 | 581.4 | 15.3 |
| 62 | 2 | 0 | 1 | 596.7 | 14.7 |
| 63 | 1 | 0 | 1 | 611.4 | 17.0 |

Every step is positive, so the sweep is monotonic. The steps lie between 14.3 and 18.1 ps. The largest are the steps out of codes 0 and 32, where sq has just changed, because the phase is still relaxing from the change.

## Corners

Runs: bench pi by `signoff sim ... --samples 0` at each corner, schematic, no mismatch.

| figure | tt | ss | ff |
|---|---|---|---|
| min_step_ps | 14.3 | 14.5 | 13.7 |
| max_step_ps | 18.1 | 19.5 | 19.1 |
| data_edge_ps, mean | 244.8 | 245.9 | 244.3 |
| data_edge_error_ps, worst | 6.1 | 5.6 | 6.3 |
| swing_mvpp at ckd, smallest code | 518 | 332 | 695 |
| h3_pct at the data slice mixer inputs | 3.5 | 3.1 | 4.1 |
| sat_margin_mv, operating point | 104 | 12.6 | 155 |

The rows pi_min_step and pi_max_step are met at ss and ff. The data clock swing at ss is below the 0.5 Vppd that the clock path was planned for. The rows with mismatch (8 samples at tt) are given in signoff/pending where they are not met.
