# Slice tail headroom at ss

At ss (1.14 V, 100 C) the slice's unit current sources fell 74 mV out of saturation at the operating point (bench pi by hand in ngspice, schematic). The shaper output common mode drops to about 0.82 V at ss, because the rppd loads rise while the tails are fixed by the bias, and the 0.5 um slice pairs needed most of that as gate-source voltage.

We widened the slice pairs to 1 um a unit and the steering switches to 3 um a unit, lowered the clk_buf load to 281 ohm and the slice load to 191 ohm. The smallest margin at the ss operating point is now 12.6 mV, on a slice unit source (bench pi, signoff sim at ss, schematic; row pi_headroom).

The mixer pairs of the third mismatch attempt are 1u/0.26u a unit. The longer gate has a lower threshold, so the unit sources sit higher, and the smallest margin at the ss operating point is now 43 mV, on a slice unit source (bench pi, signoff sim at ss, schematic). The 4u/1u unit sources keep the W/L of the 2u/0.5u ones.
