# CTLE boost switch left floating

## Failure
The first ctle_stage put one nMOS switch in series between the two halves of the boost capacitance. The nodes between the capacitors and the switch had no DC path, and gate tunnelling from the 1.2 V gate charged them to about 1.1 V in the operating point. The switch was then off with long high, and bench/ctle.sp at tt (schematic) showed no boost in either setting.

## Fix
Each capacitor half now goes to vss through its own switch (M3, M7). The switch source sits at vss, so the node is defined whenever the switch is on and the gate drive is the full supply. The price is twice the on-resistance in series with the capacitance, which costs well under 1 dB of peak boost at 100 um a switch.
