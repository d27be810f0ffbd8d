# pi_max_step_mismatch

The row holds the largest of the 64 interpolator steps to 25 ps in each of 8 mismatch samples at typical.

| Attempt | Design | Run | Largest step over 8 samples | Result |
|---|---|---|---|---|
| 1 | first-cut pi_slice (unit sources 2u/0.5u, unit pairs 1u/0.13u), shaping capacitor inside clk_buf | bench pi, signoff run, tt, 8 samples, schematic | 36.4 ps (26.1 to 36.4, all 8 over) | missed |
| 2 | as 1, with the shaping capacitor moved from clk_buf to the receivers and shapers in clock_path | bench pi, signoff sim, tt, 8 samples, schematic | 25.44 ps (20.25 to 25.44, 1 of 8 over) | missed by 0.44 ps |

The nominal sweep at tt gives 18.1 ps, so mismatch adds about 7 ps in the worst sample. The next attempt should size the unit current sources and the unit pairs for matching (longer and wider sources, larger pairs) and check the cost in swing and headroom at ss.
