# forcml

forcml is a 2.0 GBd NRZ receiver slice in IHP SG13G2 1.2 V CMOS, I/O-ring IP for an accelerator chip that links to its neighbours over a board trace or a short twinax cable. A pad pair feeds an rppd termination, a two-stage source-degenerated CML CTLE and a three-stage CML limiting amplifier with an offset loop. Half-rate CML master-slave samplers, clocked by a 64-code CML phase interpolator, take data and edge decisions. CML-to-CMOS converters and four 1:4 demultiplexers deliver 8 data and 8 edge bits at 250 MHz. The interpolator steers unequal unit currents, sized to the arctangent law, between I and Q pairs fed with shaped, near-sine clocks, so every code moves the sampling edge by about 15.6 ps.

```
 pad ─ rx_term ─ ctle (2x ctle_stage) ─ la (3x la_stage, offset_loop) ─┬─ sampler D0,D1 ─ cml2cmos ─ demux4 ─┐
       200 fF                                                          └─ sampler E0,E1 ─ cml2cmos ─ demux4 ─┤ d[7:0] e[7:0]
 ck_i, ck_q ─ clk_buf x2 (shaping) ─ pi_slice (data) ─ clk_buf x2 ─ samplers D, cml2cmos x2 ─ clkdiv4 ─ ck250 ┤
 1 GHz quad                        ─ pi_slice (edge) ─ clk_buf x2 ─ samplers E                              ▼
 bias (iref) ─ every tail      decap ─ vdd                                             rx_logic (not built yet)
```

## Results

Every figure below is from ngspice on the schematic netlists (kit devices with junction areas and estimated wire loads), in the last whole CI run (`make check`, bench and corner named in the table). Nothing is drawn or extracted yet, and no figure comes from the model, which is not built yet.

| Figure | Value | Limit | Run | Status |
|---|---|---|---|---|
| PRBS7 bit errors, long channel, aggressor on, typical | 0 | 0 | prbs_tt, tt | met |
| PRBS7 bits compared | 144 | at least 127 | prbs_tt, tt | met |
| Edge samples against equal data bits | 0 | 0 | prbs_tt, tt | met |
| Energy per bit, lane supply only | 29.7 pJ/bit | at most 45 pJ/bit | prbs_tt, tt | met |
| Eye at the sampler input | 1062 mVppd, 0.88 UI (tt) | at least 100 mVppd, 0.5 UI at ss | prbs_tt, tt | ss not run yet |
| Mean pad differential | -1.4 mV | within 10 mV | prbs_tt, tt | met |
| Die supply ripple | 29.7 mVpp | at most 60 mVpp | prbs_tt, tt | met |
| Termination, DC differential | 91.2 to 108.7 ohm | 85 to 115 ohm | term, tt ss ff | met |
| CTLE boost at 1 GHz, long and short | 15.2 dB and 2.9 dB | at least 12 dB, at most 4 dB, ss | ctle, ss | met |
| Interpolator steps | 13.7 to 19.5 ps, monotonic (ss, ff); 25.44 ps in 1 of 8 mismatch samples (tt) | 1 to 25 ps, ss and ff | pi, ss ff, and tt with 8 mismatch samples | met at ss and ff; the mismatch row is open |
| Bit order of the demultiplexers | 0 bits out of order | one order at every corner | demux, tt ss ff | met |
| Interpolator data clock swing | 518, 332, 695 mVpp | 0.5 Vppd planned | pi, tt ss ff | short at ss |
| Every other row of the specification | | | | open, see signoff/pending |

A short run proves no low error rate. The lane bench runs 84 ns (168 bit times) and compares 144 bits after alignment, and ngspice's devices are silent in transient, so the result says only that these 144 bits were right on transistors at typical, with the supply aggressor running. The interpolator code is fixed at 16 (doc/lane_code.md says how it was chosen). The lane run costs about 13 to 20 CPU minutes depending on the load of the machine, against the 15 minutes the plan allows for one ngspice run.

## Set-up

On a fresh machine with the tools of the workplace (ngspice 45, xschem, the IHP SG13G2 kit under `$PDK_ROOT`):

```
make lane     # the transistor lane at typical: errors, bits, energy and the eye, and doc/eye_prbs_tt.png
make check    # unit tests, signoff run on every configuration in signoff/, then the open items
```

`bash .ci/run` installs the Python packages of requirements.txt and runs `make check`. The project needs the sign-off command `signoff`, which is installed on the machine and is not part of the project. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the open list, signoff/pending.

Other targets: `make netlist` (xschem netlists of the leaf cells into build/netlist), `make channel` (the channel subcircuits into build/channel), `make channel-plot` (doc/channel_loss.png) and `make code-sweep` (the lane at a coarse set of interpolator codes, not part of CI).

## Ports of rx_lane

| Port | Direction | Description |
|---|---|---|
| padp, padn | in | pad pair, AC coupled on the board, 100 ohm to the internal common mode |
| ckip, ckin, ckqp, ckqn | in | quadrature 1 GHz clocks, about 600 mVppd around 0.9 V |
| iref | in | 50 uA reference current |
| rst_n | in | asynchronous reset of divider and demultiplexers, active low |
| long | in | CTLE setting: high selects the long channel (more boost) |
| t1 .. t16 | in | interpolator steering lines: t_k high steers unit k to the Q pair |
| si, sq | in | interpolator sign lines: invert the I or the Q axis |
| d0 .. d7 | out | data bits: d0 to d3 from sampler D0, d4 to d7 from D1 |
| e0 .. e7 | out | edge bits: e0 to e3 from sampler E0, e4 to e7 from E1 |
| ck250 | out | 250 MHz word clock, rising at the start of each word |
| vdd, vss | supply | 1.2 V and ground |

The outputs change just after ck250 rises and are held for 4 ns. The bit order is the same at every corner. In time order, the data bits of one word are d0, d4, d1, d5, d2, d6, d3, d7 (d0 earliest). Each edge bit lies between two data bits: e0 between d0 and d4, e5 between d4 and d1, e1 between d1 and d5, e6, e2, e7 and e3 likewise, and e4 lies between the previous word's d7 and this word's d0.

Interpolator code c (0 to 63, one 1 GHz cycle) is decoded as quadrant q = c / 16 and position j = c mod 16: t1 to tn are high with n = j in quadrants 0 and 2 and n = 16 - j in quadrants 1 and 3; si is high in quadrants 1 and 2, and sq in quadrants 2 and 3.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, hand-written schematics, and the Tcl script that netlists them |
| spice/ | the SPICE levels above them: ctle, la, sampler, clock_path, rx_lane |
| bench/ | ngspice benches, the PRBS stimulus and the lane measurement code |
| channel/ | the channel generator |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design notes, the design review, plots |
| tests/ | unit tests of the measurement code, the channel and the pad mean |

## Packages

The Python packages are pinned in requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest); all of them are served as named, so nothing was substituted.

## CI

The last three whole runs of `bash .ci/run`, each on a clean clone with an empty HOME on an 8-core machine, ended in SIGNOFF OPEN (every failure is on the open list) after 1201 to 1315 s of wall time and 92 to 103 CPU minutes. The lane bench is the longest single run, at about 20 CPU minutes while it shares the machine with the other benches. On a 2-core machine the same run should take roughly an hour.
