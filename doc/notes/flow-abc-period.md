# ABC mapped for a zero period

## Failure

The first synthesis run mapped rx_logic with `abc -D 0`, so ABC traded area for speed on every path whatever its slack.

## Cause

ORFS reads the period for ABC from the SDC with a pattern that takes the first line `set clk_period N` or the word after `-period`. Our SDC gave the period through a Tcl variable of another name, so the pattern took the text `$period` and the period became 0.

## Fix

The SDC sets `clk_period` first and uses it in create_clock, and synthesis now runs with `abc -D 4000`. For rx_logic the netlist came out the same (4647 cells, 64433 um2), because the word logic's longest paths miss 4 ns either way, but the period now reaches ABC as intended.
