# Setup lost between the clock tree and global routing

## Failure

With the stock margins the repair after the clock tree left the word logic's worst path at +0.05 ns, timed with placement parasitics. Global routing then read the same path at -0.15 ns at the slow corner. The global routing step with its repair took 3.7 minutes of wall time and 6.2 CPU minutes and still ended at -0.15 ns after the incremental reroute, with 7 setup violations.

## Cause

The placement estimate uses one wire resistance and capacitance for every net, while the global route puts almost all of rx_logic's wiring on Metal2 and Metal3 with their own values and its real lengths. On the step counter path of rx_cdr, about 30 cells long, the two estimates differed by about 0.6 ns.

## Fix

flow/post_cts.tcl repairs setup after the tree to a margin of 0.5 ns, and leaves the stock margin of 50 ps to the later steps. The repair after the tree reached +0.45 ns, global routing read -0.01 ns, and after detailed routing and extraction the worst setup slack is +0.627 ns at the slow corner (`make flow`, flow/report.py).
