# CML latch: swing at ff

## What we saw

The sampler bench (signoff sim, schematic) reads the settled output of the holding slave latch, differential, as the smallest over the bits of its known sequence. A fully switched pair puts one output at vdd and the other at vdd less the tail current times the load, so this figure is the single-ended swing that a CML latch needs to be 0.55 V. It reads 556.0 mV at tt, 560.1 mV at ss and 528.7 mV at ff, and `make crossed` gave 472.6 mV at ss_bcs and 480.2 mV at ff_hot_low.

| Corner | Swing (mV) | Tail (mA) |
|---|---|---|
| tt | 556.0 | 1.11 |
| ss | 560.1 | 1.08 |
| ff | 528.7 | 1.15 |

## Cause

The 500 ohm rppd loads were sized for 0.55 V at the 1.1 mA that the 48-unit tail gives at tt. The tail current barely moves over the corners, while the resistors follow their own corner, so the bcs resistors at ff (and at the crossings with bcs resistors) take the swing under 0.55 V. A larger tail is not available, because 1.5 mA left the tail out of saturation at ss (doc/notes/sampler-latch-headroom.md).

## Fix

None yet, so the row latch_swing stands on the open list. A tail current that follows the load resistors (a bias reference made across a matched rppd, so that the product stays constant) would hold the swing at every resistor corner without taking headroom at ss.
