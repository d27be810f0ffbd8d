# CML latch: swing at ff and under the master's kick

## What we saw

The sampler bench (signoff sim, schematic) reads the settled output of the holding slave latch, differential, as the smallest over the bits of its known sequence. A fully switched pair puts one output at vdd and the other at vdd less the tail current times the load, so this figure is the single-ended swing that a CML latch needs to be 0.55 V. With 500 ohm loads and ideal data sources it read 556.0 mV at tt, 560.1 mV at ss and 528.7 mV at ff, and `make crossed` gave 472.6 mV at ss_bcs and 480.2 mV at ff_hot_low.

Driven from the LA instead, with the earlier cells on a 0.8 Vppd clock on 0.83 V, the same figure read 512.5 mV at ss (sampler bench by hand on the deck of a signoff run, schematic).

## Cause

The 500 ohm rppd loads were sized for 0.55 V at the 1.1 mA that the 48-unit tail gives at tt. The tail current barely moves over the corners, while the resistors follow their own corner, so the bcs resistors at ff took the swing under 0.55 V.

The LA's full swing makes the master flip within a few tens of picoseconds while the slave holds. When the master tracks a bit opposite to the one that the slave holds, the slave's data pair charges its floating source node from the high output, and the held output sags by up to 60 mV for most of the hold phase. The ideal 100 mVppd data of the earlier bench moved the master too slowly to show this.

## Fix

- The wider tail units (doc/notes/sampler-trough-headroom.md) bring the tail current closer to its 48 units of 25 uA, 1.16 mA at tt.
- The loads are 533 ohm (l = 1.8 um), which gives about 0.62 V of tail current times load at tt.

The smallest held output now reads 585.8 mV at tt, 560.9 mV at ss and 590.7 mV at ff on the latch clock, 0.75 Vppd on 0.83 V (sampler bench, signoff sim, schematic). A weaker clock takes more of it (doc/notes/sampler-clock-requirement.md). The output common mode fell by about 35 mV, which the converter's tail margin absorbs. We did not rerun `make crossed`.
