# Clock buffer swing against shaping

We first built clk_buf as a degenerated pair with two poles near 1.1 GHz (a drain capacitor, then a series rppd into a second capacitor). It kept the third harmonic at the shaper output near 3 %, but a stage stayed almost linear with a gain under 1 at 1 GHz, so the two sampler drivers lost swing and the data clock reached only about 0.24 Vppd into its four latches.

The fix was one output pole near 0.7 GHz and a stage that limits. The drivers now regenerate the swing (0.38 Vppd worst reading at ckd, about 0.49 Vppd at cke, schematic, tt) and the extra shaping pole moved into the slice, where the pMOS sign switches and the pair gates form an RC ahead of the mixer. The data clock is still short of 0.5 Vppd, see the report of the pi bench.
