# pi_max_step_mismatch

The row holds the largest of the 64 interpolator steps to 25 ps in each of 8 mismatch samples at typical.

| Attempt | Design | Run | Largest step over 8 samples | Result |
|---|---|---|---|---|
| 1 | first-cut pi_slice (unit sources 2u/0.5u, unit pairs 1u/0.13u), shaping capacitor inside clk_buf | bench pi, signoff run, tt, 8 samples, schematic | 36.4 ps (26.1 to 36.4, all 8 over) | missed |
| 2 | as 1, with the shaping capacitor moved from clk_buf to the receivers and shapers in clock_path | bench pi, signoff sim, tt, 8 samples, schematic | 25.44 ps (20.25 to 25.44, 1 of 8 over) | missed by 0.44 ps |
| 3 | mixer pairs 1u/0.26u and unit sources 4u/1u, crossbar 4.5 um with overlap dummies, unit weights trimmed; clk_buf input pair 96u/0.26u, loads 4 um wide, 49 ohm degeneration; shaping cmim 16 um | bench pi (2 ns dwell, 30 ps step), signoff sim, tt, 8 samples, schematic | 20.89 ps (19.17 to 20.89, none over) | met |

After attempt 2 the nominal sweep at tt gave 18.1 ps, so mismatch added about 7 ps in the worst sample.

Before sizing the units for attempt 3 we summed the steps of each quadrant in four samples of the attempt-2 design. The quadrants spanned 206 to 294 ps instead of 250 ps, so the largest steps came from offsets ahead of the mixers, which stretch one quadrant and shrink the next, and not from single units (see the note on offsets ahead of the mixers). Attempt 3 therefore lowers the offsets of the clock receivers and shapers and raises the swing at the mixer gates, as well as sizing the units for matching. The wider crossbar needed overlap dummies on the mixer gates (see the note on gate-drain feedthrough) and a trim of the unit weights.

Run: `signoff sim signoff/forcml.toml pi --corner tt --samples 8 -j 3 --out build/pi_dev/mm8`, schematic, tt. The nominal run of the same command gives 13.1 to 18.7 ps. Over the 8 samples the smallest step is 11.83 ps (row pi_min_step_mismatch) and the largest 20.89 ps, so mismatch now adds at most 2.2 ps. The data-edge spacing is the figure that mismatch still moves most, by up to 23.1 ps from 250 ps in sample 8, against 3.5 ps without mismatch. Swing and headroom at ss improved rather than paid for it: the data clock swing rose from 332 to 629 mVpp and pi_headroom from 12.6 to 43 mV (bench pi, signoff sim, ss, schematic), and clk_headroom from 45 to 153 mV (bench clk, the old cell by hand and the new one by signoff sim, ss, schematic). The tail currents are unchanged. The cost is about 124 ps more delay through the clock path, so the lane needs a new interpolator code.
