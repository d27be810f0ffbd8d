# forcml

forcml is a 2.0 GBd NRZ receiver slice in IHP SG13G2 1.2 V CMOS, I/O-ring IP for an accelerator chip that links to its neighbours over a board trace or a short twinax cable. A pad pair feeds an rppd termination, a two-stage source-degenerated CML CTLE and a three-stage CML limiting amplifier with an offset loop. Half-rate CML master-slave samplers, clocked by a 64-code CML phase interpolator, take data and edge decisions. CML-to-CMOS converters and four 1:4 demultiplexers deliver 8 data and 8 edge bits at 250 MHz. The interpolator steers unequal unit currents, sized to the arctangent law, between I and Q pairs fed with shaped, near-sine clocks, so every code moves the sampling edge by about 15.6 ps. The whole clock path (receivers, a shaper pair for each interpolator slice, the slices and the sampler drivers) runs on vclk, a rail that vreg_clk regulates from vdd, so supply ripple no longer moves its load common modes. Its stages are AC coupled to ground-referenced biases, and the samplers and converters stay on vdd.

```
 pad ─ rx_term ─ ctle (2x ctle_stage) ─ la (3x la_stage, offset_loop) ─┬─ sampler D0,D1 ─ cml2cmos ─ demux4 ─┐
       200 fF                                                          └─ sampler E0,E1 ─ cml2cmos ─ demux4 ─┤ d[7:0] e[7:0]
 ck_i, ck_q ─ clk_buf x2 ─ clk_buf x2 (shaping) ─ pi_slice (data) ─ clk_buf x3 ─ samplers D, cml2cmos x2 ─ clkdiv4 ─ ck250 ┤
 1 GHz quad  (receivers) ─ clk_buf x2 (shaping) ─ pi_slice (edge) ─ clk_buf x3 ─ samplers E                              ▼
 vreg_clk ─ vclk (every clock stage)   bias (iref, vref) ─ every tail   decap ─ vdd                        rx_logic (rtl/)
```

## Results

Every figure below is from the whole CI run (`bash .ci/run` on a clean clone) at commit e017079, as the view column says: on schematic netlists (kit devices with junction areas and estimated wire loads), with the interpolator slices and clock buffers extracted from their Magic layouts (capacitance only, doc/layout.md) wherever the clock path takes part, on the model fitted from block runs at the same corner, or on rx_logic's RTL around that model. Rows that name `make lane`, `make lane-quiet`, `make lane-short` or `make lane-sign` come from those targets, run outside CI on the same commit, as the rows say. The run ended in SIGNOFF PASS for the drawn cells alone (signoff/clock_path.toml) and SIGNOFF OPEN for the receiver (signoff/forcml.toml), with 51 of 73 rows met. Every row that failed is on signoff/pending with its reason: clock_ripple at ss (three recorded attempts), latch_swing at ff and c2c_current at every corner (design findings that now have rows), sign_change_kick at ss and ff (measured now, its fix belongs to the clock rail), and the 18 transmitter and link rows, whose parts are not built yet. doc/datasheet.rst gathers the same run into a datasheet, with both channel budgets, the supply sensitivity and the energy by block.

### Transistor lane

The lane bench trains rx_logic on the model of its own corner and then runs the whole transistor lane (long channel, supply aggressor on) at the CTLE setting that the logic found, with the interpolator driven by the steering and sign lines that rx_logic produced after lock in that training, one ck250 cycle at a time (doc/lane_code.md). At tt it trains and runs the short channel beside the long one, and its long-channel run gives the typical-corner PRBS and energy rows. The fixed-code lane at typical (bench prbs_tt, code 12) runs outside CI under `make lane` from bench/prbs_tt.toml.

| Figure | tt | ss | ff | Limit | Run, view |
|---|---|---|---|---|---|
| Setting and code found by rx_logic | long, 46 | long, 43 | long, 18 | | lane, RTL on the model |
| Codes applied from rx_logic's trace, 21 ck250 cycles | 46 | 43 | 18 for 14 cycles, then 17 | | lane, checked cycle by cycle against the trace |
| PRBS7 bit errors | 0 | 0 | 0 | 0 | lane, schematic, extracted clock path |
| PRBS7 bits compared | 144 | 144 | 144 | at least 127 | lane, schematic, extracted clock path |
| Edge samples against equal data bits | 0 | 0 | 0 | 0 | lane, schematic, extracted clock path |
| Eye at the sampler input | 1054 mVppd, 0.880 UI | 1069 mVppd, 0.864 UI | 1040 mVppd, 0.902 UI | 100 mVppd and 0.5 UI at ss | lane, schematic, extracted clock path |
| Eye width from the model | 0.876 UI | 0.856 UI | 0.898 UI | | lane, model |
| Model against transistors, eye width | 0.5 % | 0.9 % | 0.4 % | at most 20 % | lane |
| Eye height at the CTLE output, transistors and model | 239.2 and 241.5 mV | 264.2 and 268.6 mV | 215.8 and 221.3 mV | | lane, schematic; model at the same bits |
| Model against transistors, CTLE eye height | 1.0 % | 1.7 % | 2.6 % | at most 20 % | lane |
| Eye centre at the CTLE output, model against transistors | 3.0 ps | 3.5 ps | 3.0 ps | at most 30 ps | lane |
| Energy per bit, lane supply only | 30.0 pJ/bit | 26.6 pJ/bit | 34.3 pJ/bit | at most 45 at tt | lane, schematic, extracted clock path |
| Mean pad differential | -1.8 mV | -0.5 mV | -1.3 mV | within 10 mV, every corner | lane, schematic |
| Die supply ripple | 27.7 mVpp | 28.9 mVpp | 25.8 mVpp | at most 60 mVpp, every corner | lane, schematic, extracted clock path |
| CPU seconds a compared bit, clock run included | 1.86 and 1.73 | 1.62 and 1.41 | 2.18 and 2.01 | about 2, the architecture's plan | lane, under the load of the CI runs at e017079 and 4b6820e |
| Short channel: setting and code, errors, bits, edge errors | short, 24; 0, 144, 0 | short, 51; 0, 144, 0 | short, 29; 0, 144, 0 | short setting; 0, 127, 0 at tt | lane, schematic, extracted clock path; ss and ff from `make lane-short` on e017079 |
| Short channel: eye at the sampler input, model's eye width, CTLE eye height error | 1028 mVppd, 0.942 UI; 0.950 UI; 6.5 % | 1052 mVppd, 0.948 UI; 0.958 UI; 0.8 % | 1018 mVppd, 0.938 UI; 0.942 UI; 1.9 % | | as above, and model |
| Code walked across a quadrant boundary once a word: codes, errors, bits, edge errors | 47 and 48; 0, 144, 0 | 47 and 48; 8, 144, 0 | 15 and 16; 0, 144, 0 | none, recorded | `make lane-sign` on e017079, schematic, extracted clock path (doc/lane_code.md) |
| prbs_tt at code 12: errors, bits, edge errors | 0, 144, 0 | | | | `make lane` on e017079, schematic, extracted clock path |
| prbs_tt: energy, eye at the sampler input | 30.0 pJ/bit, 1052 mVppd, 0.882 UI | | | | `make lane` on e017079, schematic, extracted clock path |
| prbs_tt with the aggressor off: errors, eye, die ripple | 0 of 144, 1062 mVppd, 0.882 UI, 3.1 mVpp | | | | `make lane-quiet` on e017079, schematic, extracted clock path |

A short run proves no low error rate. Each lane run covers 168 bit times and compares 144 bits after alignment, and ngspice's devices are silent in transient, so these figures say only that those bits were right on transistors. The eye rows at ss are judged with the extracted interpolator, as the specification asks. Codes 46 and 43 sample at the same phase of the bit as codes 14 and 11, with D0 and D1 exchanged. The limiting amplifier and CTLE stay linear enough at the short channel's nearly full swing: the model, which takes both from their small- and large-signal block runs, gives the short channel's eye width within 1.1 % of the transistors' at every corner.

### Model and logic

| Figure | tt | ss | ff | Limit | Run, view |
|---|---|---|---|---|---|
| Short channel, short setting, eye width at 1e-12 | 0.822 UI | 0.838 UI | 0.808 UI | at least 0.6 UI | model |
| Long channel at the trained setting and codes locked at 0 ppm, log10 of the error rate | -545 | -477 | -470 | at most -12 | model, an estimate with 3 ps rms random jitter and 1 mV rms noise at the LA input, full Gaussian tails, and the bounded items of the timing budget |
| Timing margin of those codes at 1e-12, worse side, bounded items taken | 137.7 ps | 126.7 ps | 129.0 ps | | model |
| Supply item: clock and data shifts from vdd - 30 mV to vdd + 30 mV, and their difference | -6.9, -3.8; 3.1 ps | -9.5, -7.2; 2.3 ps | -4.7, -3.0; 1.7 ps | 8 ps allocated | model bench's block runs, schematic, extracted clock path |
| Sign-change kick of the data clock | 36.1 ps | 40.6 ps | 43.5 ps | at most 3 ps at ss and ff, missed | model bench's block runs, schematic, extracted clock path (doc/notes/clock-sign-kick-budget.md) |
| Timing budget: measured, allocated, margin against the peak-distortion eye | 102.0, 64.4; 232.6 ps | 103.7, 64.6; 218.7 ps | 120.9, 66.3; 219.8 ps | | model (doc/model.md, Budget) |
| Slips and errors after lock at +300 and -300 ppm | 0 | 0 | 0 | 0 | model, RTL on Icarus |
| Bits checked after lock at +300 and -300 ppm | 200000 | 200000 | 200000 | at least 200000 | model, RTL on Icarus |
| Locked code dither, worse of +300 and -300 ppm | 2.27 codes pp | 2.06 codes pp | 3.01 codes pp | at most 4 | model, RTL on Icarus |
| Sinusoidal jitter tolerated at 1, 2 and 10 MHz | 1.0, 0.575, 0.47 UIpp | 1.0, 0.575, 0.435 UIpp | 1.0, 0.6275, 0.435 UIpp | at least 1.0 and 0.4 at 1 and 10 MHz, 0.5 at 2 MHz (stretch) | model, RTL on Icarus |
| Logic cases run, failures | 33, 0 | | | at least 12, 0 | logic, RTL on Icarus around the model (tests/cases/model_tt.json) |
| rx_logic through the OpenROAD flow: route violations, worst setup and hold slack, unconstrained endpoints | 0, 0.574 ns, 0.096 ns, 0 | | | 0, 0, 0, 0 | flow, slow and fast Liberty with a 5 % derate (doc/flow.md) |

The model of each corner is fitted from block runs on the extracted clock path. The error rate comes from the model's statistical eye, whose random jitter keeps its full Gaussian tails, and is an estimate, not a count. Each locked code's rate is read with the bounded items of the timing budget moving its phase by half their sum either way, and the worse side kept. The rate is set by the jitter's tail past the edge of the 1e-12 eye, about 130 ps or 40 sigma away, which the timing margin says in picoseconds. The block runs now measure the supply item (static runs of the clock and data paths at vdd - 30 mV and vdd + 30 mV) and the sign-change kick (a clock-path run with one sign change as rx_pi_drive sequences it, against the same run without it). The dither comes from the worse of the RTL's runs at +300 and -300 ppm and the quantisation from the corner's code table, while the latch offset (the specification's 10 mV) and the interpolator mismatch (its 25 ps step less the table's largest) are applied as allocations, named so in the budget table (doc/model.md, Budget). The kick of 36 to 44 ps is the largest item after the dither, and it took 30 to 40 ps off the margins of the run at 702307a, which used the 8 and 3 ps allocations. The jitter tolerance is measured on the locked loop: the largest sinusoidal jitter for which rx_logic's sampling phase, with the same bounded items, stays inside the model's 1e-12 horizontal eye (doc/model.md). At 1 MHz every corner reads 1.0 UIpp, the limit, and the search's next step above it failed, so the row holds with the kick in the budget but with no step of room. `make jtol-sweep` gives the curve from 0.1 to 20 MHz on the measured budget (doc/jtol.png), 0.40 to 0.47 UIpp above 5 MHz. The dither and the 1 MHz row were met together by the CDR's proportional path on the count of early over late edges, with 2 word clocks of latency (doc/logic.md, CDR gain and latency). With one signed vote a word the same bench read 4.2 to 4.6 codes and 0.92 to 1.00 UIpp.

rx_logic now declares lock only with a live phase detector, drops it on the rate of bad words (or on the phase detector alone with user data), tracks for 1024 words after a loss and then retrains, again and again after a pause, and holds the code in every waiting state. Each of the 20 new logic cases failed on the RTL before this change except data_stuck_live_edges and prbs7_generator, as doc/logic.md records. In the same CI run the planted CTLE fault (switched degeneration capacitors a factor of ten small) raised the error rate estimate to 1e-3.35 to 1e-2.48 over the three corners, the planted CDR fault (early and late edges exchanged) failed all 33 logic cases, the planted interpolator fault (the I sign crossbar's gates exchanged in the schematic and the layout) made the smallest step -21.55 ps at ss and -29.6 ps at ff, and the planted layout fault (one unit's tail via left out of the interpolator) failed LVS, so signoff's faults checks caught all four. A fifth planted bug, the sign lines moved on the same edge as the steering lines, is applied by tests/test_logic_monitor.py, and the logic bench's monitor fails it.

### Clock path

| Figure | tt | ss | ff | Limit | Run, view |
|---|---|---|---|---|---|
| Interpolator steps, smallest to largest | | 12.6 to 18.3 ps | 12.9 to 18.7 ps | 1 to 25 ps, ss and ff | pi, extracted |
| Interpolator steps with mismatch, 8 samples | 11.6 to 20.0 ps | | | 1 to 25 ps | pi, tt, 8 samples, extracted |
| Edge displacement under 60 mVpp supply ripple at 10, 100, 500 MHz | 7.0, 7.0, 7.5 ps | 9.7, 9.9, 12.1 ps | 5.0, 5.0, 6.0 ps | at most 8 ps pp | ripple, extracted, missed at ss (doc/attempts/clock_ripple.md) |
| Saturation margin, slices and buffers | 164 and 173 mV | 27 and 44 mV | 284 and 272 mV | at least 0 | clock_dc, extracted |
| Drawn clock buffer into a second one, swing at ss | | 1018 mVpp | | at least 550 mVpp | clk in signoff/clock_path.toml, extracted |
| DRC, LVS, extraction of pi_slice and clk_buf | clean, match, done | | | zero errors, match | signoff/clock_path.toml |
| Area, wiring capacitance | pi_slice 17811 um2, 2023 fF; clk_buf 3804 um2, 387 fF | | | | signoff/clock_path.toml |

The ripple bench holds the code at 12 and runs the clock path alone with its real sampler and cml2cmos loads (doc/ripple.md). At ss the delay of the CML chain moves with its load common mode, nearly statically, and three recorded attempts brought the figure from 27.6 to 12.1 ps at 500 MHz but not under 8 ps.

### Blocks

| Figure | Value | Limit | Run, view |
|---|---|---|---|
| Termination, DC differential | 91.2 to 108.7 ohm | 85 to 115 ohm | term, tt ss ff, schematic |
| CTLE boost at 1 GHz, long and short setting | 15.2 dB and 2.9 dB | at least 12 dB, at most 4 dB, ss | ctle, ss, schematic |
| Interpolator data clock swing at the samplers, weakest code | 796 and 1019 mVpp (ss, ff) | 0.55 V for a CML latch | pi, ss ff, extracted |
| Bit order of the demultiplexers | 0 bits out of order | one order at every corner | demux, tt ss ff, schematic |
| Residual input offset at the pads, mean and 3 sigma of 10 mismatch samples | -6.4 to +6.5 mV | within 10 mV | offset, tt, schematic (doc/offset.md) |
| Sampler's holding latch, settled differential output (the single-ended swing), smallest over the bits | 556.0, 560.1 and 528.7 mV (tt, ss, ff) | at least 550 mV, missed at ff | sampler, `signoff sim`, schematic (doc/notes/sampler-latch-swing.md) |
| cml2cmos supply current on a 1 GHz clock | 559.2, 536.8 and 595.4 uA (tt, ss, ff) | at most 500 uA, missed | c2c, `signoff sim`, schematic (doc/notes/c2c-current.md) |
| LA bandwidth into four samplers | 1.255, 1.196 and 1.316 GHz (tt, ss, ff) | none, recorded | la, `signoff sim`, schematic |
| Bias outputs against their share of 50 uA, six outputs | -0.81 to -0.65 %, -3.96 to -3.78 %, +3.02 to +3.17 % (tt, ss, ff) | none, recorded | bias, `signoff sim`, schematic, extracted clock path as load |

Every block bench also ran once at four crossed corners (slow and cold, fast and hot at 1.14 V, and resistors and capacitors against the devices), outside CI, with `make crossed`, the pi and clk benches again after the clock path was resized. No row of that time failed there. The rows latch_swing and c2c_current, added since, read 472.6 to 621.0 mV and 520.6 to 592.9 uA at the crossings (doc/crossed_corners.md), so both would miss there as well. doc/crossed_corners.md has the table and, under Findings, the weakest figures that have no row.

## Set-up

On a machine with the tools of the workplace (ngspice 45, xschem, Magic, Icarus Verilog, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, and a Python with the klayout module named by `$PYTHON_EXE`) and a python3:

```
make lane     # the transistor lane at typical and code 12, outside CI: errors, bits, energy and the eye, and doc/eye_prbs_tt.png
make check    # unit tests, signoff run on every configuration in signoff/, then the open items
```

Both commands first run `make setup`, which installs the Python packages of requirements.txt (cocotb among them) into the python3 on the path, so nothing else needs to be installed by hand. `bash .ci/run` runs `make check`. The project needs the sign-off command `signoff`, which is installed on the machine and is not part of the project. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the open list, signoff/pending.

Other targets:

| Target | What it does |
|---|---|
| `make netlist` | xschem netlists of the leaf cells into build/netlist |
| `make layout` | the drawn cells (pi_slice, clk_buf, vreg_clk) from their Magic scripts into build/layout, their via cuts checked, extracted (layout/extract.toml) and merged for simulation (doc/layout.md) |
| `make layout-png` | doc/layout_pi_slice.png, doc/layout_clk_buf.png and doc/layout_vreg_clk.png |
| `make channel`, `make channel-plot` | the channel subcircuits into build/channel, and doc/channel_loss.png |
| `make logic` | the logic bench's cases (rx_logic on Icarus around the model) |
| `make model-cases` | the block runs at tt and the model parameters fitted from them, tests/cases/model_tt.json |
| `make crossed` | every block bench at the four crossed corners, the regulator's among them, into doc/crossed_corners.md (not part of CI) |
| `make shaper-sweep` | bench pi at tt with the shapers' load capacitance at 80, 100 and 120 %, into doc/shaper_load.md (not part of CI) |
| `make code-sweep` | the lane at a coarse set of interpolator codes (not part of CI) |
| `make lane-short` | the short-channel lane bench at ss and ff (not part of CI, recorded in the datasheet) |
| `make lane-quiet` | prbs_tt with the supply aggressor off (not part of CI, recorded in the datasheet) |
| `make lane-sign` | the long-channel lane at tt, ss and ff with the code walked across a quadrant boundary (not part of CI, doc/lane_code.md) |
| `make energy` | energy per bit by block, a 28 ns lane run at tt with each block on its own supply sense (not part of CI) |
| `make datasheet` | the tables and plots of doc/datasheet.rst from the build folder of the last `make check` |
| `make flow`, `make flow-png` | rx_logic through the OpenROAD flow into build/flow (doc/flow.md), and doc/flow_rx_logic.png |
| `make jtol-sweep` | the block runs and model of tt, ss and ff, and rx_logic's jitter tolerance on each from 0.1 to 20 MHz, into doc/jtol.png (not part of CI) |
| `make loop-study` | the CDR loop in Python around the model at tt (from `make jtol-sweep`) for the proportional paths, weights and latencies that doc/logic.md compares (not part of CI) |

## Ports of rx_lane

| Port | Direction | Description |
|---|---|---|
| padp, padn | in | pad pair, AC coupled on the board, 100 ohm to the internal common mode |
| ckip, ckin, ckqp, ckqn | in | quadrature 1 GHz clocks, about 600 mVppd around 0.9 V |
| iref | in | 50 uA reference current |
| rst_n | in | asynchronous reset of the divider, active low (the dynamic demultiplexers hold no state past their first word) |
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
| layout/ | Magic scripts of the drawn cells, the via cut check, the rhigh marks that Magic leaves out of the GDS, the extraction configuration, the finger merge of the extracted netlists and the PNG generator |
| spice/ | the SPICE levels above them: ctle, la, sampler, clock_path, rx_lane |
| bench/ | ngspice benches, the lane testbench and its clock sources, the PRBS stimulus, the block runs and lane driver (Tcl), the replay of rx_logic's code trace, the energy deck writer and the lane measurement code |
| rtl/ | rx_logic in SystemVerilog, one module a file (doc/logic.md) |
| verif/ | the cocotb bench of rx_logic around the model, and its command line |
| model/ | the Python link model: superposition, fitted LA, peak distortion, statistical eye and the per-word link (doc/model.md) |
| channel/ | the channel generator |
| flow/ | the OpenROAD flow settings of rx_logic, its SDC, the multicycle check and the flow bench's report reader (doc/flow.md) |
| signoff/ | the sign-off configurations (forcml.toml for the receiver, clock_path.toml for the drawn cells alone: interpolator slice, clock buffer and clock regulator), the locked limits and the open items |
| doc/ | the datasheet and its generator, design notes, the design review, plots |
| tests/ | unit tests of the measurement code (lane, CTLE eye, code trace replay, ripple), the model, the block runs, the channel, the pad mean, the replica sizes of bench clock_dc, the nominal currents of bench bias, the layout scripts (via cuts, finger merge), the flow report reader and the datasheet generator; tests/cases holds the committed model parameters and other test inputs, and tests/faults the planted faults |

## Packages

The Python packages are pinned in requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest, cocotb); all of them are served as named, so nothing was substituted.

## Licence

The project is released under the Apache License 2.0 (LICENSE), the licence of the IHP SG13G2 kit that it is built on, so no file carries a licence header.

## CI

The whole run of `bash .ci/run` at commit e017079, on a clean clone with an empty HOME on an 8-core machine with nothing else running, ended in SIGNOFF PASS for signoff/clock_path.toml and SIGNOFF OPEN for signoff/forcml.toml (51 of 73 rows met, every failure on signoff/pending) after 1567 s of wall time and 160 CPU minutes (9481 s user, 135 s system), inside the 30 minutes and 180 CPU minutes of the architecture's budget. A confirming run at commit 4b6820e, which changed documents, the make target of the loop study and one shared piece of the block decks (the decks it writes are the same to the letter), gave the same figures in every row in 1719 s and 164 CPU minutes (9703 s user, 148 s system), with the lane at 1.73, 1.41 and 2.01 CPU seconds a compared bit at tt, ss and ff. On a 2-core machine the same run should take about 85 minutes, inside the 120 minutes at which CI is stopped.

The spec check took 1115 s and the planted faults 267 s. The lane bench is still the longest path, at 550 to 689 s of wall time a corner, against 1066 to 1214 s in the run at 702307a. In the same run the lane cost 1.86, 1.62 and 2.18 CPU seconds a compared bit at tt, ss and ff (the bench's cpu_s_per_bit, which counts the 10 ns clock run of the code trace replay, about 27 to 37 CPU s, with the 84 ns lane run), against about 4 before. Three changes made that: demux4 and clkdiv4 became dynamic cells of 78 and 46 transistors, which took the lane from 2,194 to 940 MOS devices, the lane deck shunts every node with 1 Gohm so that its operating point no longer needs about 2,900 iterations of gmin stepping, and its maximum step is 40 ps instead of 25 ps (doc/notes/lane-runtime.md). The block runs cost 215 to 310 CPU s a corner in each of the model and lane benches, about 90 s more than before, because they now also run the clock path and the data path at vdd - 30 mV and vdd + 30 mV and the clock path with one sign change. In wall time under the run's own load, the model bench took 290 to 311 s a corner, the logic bench (33 cases in two groups) 265 s, the interpolator bench 199 to 247 s a run over 10 runs, the ripple bench 101 to 247 s a run over 9 runs, and the demultiplexer bench 54 to 74 s a corner (167 to 176 s before). The OpenROAD flow, which `make check` starts in the background at once and the flow bench waits for, took 417 s of wall time.

Against the run at 702307a (1897 s, 194 CPU minutes), the leaner lane saved about 30 CPU minutes over its four runs and the demultiplexer bench about 5, while the block runs' budget decks added about 13 (six runs and the CTLE fault's three reruns of the model bench). The transmitter's link bench, which the architecture admits to CI once a lane run costs about 2 CPU seconds a bit, is not built yet.

.ci/run prints its wall and CPU time at the end, and doc/notes/ci-wall-time.md tells how the run was first brought under 30 minutes.
