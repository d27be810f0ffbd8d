# Clock source breakpoints

## Failure
The lane, the block runs, bench pi and bench ripple fed the clock path from four pulse sources. Every corner of a pulse is a breakpoint, eight a nanosecond for the four lines, and ngspice cuts its step at each one and grows it again over several points. A 12 ns piece of the prbs_tt lane at tt (ngspice by hand on the signoff deck, extracted clock path, one thread) took 857 time points and 3,242 iterations, 110 s of transient analysis. Device evaluation takes nine tenths of that, so the run time follows the iterations.

An earlier trial for the ripple bench drew the same trapezoid with a B source. That removed the breakpoints but left corners that the step control cannot see, and the crossings moved by -1.7 to 4.1 ps against a 10 ps run (doc/ripple.md).

## Fix
bench/quadrature.spice makes each clock line the sum of the first, third and fifth harmonics of the trapezoid (133 ps edges, 600 mVppd), with the same phase and amplitude, through the same 50 ohm. The sum has no corners, so the step control follows it, and its edges are what a band-limited clock driver gives.

- The same 12 ns piece of the lane took 581 time points and 2,470 iterations, 82 s, a quarter less.
- The prbs_tt lane was kept at its 25 ps maximum step. At 40 ps the points fell by another fifth, but the sampler-input crossings moved by up to 3 ps and ck250 by 5 ps, so we did not take it.
- The block runs' interpolator deck took 155 CPU s at tt against 202 s in the last CI run, both on a loaded machine.
- Bench ripple at 500 MHz, tt, with the new sources read 7.543 ps at the bench's 30 ps step and 7.526 ps at 10 ps with default tolerances (`signoff sim signoff/forcml.toml ripple --corner tt --at ripple_hz=5e8`, extracted, and the same deck by hand). Every crossing of the two runs differed by the same 1.15 ps within 0.07 ps, so the displacement is unaffected.
- Bench pi at ss gave steps of 12.6 to 18.33 ps against 12.7 to 18.33 ps with the pulse sources (`signoff sim signoff/forcml.toml pi --corner ss`, extracted).
