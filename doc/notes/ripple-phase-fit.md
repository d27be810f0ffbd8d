# Ripple phase at 500 MHz

## Failure
Ripple at 500 MHz is locked to the 1 GHz clock, so each sampler clock meets one ripple value on even cycles and another on odd ones. Its reading is 2A|sin(phi)|, where phi depends on the start phase of the ripple and on where the clock crosses. Bench ripple took the worst of four start phases 45 degrees apart. A peak that falls between two of them reads cos 22.5 degrees, 0.924 of the truth, so the bench could read up to 8 % low.

## Fix
bench/ripple_post.py takes for each clock and run the signed swing, half the mean difference between even and odd cycles. A start phase 180 degrees later negates it, so the four runs are eight points 45 degrees apart on a function with odd harmonics only. The fundamental and third harmonic through them are evaluated on a 0.05 degree grid, and twice the largest magnitude is the fitted peak to peak. The figure is the larger of the fitted and the sampled readings, over the four clocks. The runs and their cost stay as before.

On the clock path of attempt 3 (`signoff sim signoff/forcml.toml ripple --corner C --at ripple_hz=5e8`, clk_buf and pi_slice extracted, samplers and cml2cmos schematic), the worst clock was the falling data clock at every corner:

| corner | worst of four phases | fitted | fitted start phase | largest third harmonic, four clocks |
|---|---|---|---|---|
| tt | 7.54 ps | 7.87 ps | 16.8 degrees | 0.01 ps |
| ss | 12.11 ps | 12.60 ps | 16.7 degrees | 0.03 ps |
| ff | 5.99 ps | 6.05 ps | 12.6 degrees | 0.02 ps |

The third harmonic stays under 0.03 ps, so the sine law holds and four phases are enough. The fitted start phases of the four clocks differ by close to 45 and 90 degrees, as their crossings 0.25 and 0.5 ns apart require.
