# Clock path layout

The interpolator slice, the CML clock buffer and the clock regulator are drawn in Magic by one script each (layout/pi_slice.tcl, layout/clk_buf.tcl, layout/vreg_clk.tcl), built with `make layout` into build/layout. Every other cell of the lane stays a schematic. The slice and the buffer kept their layouts when the clock path moved to the regulated rail: their supply pin now meets vclk one level up, and the coupling capacitors, bias resistors and common-mode dividers of spice/clock_path.spice are not drawn yet (signoff/pending, clock_coupling_layout). signoff/clock_path.toml judges the three cells alone (KLayout DRC deck of the kit, LVS, extraction) with one row on the drawn buffer and one on the drawn regulator, and signoff/forcml.toml simulates their extracted netlists in every bench.

![pi_slice](layout_pi_slice.png)
![clk_buf](layout_clk_buf.png)
![vreg_clk](layout_vreg_clk.png)

## Cells

| Cell | Size | Area | Wiring capacitance (CELL.wiring_fF) | Devices drawn |
|---|---|---|---|---|
| pi_slice | 292.80 x 60.83 um | 17811 um2 | 2023.0 fF | 1192 fingers |
| clk_buf | 63.26 x 61.72 um | 3904 um2 | 388.2 fF | 125 fingers |
| vreg_clk | 649.50 x 794.50 um | 516028 um2 | 68525 fF | 5772 fingers, 3 rhigh, 19 MIM |

Figures from `signoff run signoff/clock_path.toml` on the layouts of this commit (zero DRC errors, LVS match for all three cells). The kit's deck judges its latch-up rule LU.b (at most 20 um from any part of the N+ diffusion to a substrate tie) by whole polygons, so `make layout` also runs layout/latchup.py, which measures every part: the farthest N+ diffusion lies 7.78 um from a tie in pi_slice, 18.15 um in clk_buf and 17.21 um in vreg_clk.

- pi_slice. Sixteen unit columns, each mirrored about the two output buses (steering switch, I pair, buses, Q pair, steering switch), in code order, with the t1 to t16 pins in order on the bottom edge. The pair fingers alternate ABBA and the four gate bars run continuously over all columns, so every unit sees the same wiring. The right half is the mirror of the left with outp and outn exchanged. The 120 unit sources form one array of two rows in a substrate ring, row B being row A turned about the centre with unit k exchanged for 17-k, with two dummy slots at each end. Every unit's centroid lies within 0.49 um of the array centre. The loads and the sign crossbars sit on the axis, and the clock lines come down the centre gap, which carries no control line.
- clk_buf. The input pair is one row in ABBAABBA order with dummies at both ends. The 80 tail units (8u/2u, long for supply rejection, see doc/attempts/clock_ripple.md) and the bias diode are a common-centroid array in four rows under the MIM decoupling capacitor, and the degeneration resistor lies on the axis between sp and sn. The array is 34 um tall, so a tap bar runs across the cell between it and the resistor, besides the ring and the bars under the pair, under the loads and at the top. Most of its wiring capacitance (187 fF) lies between the bias line and vss, beside the bias capacitor.
- vreg_clk. The 2500 decoupling fingers (32/5 um) fill the cell under the rest and beside the amplifier, in rows that share their gate pads, so each pad line is one vclk bar. Every second gate is tied to a Metal3 strap that runs straight into the 10 um vclk bus under the pass device, and the sources and drains are 2.4 um Metal2 columns onto a vss bus, with a substrate tap row after every row, which keeps every point of the diffusion within 17.21 um of a tap (layout/latchup.py). They were first drawn as 8000 fingers of 10/5 um, which every tool that reads the cell spent most of its time on (doc/notes/layout-vreg-clk.md). The pass device is one array of 3216 fingers of 5 by 0.26 um in twelve rows. The sixteen fingers of the mirror diode M3 sit on eight drain columns, four in each of the two middle rows, symmetric about the array centre, and share M10's gate bars and surroundings. Each row has a vdd strap over the upper half of its diffusion and a vclk strap over the lower half (Metal3). Twenty-eight 4 um Metal4 straps, vclk and vdd in turn, take the current to two 24 um TopMetal2 rails over the array, vclk over the lower six rows and vdd over the upper six, which carry the two ports. At 30 mA that is at most 0.27 mA per um of Metal4 width and 1.25 mA per um of TopMetal2 width. The amplifier is three rows of two-finger islands with a dummy island at each end: the input pair M1 and M2 in ABBAABBA between the two islands of M8, the tail, bias diode and sink (M6, M7, M9) interleaved, and the mirror load M4 and M5 in ABBA. The MIM capacitors lie over the decoupling array in two rows, each row under a band of TopMetal2 branches of its nets, and the rhigh divider stands beside the pass device. The layout that signoff judges is the GDS, into which layout/rhigh_marks.py writes the nSD and EXTBlock of the three rhigh bodies that Magic leaves out.

Extracted, the mixer gates carry 83.6 and 83.7 fF (gip, gin) and 84.4 fF (gqp, gqn), differing by at most 0.2 % within a pair, the outputs 135.6 and 136.4 fF, and the clock inputs 15.1 and 15.4 fF. Of the regulator's 68.5 pF of wiring, 61.4 pF lies between vclk and vss in the decoupling array, where it adds to the decoupling, and 4.8 pF between vclk and vdd in the pass array. Its gate node carries 1.07 pF to vdd and 0.44 pF to vclk, beside the 12.8 pF of C2, and its sense node 53 fF to vss and 34 fF to vclk. The design failures met while drawing are in doc/notes/layout-pi-slice.md, doc/notes/layout-clk-buf.md and doc/notes/layout-vreg-clk.md.

## Simulated netlist

Magic extracts every finger as its own transistor, about five times the devices of the schematic. layout/parallel.py merges the fingers that share model, size and all four nets into one instance with m and keeps their mean junction areas, so the totals and every wiring capacitor stay as extracted. On the first layouts the lane bench then took 869 to 944 CPU s a corner (signoff sim, alone on the machine), as on the schematic, while the pi bench on the unmerged netlist had not finished after 15 minutes against 3.2 minutes merged. Under the load of the CI run a lane takes about 17 to 19 CPU minutes. Mismatch then follows m, as in the schematic.

## Schematic against extracted

pi bench without mismatch (`signoff sim signoff/forcml.toml pi --corner X`, with and without `--schematic`), on the cell sizes of this commit. The extracted figures at ss and ff are also those of the CI run. The swing is the smallest data clock swing at the sampler pins over the 64 codes, and the delay is the code 0 data clock crossing modulo 1 ns.

| Figure | tt | ss | ff |
|---|---|---|---|
| Steps, schematic | 12.1 to 19.0 ps | 12.6 to 18.5 ps | 12.1 to 21.6 ps |
| Steps, extracted | 12.6 to 18.8 ps | 12.7 to 18.3 ps | 12.9 to 18.8 ps |
| Data clock swing, schematic | 1074 mVpp | 947 mVpp | 1043 mVpp |
| Data clock swing, extracted | 1021 mVpp | 796 mVpp | 1017 mVpp |
| Code 0 crossing, schematic | 684 ps | 756 ps | 624 ps |
| Code 0 crossing, extracted | 728 ps | 806 ps | 663 ps |

The wiring adds 40 to 50 ps to the clock path, and the block runs predict the code 0 crossing at 728 ps. The largest step falls at ff by 2.8 ps and moves by less than 0.3 ps at tt and ss. The data clock loses 5 % of its swing at tt and 16 % at ss, where 796 mVpp is still well over the 0.55 V that a CML latch needs in this kit. The drawn buffer alone on the drawn regulator into a second drawn buffer gives 381 mV of differential amplitude at ss, 814 mVpp (row clk_buf_swing_slow of signoff/clock_path.toml, at least 380 mV).

The first layouts, with 4.5 um crossbars and 2u/0.5u buffer tails, lost more: the data clock at ss fell from 629 to 511 mVpp at its weakest code and the path delay rose by 47 to 55 ps. The sizes that the ripple bench asked for (doc/attempts/clock_ripple.md) recovered that swing.

## Regulator, schematic against extracted

vreg bench of signoff/clock_path.toml at ss, with the supply at its 1.11 V trough, vref at 0.60 V, 50 uA into ibias and 26 mA drawn from vclk by a current sink (`signoff sim signoff/clock_path.toml vreg --corner ss`, with and without `--schematic`). The extracted column is Magic's own extraction, which clock_path simulates. forcml simulates the same netlist with its fingers merged.

| Figure | Schematic | Extracted |
|---|---|---|
| vclk | 0.9075 V | 0.9075 V |
| Drop across the pass device | 202.5 mV | 202.5 mV |
| Rail ripple for 60 mVpp of supply ripple at 500 MHz | 0.286 mVpp | 0.307 mVpp |

The last line is the row vreg_ripple_500mhz_slow (at most 6 mVpp). The drawn wiring leaves the operating point unchanged to 0.1 mV and adds 7 % to the ripple. The regulator was not run extracted at tt or ff, nor in forcml's vreg bench with the clock path as its load.
