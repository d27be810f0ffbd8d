# Sign-change kick against its budget

## Failure
The block runs now measure the sign change with the lines sequenced as rx_pi_drive drives them (doc/block_runs.md, Sign change). At ss the data clock moved by 40.6 ps after si rose on the crossing from code 15 to 16 and by 26.6 ps after si fell on the way back, against the architecture's 3 ps. The falling clock edge moves early and the next rising edge late, so the clock's duty cycle is disturbed as well as its phase, and the displacement stays above 3 ps for about 3.3 ns (`signoff sim bench/blocks.toml blocks --corner ss`, schematic with the drawn clock path extracted).

The cause is the one in the note on axis sign changes: both slices hang on the same shaper lines, and the edge slice's crossbar dumps the charge of its idle axis on the lines that the data slice mixes. The 17 ps found earlier came from si switched alone at code 16. Here t16 moves 4 ns before si on the rising crossing, and the kick is larger.

## Fix
Each slice now has its own pair of shapers behind the shared receivers, so a crossbar only dumps charge on lines that its own idle axis mixes. On the clock rail the slice inputs are AC coupled, and their common mode and bias resistors were chosen so that the idle axis stays quiet (notes on the slice input common mode and on the sign-change charge). The sign decks of bench/blocks.tcl by hand, with clock_stages on an ideal 1.00 V vclk and the drawn cells extracted, gave 1.1 ps at ss, 1.0 ps at tt and 1.7 ps at ff. With the regulator and bias block of the tree (`signoff sim bench/blocks.toml blocks --corner ss`, vclk at 0.88 V) the kick was 1.4 ps at ss.

On the regulator and bias block as built, with vclk at 0.93 V at ss and 0.81 V at ff, the model bench's block runs give 2.9 ps at ss and 9.3 ps at ff, so the row is met at ss and open at ff (doc/notes/clock-rail-slice-bias.md).
