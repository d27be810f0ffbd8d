# Drawing the clock regulator

The first runs of layout/vreg_clk.tcl met the problems below. Each was found by the kit's KLayout deck or by signoff's LVS on a copy of the cell with fewer decoupling rows, and each fix was then checked on the whole cell.

## MIM devices above the kit's largest

The schematic had C2 as one 80 by 80 um cmim, C6 as one 100 by 100 um cmim and later C3 as one 88 by 88 um cmim. The kit's deck allows at most 5625 um2 for one MIM device (MIM.g), and LVS compares area and perimeter after merging parallel capacitors, so neither could be drawn as several smaller plates. The schematic now draws each of them as several plates of the same total area (C2 at 40 by 40 um, C3 at 44 by 44 um, C6 at 50 by 50 um). The perimeter term (0.19 fF per um in the kit's generator) adds about 0.5 % to each.

## rhigh without nSD and EXTBlock

Magic writes an rhigh as POLYRES, pSD and SalBlock, without nSD and EXTBlock, so the cell's layout is the GDS after layout/rhigh_marks.py has added both. Our first version of that script grew the marks from the GatPoly shapes that touch POLYRES. Magic writes the resistor body on POLYRES alone and only the heads on GatPoly, so the marks covered the heads only. The deck then reported Rhi.a and Rhi.f at each end of the three resistors, and LVS found no EXTBlock over them. The script now takes the union of GatPoly and POLYRES, which is what the deck calls the resistor's poly, and both checks pass.

## Top metal 1 of a bottom plate beside a top plate

Each bottom plate that is not on vss rises to its branch on top metal 1 from a metal 5 tab over the plate's upper edge. The first riser began 0.9 um above the top metal 1 that the kit's generator puts over the top plate, which is closer than the 1.64 um of TM1.b. The riser now begins 1.7 um away, with its TopVia1 on a longer metal 5 tab.

## A vss drop beside the next plate

A bottom plate on vss drops to the nearest vss column on its left. When C1 came to sit 4 um right of C5, that column lay under C5's corner, and the drop's metal 5 ran 0.04 um from C5's bottom plate (M5.b). Each drop now takes the next column to its right, which always lies under its own plate.

## Two slips that LVS found

- The three amplifier rows were drawn at one gate length each, so M8 came out at 0.5 um instead of 0.26 um. Islands now take their own length, and the row's pitch follows each island.
- The via2 that lifts R3's vss head was drawn at the height of the sense jog of R2, which passes over it, so sense and vss were one net. Each head now has its own height.

## Merged netlist in the judging configuration

To shorten the regulator's bench, we first gave vreg_clk in signoff/clock_path.toml the merged netlist as its extracted netlist. `signoff extract` then wrote that netlist to build/extracted instead of Magic's, so `make layout` merged the merged netlist again ("14 fingers in 14 instances") and would no longer have followed a changed layout. The configuration now lets signoff extract the cell itself. Its bench then simulates every finger (11272 on the final layout), which took 80 s to 3.5 minutes of ngspice at ss instead of a few seconds. On the layout of that time both netlists gave the same figures.

## Via check too slow for the cell

layout/vias.py compared every merged via area with all cuts of its layer one at a time. On this cell, with about 25000 via areas, it had not finished after nine minutes. It now takes the areas that overlap no cut in one boolean per layer, which gives the same answer in 7 s, and tests/test_vias.py still passes.
