# Sampler decisions that depend on the previous one

The first sampler timing test toggled the LA output once a cycle in front of D0, with the data crossing swept from -95 to +120 ps around the data clock crossing (pi deck, scratch run at tt, schematic). Far from the flip every decision was clean, but between -27 and -13 ps the decisions took and missed the new value in turn, so no single flip existed.

The master follows the data through its 500 ohm loads into the slave and cross-pair gates, with a time constant of the order of 100 ps in a scratch sampler run, and the clock at its pins is close to a sine. Within half a cycle of tracking the master does not fully leave the value that it regenerated in the previous cycle, so the same data crossing gave different decisions after a high and after a low decision.

Every test now starts from one history. The data has been high for at least 1.5 ns and D0 decided high on it, the data falls at the tested time and rises again while D0 holds, and the next cycle must decide high. With this history the decisions split cleanly at tt, with the flip at -37.9 ps and 3.0 ps between the latest crossing taken and the earliest missed (block runs at tt, schematic).
