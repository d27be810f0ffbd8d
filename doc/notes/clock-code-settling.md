# Interpolator readings that depend on the dwell

The first code sweeps (bench pi by hand in ngspice, schematic, tt) gave steps that alternated between about 30 ps and -6 ps. The slice output passes two sampler drivers before ckd, and a reading taken 0.5 ns after a code change still saw part of the old phase. The t-line inverters were also too weak (a 0.3 um pull-down into the gate of an I steering switch), so a unit stayed shared between the axes for about half a nanosecond.

We made the inverters 2 um / 1 um and changed the sweep so that every reading is taken at a fixed delay of about 1.9 ns after its code change. The dwell is 2 ns plus one code step (15.6 ps), so a change always falls just after a data clock crossing. A later phase error then depends on the code no more than on the dwell, and the one step per dwell that crossed the window edge (24 ps at code 12 at tt) went away.

A code step is not free of transients. The slice output overshoots by about 12 ps in the first cycle after a change and settles in about 2 ns, because the pMOS sign switches and the pair gates form an RC with a time constant near 0.5 ns, and moving a unit changes the gate load on both axes.

With the wider crossbar and the 4u/1u sources of the third mismatch attempt, a code step settles faster. In single-step runs at tt (pi deck by hand, schematic) a change did not reach a data clock crossing 0.1 ns after it, left 2.7 ps at a crossing 0.89 ns after it and 0.24 ps at 1.11 ns. The sweep now reads each code 2.1 ns after its change, on the first crossing after the next change begins, and agrees with a sweep of 4 ns dwells within 0.20 ps at ss. Reading after one clock period instead was 2.7 to 3.1 ps short at the sign-change codes at ss, because a slow part of the settling builds up along a quadrant.
