# Sampler and converter tails at the ripple trough

## What we saw

The sampler bench takes its data from the CTLE and LA behind the pads, and its clock AC coupled on a ground-referenced 0.83 V. The c2c bench drives one converter from that clock and a second one from a sampler. Both benches repeat their operating point and transient with vdd 30 mV down, the bottom of the 60 mVpp ripple. With the earlier cells on a 0.8 Vppd clock on 0.83 V at ss, the sampler's smallest margin over saturation fell from 20.0 mV (data at 0.92 V from ideal sources, 600 mVppd clock on 0.9 V) to -6.6 mV at 1.14 V and -17.1 mV at 1.11 V, the bottom of the ripple, on the master's tail. The converter behind the sampler had 6.4 mV and -8.3 mV on its tail (both decks by hand on the folders of signoff runs at ss, schematic).

With 4u/0.5u tail units the data samplers had room again, but the edge samplers did not: the slave of E0 read -5.6 mV at ss at the trough (sampler deck by hand with every sampler's tails saved, schematic).

## Cause

The LA output sits at about 0.87 V at ss and follows vdd through its loads, and so do the track nodes of the masters and the sampler outputs that feed the converters. A 30 mV trough takes nearly 30 mV from every tail below them, while the clock stays where its coupling network holds it. The 2u/0.5u bias unit needs about 0.24 V of drain-source voltage at ss (100 C), which left no room. An edge sampler decides on the data transitions, so its master is still regenerating, with both outputs near their middle, when its slave starts to track, and the slave's tail then sits lowest.

## Fix

- cml_latch: tail and bias diode in 8u/0.5u units, 48 of them, for a lower Vdsat at the same mirror ratio. The sampler bench takes the tails of all four samplers.
- cml2cmos: tail and bias diode in 4u/0.5u units, 19 instead of 20 so that the wider units do not draw more, and 1.66 kohm loads (l = 6.2 um) for the same tail current times load.

The smallest margins are now, on the latch clock of doc/notes/sampler-clock-requirement.md (0.75 Vppd on 0.83 V; benches ctle, la, sampler and c2c, signoff sim at each corner, schematic):

| Bench | tt (mV) | tt trough (mV) | ss (mV) | ss trough (mV) | ff (mV) | ff trough (mV) |
|---|---|---|---|---|---|---|
| ctle | 115.9 | 96.8 | 26.8 | 8.0 | 200.0 | 180.9 |
| la | 154.8 | 130.9 | 38.6 | 16.1 | 247.9 | 240.6 |
| sampler | 104.2 | 99.1 | 29.8 | 16.7 | 153.7 | 151.9 |
| c2c | 114.7 | 113.4 | 46.9 | 26.9 | 168.3 | 167.2 |

The CTLE and the LA keep positive margins at the trough without a change, so they keep their poles, zero, gain and bandwidth. With the clock at the lower end of its window (0.80 V) the samplers keep 20.6 mV and 9.3 mV at ss, and the converters 29.1 mV and 27.7 mV. The wider units raise the latch tail from 1.11 mA to 1.16 mA at tt, about 0.4 mA for the lane's eight latches.
