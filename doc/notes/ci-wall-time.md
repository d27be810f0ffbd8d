# CI wall time

## Failure
The first CI run with the short-channel lane and the offset bench took 2466 s of wall time on 8 cores, against the 30 minutes planned, before the logic flow was even in it. signoff starts the benches in the order of the rows that use them, and the locked rows come before the project's own. The short lane was then a bench of its own whose rows are project rows, so it started 15 minutes into the run, behind the interpolator samples, the ripple runs and the model benches, and ended the spec check 13 minutes later. The logic flow, whose rows are locked but come last, would have started about as late and run for 15 to 22 minutes on two threads. The planted CTLE fault then reran the model bench at three corners, two at a time, for 9.4 minutes.

## Fix
- The lane bench trains and runs the short channel beside the long one at tt, both ngspice runs at once, so the short lane starts with the other lanes and shares their block runs. `make lane-short` runs it alone at ss and ff through bench/short.toml.
- `make check` starts the flow in the background before anything else, and the flow bench waits on the same lock (flock) before it reads the reports. The make recipe waits for the flow at the end, so its CPU time counts with the rest.
- The model bench runs its logic runs around the model (the short-channel eye, the three lock runs and the jitter tolerance search) side by side, which brings its logic part from about 2.4 to about 1.2 minutes.

With the first two changes the spec check took 1119 s and the whole run 1814 s (`bash .ci/run` on a clean clone, with other runs at nice 19 beside it), and 142 CPU minutes that left out the flow, whose background process make did not wait for. With all three and the wait, on a quiet machine, the spec check took 1170 s, the faults 420 s and the whole run 1735 s and 179 CPU minutes, the flow included.

## The regulated clock rail
With the clock regulator drawn, the run grew again. At commit 366a1f3 it took 2441 s and 242 CPU minutes, with the unit tests and both configurations already run side by side after the build. The regulator's 11,272 fingers pass through Magic in the build (about 3 minutes), through DRC (241 s) and LVS (154 s) in signoff/clock_path.toml, and through a Magic extraction for the cell match in every configuration and every planted fault that simulates it. The receiver's spec check also grew from 1115 to about 1400 s, because the lane now carries twelve clock buffers, 36 coupling networks and the regulator. Not fixed yet. The first step is the regulator's decoupling: 2,000 fingers four times wider would hold the same gate area, with a small rise in series resistance against about 0.3 mVpp of ripple at 500 MHz.
