# Lane run time

The first transistor lane took more than 15 CPU minutes for 140 ns and was stopped. A profile of short runs showed why: the four flop-based demux4 cells held about 2,000 of the lane's 2,900 PSP devices, and every device is evaluated at every Newton iteration, so they cost two thirds of the load time whether they switch or not. The 5 ps maximum step also forced about 4.4 ps steps everywhere.

We made three changes.

- demux4 now uses dfrbpq_1 flops and latches for the holding register (376 transistors instead of 492), see the note on the lean demultiplexer.
- The maximum step is 25 ps. A comparison of 8 ns runs at 5 and 20 ps showed the data clock crossings within 0.5 ps and the sampler input within 16 mV at its edges (1.6 mV rms), against a 1 V eye.
- The run stops at 84 ns, which leaves at least 16 whole words (128 bits) after the first two, whatever phase the divider starts in, against the 127 bits that the bench must compare.

The lane then ran 128 bits in 13.9 CPU minutes at typical (signoff sim, 80 ns at 20 ps), and 144 bits in 13.0 CPU minutes at 84 ns and 25 ps. With eight other benches on the machine, as in CI, the same run takes about 20 CPU minutes, so the 15 minutes planned for one ngspice run are met only on a quiet machine. The next step is fewer devices in pi_slice, whose per-unit pairs and inverters hold about 300 of the lane's 2,400 devices.

## KLU

A 12 ns piece of the lane at typical (ngspice by hand, schematic, one thread each, run side by side on a loaded machine) took 218 CPU seconds with ngspice's default sparse solver, of which 73 s were matrix factoring, and 120 CPU seconds with `.option klu`, of which 4.6 s were factoring. Both runs took 853 time points and about 3,180 iterations, so the rest is device evaluation. A larger relative tolerance (2e-3), a larger truncation tolerance (20) and Gear integration saved nothing. signoff/forcml.toml now sets KLU for every simulation, because no bench runs .noise, which KLU breaks. The whole prbs_tt run at typical with KLU gave the same figures as before (0 errors in 144 bits, 1062 mV and 0.88 UI at the sampler input) in 13.5 CPU minutes on a machine busy with other runs.

KLU reports a singular matrix at the first operating point of the clock path, where the tail nodes of the units that carry no current float, and recovers by gmin stepping. The block runs therefore count a singular matrix as a failure only when the run stops.
