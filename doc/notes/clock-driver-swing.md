# Clock buffer swing against shaping

We first built clk_buf as a degenerated pair with two poles near 1.1 GHz (a drain capacitor, then a series rppd into a second capacitor). It kept the third harmonic at the shaper output near 3 %, but a stage stayed almost linear with a gain under 1 at 1 GHz, so the two sampler drivers lost swing and the data clock reached only about 0.24 Vppd into its four latches.

We went to one output pole near 0.7 GHz and moved the second shaping pole into the slice, where the pMOS sign switches and the pair gates form an RC ahead of the mixer. The swing at ckd is still short. The sweep gives 231 mVpp at tt, 124 mVpp at ss and 366 mVpp at ff for the smallest code (bench/pi.sp, schematic).

Two static runs at code 8 (the same deck with fixed controls) bound what the cell alone can do. Removing the 74 ohm degeneration raised the ss swing at ckd from 123 to 224 mVpp and the third harmonic at the shaper output at ff from 8.7 to 10.5 %. A smaller capacitor (12 by 12 um) gave 199 mVpp and 12.0 %. Neither reaches 0.5 Vppd, so a single buffer cell cannot both shape ahead of the slices and drive four latch clock pins at ss. The sampler drivers need a cell of their own, or more tail current than the 2 mA of the plan.

The fix was to take the shaping capacitor out of clk_buf and place it in the clock path instead, as a 14 um cmim across the outputs of the two receivers and the two shapers only. The mixers see the same waveform as before, and the four sampler drivers, now without the capacitor, drive the latch clock pins with their full bandwidth. On the pi sweep (signoff sim, schematic, no mismatch) the smallest data clock swing rose to 518 mVpp at tt, 332 mVpp at ss and 695 mVpp at ff, and the largest step fell to 18.2, 19.5 and 19.1 ps, with the third harmonic at the mixers unchanged (3.5, 3.1 and 4.1 %). The ss swing is still under 0.5 Vppd, which the lane at ss must show to be enough or not.

In the lane the short swing showed as bit errors with an open eye: prbs_tt at code 5 gave 1 error and 11 edge errors in 136 bits (signoff run, tt, schematic) while the eye at the sampler input was 0.88 UI wide. After the fix the same bench gave 0 errors at codes 5 and 16.

The third mismatch attempt raised the data clock swing at the samplers to 966, 629 and 1010 mVpp at tt, ss and ff (bench pi, signoff sim, schematic). The wider crossbar lets the slice gates keep about half of the shaper swing, the slice load is 240 ohm instead of 191 ohm, and the clk_buf degeneration is 49 ohm instead of 74 ohm, which gives the two sampler drivers more gain. The third harmonic at the mixers stays at 2.8, 1.9 and 4.9 % with a 16 um shaping capacitor.
