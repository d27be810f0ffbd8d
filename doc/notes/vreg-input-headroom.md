# Error amplifier inputs out of saturation at ss

With the reference and the sensed rail both near 0.9 V, the nMOS input pair of vreg_clk put its tail at about 0.53 V, while the pass device's gate, which is the drain of the reference-side input, sat at 0.58 V at the ss trough. The input had 45 mV across it and the loop's dc gain fell to -2 dB (ac run by hand on the regulator with an ideal reference, ss at 1.11 V, schematic).

The regulator now compares 2/3 of the rail, taken through a divider of three equal rhigh units with capacitors across it, against a reference that the bias block divides by the same units. The inputs sit near 0.6 V and the reference-side input keeps about 0.3 V at the trough. The sense-side load was then so narrow that its diode took 0.76 V and starved the sense input of drain voltage, so it is 10u/0.5u per finger. The loop keeps 73 to 83 degrees of phase margin at full load and 66 to 77 at half load over tt, ss, ff and both resistor crossings at ss (bench vreg, signoff sim, schematic).
