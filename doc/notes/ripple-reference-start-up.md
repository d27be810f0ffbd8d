# Ripple reference during the clock path's start-up

## Failure
With the clock stages on vclk, bench ripple stopped at ss and ff at 10 and 100 MHz with "the reference data rising clock has a period 0.47 ps away from 1 ns after the settling time". The reference ran to 20.5 ns and was carried on at the source's period, which needs it settled by 8 ns. The slice inputs are now biased through 2 kohm behind their coupling caps, and once the clock starts, those networks and the slower rhigh ones charge. The duty cycle drifts by up to 1.4 ps a cycle at 10 ns, 0.5 ps at 20 ns and 0.1 ps at 40 ns (ss), in opposite directions on the rising and falling edges (vreg_clk and the reference at an earlier sizing, on their schematics). Carried on from 20.5 ns, such a reference would have read 5.47 ps at ss and 10 MHz against 0.54 ps from a reference over the whole window.

## Fix
The reference now runs 40.5 ns past the settling time (48.5 ns) at 10 MHz and to the end of the ripple runs at 100 and 500 MHz. The ripple runs share the start-up with it, so the start-up cancels. Only the last 10 crossings of a reference that is carried on must keep the period within 0.3 ps, and what still drifts after it ends counts against the ripple runs. At ss the 10 MHz figure is 0.71 ps, 0.17 ps above the reference over the whole window, and a 40 ns settling time moved the 100 and 500 MHz figures by under 0.02 ps. The longer reference costs about 40 CPU s a corner.
