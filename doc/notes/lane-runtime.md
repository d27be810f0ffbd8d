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

## Dynamic demultiplexer

The standard-cell demux4 and clkdiv4 were replaced by dynamic cells drawn from kit transistors (see the note on the dynamic demultiplexer). demux4 went from 376 to 78 MOS devices and clkdiv4 from 108 to 46, so the lane went from 2,194 to 940.

We took the lane deck of a `signoff sim signoff/forcml.toml lane --corner ss` run (long channel, code 43, as trained on the model, schematic with the extracted clock path) and reran it by hand with `ngspice -b lane.sp`, one thread, with `rusage all` after the run, once as it was and once with the new cells. Both ran on the same machine while other simulations were running on it. The only differences between the two decks are the demux4 and clkdiv4 subcircuits and the DEMULTIPLEXER section of rx_lane. Bits were counted with bench/prbs_post.py on each run folder.

| Lane at ss, schematic | MOS devices | CPU seconds | Iterations (operating point, transient) | Time points | CPU seconds a bit | Errors, bits, edge errors |
|---|---|---|---|---|---|---|
| Standard-cell demux4 and clkdiv4 | 2,194 | 555 | 224 and 17,726 | 4,140 | 3.86 | 0, 144, 0 |
| Dynamic demux4 and clkdiv4 | 940 | 287 | 2,908 and 17,006 | 4,140 | 1.99 | 0, 144, 0 |

The time points are the same, because the 25 ps step limit and the breakpoints set them. Both lanes spend nine tenths of their time in device evaluation. The operating point is now the expensive part of the new lane. The dynamic nodes float at t = 0, and gmin stepping took 2,908 iterations (about 52 CPU seconds) against 224 (about 7 s) before. In two earlier runs of the new cells, gmin and source stepping failed outright and ngspice fell back to its transient operating point at a similar cost. The transient alone costs 233 s, or 1.62 CPU seconds a bit, so an operating point that converged as before would bring the lane to about 1.67 s a bit. The energy per bit moved from 26.95 to 26.52 pJ. After the dynamic demultiplexer, the largest groups are the two pi_slice (169 MOS devices each) and the six cml2cmos (18 each).

## Operating point and step

Two changes of the run deck (bench/lane_run.spice) took the rest. Both were tried on the same ss deck with the dynamic cells, by hand with one thread, while one other simulation ran on the machine.

- The floating dynamic nodes made KLU find the matrix singular at the operating point. With `.option rshunt=1e9` (1 Gohm from every node to ground) the operating point converged in 228 iterations and 7 s, against 3,795 iterations and 42 s without it (operating point alone). The shunt leaks at most about 1.2 nA at 1.2 V, which moves a 1 fF dynamic node by about 4 mV over its longest hold of 3.5 ns.
- A maximum step of 40 ps in place of 25 ps cut the time points from 4,140 to 3,094 and the transient iterations from 16,990 to 14,315.

| Lane at ss, dynamic demultiplexer | CPU seconds | Time points | CPU seconds a bit | Errors, bits, edge errors | Eye at the sampler input | CTLE eye height |
|---|---|---|---|---|---|---|
| 25 ps step, shunt | 281 | 4,140 | 1.95 | 0, 144, 0 | 1069.4 mV, 0.866 UI | 264.4 mV |
| 40 ps step, shunt | 247 | 3,094 | 1.72 | 0, 144, 0 | 1068.7 mV, 0.864 UI | 264.2 mV |
| 50 ps step, shunt | 240 | 2,841 | 1.67 | 0, 144, 0 | 1068.6 mV, 0.860 UI | 264.1 mV |

The 40 ps step moves the eye width by 1 ps and the CTLE eye height by 0.1 %, and the lane decks now use it. A 50 ps step saved only 7 s more and moved the width by 3 ps. The CPU seconds a bit here are those of a quiet machine; under the load of a whole CI run the same deck costs more, and the README's CI section gives the figure that the lane bench measured there.

## Replay of the code trace

The lane bench now drives the interpolator from rx_logic's own trace. Its first version clocked an XSPICE d_state from ck250 through an adc_bridge, and the lane at tt then took 490 CPU seconds for 144 bits (3.4 s a bit) in 6,774 time points, against 3,094 for the same deck with fixed lines. Short runs of the tt deck to 20 ns found the cause: with the fixed-code sources the run took 713 time points, and an adc_bridge on ck250 whose output drove nothing raised it to 1,523, with no step above 29 ps. Neither the bridge's delay (1 or 200 ps), its thresholds nor the print step changed that. The bench now finds the ck250 edges with a 10 ns run of the same deck and replays the lines from PWL sources (doc/lane_code.md), and the CPU time of that clock run counts in the lane's CPU seconds a bit.

## In CI

In the whole CI run at commit e017079 (`bash .ci/run` on a clean clone, 8 cores, the other benches running beside it) the lane bench printed 1.86, 1.62 and 2.18 CPU seconds a compared bit at tt, ss and ff (cpu_s_per_bit, 144 bits each, the clock run of 27 to 37 CPU s included), and its wall time fell from 1066 to 1214 s a corner to 550 to 689 s. The confirming run at commit 4b6820e printed 1.73, 1.41 and 2.01 CPU seconds a bit.
