# CML latch: tail out of saturation at ss

## What we saw

The first latch had 0.13u data, cross and clock devices (8u, 4u and 12u wide) over a 1.5 mA tail (m=60). At the typical corner its tail sat at Vds = 0.12 V against a Vdsat of 0.2 V, carried 1.1 mA instead of 1.5 mA, and the swing fell to about 0.3 V. The off clock device still conducted a third of the current, so the latch neither tracked nor held cleanly.

## Cause

At 0.13u the low-voltage nMOS has a threshold near 0.48 V once its source sits 0.3 V above ground, against 0.32 V at 0.5u. Three stacked gate drops from an input common mode of 0.92 V leave too little for the tail, whose Vdsat is fixed at 0.2 V (0.24 V at ss) by the w=2u l=0.5u bias unit. With the tail node pulled low, the clock pair works as two switches and the low clock side is not cut off.

## Fix

- Data and cross pairs at l=0.25u and 30u to 32u wide, for a low threshold and a small overdrive.
- Clock switches at l=0.15u and 48u wide. They work in triode with a small drop, and the higher threshold of the short device keeps the low side off.
- Tail reduced to 1.2 mA (m=48) with 500 ohm loads, which keeps 0.55 V of swing and lowers every gate drop.

The worst instant is now just after the rising clock edge, when the slave starts tracking a master output that has not finished regenerating. The sampler bench takes the smallest tail margin over the transient for that reason, and reads 17 mV at ss (schematic).
