# edge_errors at ss

The row holds the edge samples that disagree with two equal data bits around them to 0 at every corner, on the transistor lane at the code that rx_logic found on the model. On the first clock path the lane at tt and ff met it. At ss the data bits were all right and the eye at the sampler input was 1061 mV and 0.87 UI wide, but some edge samples between two equal data bits came out wrong. The resized clock path of attempt 4 meets it.

| Attempt | Design | Run | Edge errors at ss | Result |
|---|---|---|---|---|
| 0 | first clock path, one clk_buf for each driver stage | bench lane, signoff sim, ss, schematic, code 19 | 7 in 136 bits | missed |
| 1 | as 0, last driver of each clock two clk_buf in parallel (half the load, twice the current) | bench lane, signoff sim, ss, schematic, code 19 | 1 in 136 bits | missed |
| 2 | as 0, both driver stages two clk_buf in parallel | bench lane, signoff sim, ss, schematic, code 18 | 8 in 128 bits | missed |
| 3 | as 0, first driver stage two and last stage three clk_buf in parallel | bench lane, signoff sim, ss, schematic, code 18 | 7 in 136 bits | missed |
| 4 | the clock path resized for matching (clk_buf input pair 96u/0.26u with 49 ohm degeneration, wider crossbar in pi_slice), one clk_buf for each driver stage, 629 mVpp of data clock at ss | bench lane in the CI run, ss, schematic, code 42 | 0 in 136 bits | met |

Attempts 1 to 3 were made on copies of the project with the bias cell's clock reference raised to one unit for each clk_buf, and none of them was kept. The stronger drivers raised the data clock at the sampler pins at ss from 299 to 386 mVpp to 336 to 430 mVpp (attempt 1, block runs at ss), but the count follows the trained code more than the swing.

The wrong edge bits are spread over both edge samplers, and each takes the value of a neighbouring bit at a transition. The block runs at ss show why. With the small clock swing at ss the slave latch does not hold fully, so a sampler output starts to move toward its next value up to 163 ps before its own clock crossing, by an amount that depends on the code. Each edge demultiplexer samples its stream three quarters of a clock cycle after the edge sampler's clock, late in that hold phase, while the data demultiplexers sample half a cycle after and see the leak much less. Attempt 4 came from the clock path's resizing for matching (doc/attempts/pi_max_step_mismatch.md, attempt 3), which raised the data clock at ss to 629 mVpp because the longer clk_buf input pair and the smaller degeneration give the drivers more gain. The block runs at ss then give a clock-to-output delay of 86 to 94 ps for every code (bench/blocks.tcl through `signoff sim bench/blocks.toml blocks --corner ss`, schematic), so the slaves hold, and the lane at ss has no edge error.
