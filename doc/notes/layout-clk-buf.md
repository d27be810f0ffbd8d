# Degeneration resistor under the rppd minimum length

The first clk_buf layout drew R3 as in the schematic, 4 um wide and 0.49 um long. The kit's KLayout deck gave one Rppd.a (GatPoly width under 0.50 um) and one Rppd.e (SalBlock length under 0.50 um) at R3, and Magic's own rules flagged it too. The salicide block of an rppd is exactly its body length, so 0.49 um is below what the kit allows, whatever the orientation.

We drew R3 at the shortest legal length, 0.5 um, and widened it to 4.05 um so that it keeps its value. With the kit's rppd model (260 ohm per square, 35 ohm um per contact end) that is 49.29 ohm against 49.25 ohm for 4 um by 0.49 um. LVS compares resistor sizes within 1 %, so the schematic follows with R3 at w=4.05u l=0.5u.

| clk bench, tt, 1 GHz | delay (ps) | swing (mVpp) | third harmonic (%) |
|---|---|---|---|
| schematic, R3 4 um by 0.49 um | 58.67 | 1052.5 | 18.30 |
| schematic, R3 4.05 um by 0.5 um | 58.67 | 1052.5 | 18.30 |
| extracted layout, R3 4.05 um by 0.5 um | 65.65 | 1046.2 | 17.13 |
| extracted layout, R3 4 um by 0.49 um | 65.65 | 1046.3 | 17.13 |

These are hand runs of bench/clk_buf.sp with ngspice, both clk_buf instances of the bench taken from the same netlist. The extracted rows use the netlist of signoff's pex on the final layout and of signoff extract on the same layout drawn with the schematic's R3. The 7 ps of extra delay split into about 2.7 ps from the drawn drain and source areas and 4.3 ps from wiring, mostly the metal1 columns of the input pair running next to their neighbours and the gate poly.

# Tail array beyond the latch-up distance

The four tail rows make one N+ diffusion block 34 um tall, and its nearest substrate taps were the ring bar below it and the bar above the degeneration resistor. The middle of the second row lay 20.72 um from a tap, over the 20 um of the kit's rule LU.b. The kit's KLayout deck passed it, because it flags an N+ polygon only when no part of it reaches a tie, and the ends of every row lie next to the ring.

We added a tap bar across the cell between the tail array and the resistor, which brings the farthest N+ diffusion to 18.15 um and the cell height from 60.14 to 61.72 um. layout/latchup.py measures every part of the N+ diffusion and runs in `make layout` on every drawn cell. On the same benches the old and the new layout differ by 0.01 mV in row clk_buf_swing_slow (381.34 and 381.35 mV, signoff sim at ss, extracted) and by at most 0.06 ps in the interpolator steps (pi bench, every corner, extracted clock path).
