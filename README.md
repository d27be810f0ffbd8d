# forcml

forcml is a 2.0 GBd NRZ receiver slice in IHP SG13G2 1.2 V CMOS, I/O-ring IP for an accelerator chip that links to its neighbours over a board trace or a short twinax cable. A pad pair feeds an rppd termination, a two-stage source-degenerated CML CTLE and a three-stage CML limiting amplifier with an offset loop. Half-rate CML master-slave samplers, clocked by a 64-code CML phase interpolator, take data and edge decisions. CML-to-CMOS converters and four 1:4 demultiplexers deliver 8 data and 8 edge bits at 250 MHz. The interpolator steers unequal unit currents, sized to the arctangent law, between I and Q pairs fed with shaped, near-sine clocks, so every code moves the sampling edge by about 15.6 ps.

```
 pad ─ rx_term ─ ctle (2x ctle_stage) ─ la (3x la_stage, offset_loop) ─┬─ sampler D0,D1 ─ cml2cmos ─ demux4 ─┐
       200 fF                                                          └─ sampler E0,E1 ─ cml2cmos ─ demux4 ─┤ d[7:0] e[7:0]
 ck_i, ck_q ─ clk_buf x2 (shaping) ─ pi_slice (data) ─ clk_buf x2 ─ samplers D, cml2cmos x2 ─ clkdiv4 ─ ck250 ┤
 1 GHz quad                        ─ pi_slice (edge) ─ clk_buf x2 ─ samplers E                              ▼
 bias (iref) ─ every tail      decap ─ vdd                                             rx_logic (rtl/)
```

## Results

Every figure below is from the last whole CI run (`bash .ci/run` on a clean clone), on schematic netlists (kit devices with junction areas and estimated wire loads) or on the model fitted from block runs at the same corner, as the view column says. Nothing is drawn or extracted yet. The run ended in SIGNOFF OPEN: every row that failed is on signoff/pending.

### Transistor lane

The lane bench trains rx_logic on the model of its own corner and then runs the whole transistor lane (long channel, supply aggressor on) at the CTLE setting and interpolator code that the logic found. prbs_tt runs the same lane at typical with the fixed code 12 (doc/lane_code.md).

| Figure | tt | ss | ff | Limit | Run, view |
|---|---|---|---|---|---|
| Setting and code found by rx_logic | long, 44 | long, 42 | long, 48 | | lane, RTL on the model |
| Horizontal margin, long and short setting | 27 and 5 codes | 26 and 8 codes | 26 and 0 codes | | lane, RTL on the model |
| PRBS7 bit errors | 0 | 0 | 0 | 0 | lane, schematic |
| PRBS7 bits compared | 144 | 136 | 144 | at least 127 | lane, schematic |
| Edge samples against equal data bits | 0 | 0 | 0 | 0 | lane, schematic |
| Eye at the sampler input | 1052 mVppd, 0.878 UI | 1066 mVppd, 0.864 UI | 1044 mVppd, 0.902 UI | 100 mVppd and 0.5 UI at ss | lane, schematic interpolator |
| Eye width from the model at the same code | 0.876 UI | 0.856 UI | 0.898 UI | | lane, model |
| Model against transistors, eye width | 0.2 % | 0.9 % | 0.4 % | at most 20 % | lane |
| Energy per bit, lane supply only | 30.2 pJ/bit | 26.7 pJ/bit | 34.7 pJ/bit | at most 45 at tt | lane, schematic |
| Mean pad differential | -1.8 mV | -0.5 mV | -1.7 mV | within 10 mV | lane, schematic |
| Die supply ripple | 29.8 mVpp | 30.0 mVpp | 29.0 mVpp | at most 60 mVpp | lane, schematic |
| prbs_tt at code 12: errors, bits, edge errors | 0, 144, 0 | | | 0, 127, 0 | prbs_tt, schematic |
| prbs_tt: energy, eye at the sampler input | 30.3 pJ/bit, 1052 mVppd, 0.878 UI | | | 45 pJ/bit | prbs_tt, schematic |

A short run proves no low error rate. Each lane run covers 168 bit times and compares 136 to 144 bits after alignment, and ngspice's devices are silent in transient, so these figures say only that those bits were right on transistors. The eye rows at ss are judged on the schematic interpolator until the clock path is drawn and extracted. Codes 44, 42 and 48 sample at the same phase of the bit as codes 12, 10 and 16, with D0 and D1 exchanged.

### Model and logic

| Figure | tt | ss | ff | Limit | Run, view |
|---|---|---|---|---|---|
| Short channel, short setting, eye width at 1e-12 | 0.824 UI | 0.838 UI | 0.808 UI | at least 0.6 UI | model |
| Long channel at the trained setting and locked codes, log10 of the error rate | -2262 | -2614 | -1752 | at most -12 | model, an estimate with 3 ps rms random jitter and 1 mV rms noise at the LA input |
| Slips and errors after lock at +300 and -300 ppm | 0 | 0 | 0 | 0 | model, RTL on Icarus |
| Bits checked after lock at +300 and -300 ppm | 200000 | 200000 | 200000 | at least 200000 | model, RTL on Icarus |
| Locked code dither at 0, +300 and -300 ppm | 2.0, 3.1, 3.0 codes pp | 2.2, 2.9, 3.4 codes pp | 2.0, 3.8, 3.7 codes pp | 4 codes planned | model, RTL on Icarus |
| Sinusoidal jitter tolerated at 2 MHz | 0.725 UIpp | 0.65 UIpp | 0.70 UIpp | at least 0.5 (stretch) | model, RTL on Icarus |
| Logic cases run, failures | 13, 0 | | | at least 12, 0 | logic, RTL on Icarus around the model (tests/cases/model_tt.json) |

The error rate comes from the model's statistical eye and is an estimate, not a count. It is so low because the long channel's worst-case eye at the LA input is about 210 mV against 1 mV rms of noise. The jitter tolerance is a lower bound, because the jitter runs from reset through training. In the same CI run the planted CTLE fault (switched degeneration capacitors a factor of ten small) raised the estimate to 1e-7.2 to 1e-2.7 over the three corners, and the planted CDR fault (early and late exchanged) failed all 13 logic cases, so signoff's faults check caught both.

### Blocks

| Figure | Value | Limit | Run, view |
|---|---|---|---|
| Termination, DC differential | 91.2 to 108.7 ohm | 85 to 115 ohm | term, tt ss ff, schematic |
| CTLE boost at 1 GHz, long and short setting | 15.2 dB and 2.9 dB | at least 12 dB, at most 4 dB, ss | ctle, ss, schematic |
| Interpolator steps | 12.3 to 19.0 ps, monotonic (ss, ff) | 1 to 25 ps, ss and ff | pi, ss ff, schematic |
| Interpolator steps with mismatch | 11.83 to 20.89 ps over 8 samples (tt) | 1 to 25 ps | pi, tt, 8 samples, schematic |
| Interpolator data clock swing at the samplers | 966, 629, 1010 mVpp (tt, ss, ff) | 0.5 Vppd planned | pi, tt ss ff, schematic |
| Bit order of the demultiplexers | 0 bits out of order | one order at every corner | demux, tt ss ff, schematic |
| Every other row of the specification | | | open, see signoff/pending |

Every block bench also ran once at four crossed corners (slow and cold, fast and hot at 1.14 V, and resistors and capacitors against the devices), outside CI, with `make crossed`, the pi and clk benches again after the clock path was resized. No row failed there. doc/crossed_corners.md has the table and signoff/pending the weakest figures.

## Set-up

On a machine with the tools of the workplace (ngspice 45, xschem, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`) and a python3:

```
make lane     # the transistor lane at typical: errors, bits, energy and the eye, and doc/eye_prbs_tt.png
make check    # unit tests, signoff run on every configuration in signoff/, then the open items
```

Both commands first run `make setup`, which installs the Python packages of requirements.txt (cocotb among them) into the python3 on the path, so nothing else needs to be installed by hand. `bash .ci/run` runs `make check`. The project needs the sign-off command `signoff`, which is installed on the machine and is not part of the project. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the open list, signoff/pending.

Other targets:

| Target | What it does |
|---|---|
| `make netlist` | xschem netlists of the leaf cells into build/netlist |
| `make channel`, `make channel-plot` | the channel subcircuits into build/channel, and doc/channel_loss.png |
| `make logic` | the logic bench's cases (rx_logic on Icarus around the model) |
| `make model-cases` | the block runs at tt and the model parameters fitted from them, tests/cases/model_tt.json |
| `make crossed` | every block bench at the four crossed corners, into doc/crossed_corners.md (not part of CI) |
| `make code-sweep` | the lane at a coarse set of interpolator codes (not part of CI) |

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

rx_logic takes d0 to d7, e0 to e7 and ck250 in this order and drives t1 to t16, si, sq and long. Its ports, registers, sequencer and loop filter are in doc/logic.md.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, hand-written schematics, and the Tcl script that netlists them |
| spice/ | the SPICE levels above them: ctle, la, sampler, clock_path, rx_lane |
| bench/ | ngspice benches, the lane testbench, the PRBS stimulus, the block runs and lane driver (Tcl) and the lane measurement code |
| rtl/ | rx_logic in SystemVerilog, one module a file (doc/logic.md) |
| verif/ | the cocotb bench of rx_logic around the model, and its command line |
| model/ | the Python link model: superposition, fitted LA, peak distortion, statistical eye and the per-word link (doc/model.md) |
| channel/ | the channel generator |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design notes, the design review, plots |
| tests/ | unit tests of the measurement code, the model, the block runs, the channel and the pad mean; tests/cases holds the committed model parameters and tests/faults the planted faults |

## Packages

The Python packages are pinned in requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest, cocotb); all of them are served as named, so nothing was substituted.

## CI

The last whole run of `bash .ci/run`, on a clean clone with an empty HOME on an 8-core machine, ended in SIGNOFF OPEN (every failure is on the open list) after 1333 s of wall time and 117 CPU minutes (6944 s user, 56 s system). The transistor lane runs (prbs_tt and the lane bench at three corners) are the longest, at about 13 to 15 CPU minutes each with KLU. The block runs cost about 4 CPU minutes a corner in each of the model and lane benches, and the interpolator bench about 3.5 CPU minutes a run over 11 runs. On a 2-core machine the same run should take about an hour. .ci/run prints its wall and CPU time at the end.
