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

Every figure below is from the CI run (`bash .ci/run` on a clean clone) at commit 4e48c46, as the view column says: on schematic netlists (kit devices with junction areas and estimated wire loads), with the interpolator slices, clock buffers and clock regulator extracted from their Magic layouts (capacitance only, doc/layout.md) wherever the clock path takes part, on the model fitted from block runs at the same corner, or on rx_logic's RTL around that model. The run ended in SIGNOFF PASS for the drawn cells alone (signoff/clock_path.toml). The receiver (signoff/forcml.toml) is given in the CI section below with its verdict and the rows that failed, every one of them on signoff/pending with its reason: sign_change_kick at ff, pi_clock_swing at ss and c2c_current at every corner, and the transmitter and link rows, whose parts are not built yet. doc/datasheet.rst gathers the run into a datasheet.

### Transistor lane

The lane bench trains rx_logic on the model of its own corner and then runs the whole transistor lane (long channel, supply aggressor on) at the CTLE setting that the logic found, with the interpolator driven by the steering and sign lines that rx_logic produced after lock in that training, one ck250 cycle at a time (doc/lane_code.md). At tt it trains and runs the short channel beside the long one, and its long-channel run gives the typical-corner PRBS and energy rows. The fixed-code lane at typical (bench prbs_tt, code 12) runs outside CI under `make lane` from bench/prbs_tt.toml.

| Figure | tt | ss | ff | Limit | Run, view |
|---|---|---|---|---|---|
| Setting and code found by rx_logic | long, 44 | long, 42 | long, 47 | | lane, RTL on the model |
| Codes applied from rx_logic's trace, 21 ck250 cycles | 44 | 42 | 47 | | lane, checked cycle by cycle against the trace |
| PRBS7 bit errors | 0 | 0 | 0 | 0 | lane, schematic, extracted clock path and regulator |
| PRBS7 bits compared | 144 | 144 | 144 | at least 127 | lane, schematic, extracted clock path and regulator |
| Edge samples against equal data bits | 0 | 0 | 0 | 0 | lane, schematic, extracted clock path and regulator |
| Eye at the sampler input | 1045 mVppd, 0.882 UI | 1054 mVppd, 0.866 UI | 1036 mVppd, 0.904 UI | 100 mVppd and 0.5 UI at ss | lane, schematic, extracted clock path and regulator |
| Eye width from the model | 0.876 UI | 0.856 UI | 0.898 UI | | lane, model |
| Model against transistors, eye width | 0.68 % | 1.15 % | 0.66 % | at most 20 % | lane |
| Eye height at the CTLE output, transistors and model | 239.1 and 241.5 mV | 264.1 and 268.6 mV | 216.0 and 221.3 mV | | lane, schematic; model at the same bits |
| Model against transistors, CTLE eye height | 0.98 % | 1.72 % | 2.46 % | at most 20 % | lane |
| Eye centre at the CTLE output, model against transistors | 2.5 ps | 3.5 ps | 2.5 ps | at most 30 ps | lane |
| Energy per bit, lane supply only | 34.5 pJ/bit | 31.2 pJ/bit | 38.6 pJ/bit | at most 45 at tt | lane, schematic, extracted clock path and regulator |
| Mean pad differential | -1.8 mV | -1.9 mV | -1.7 mV | within 10 mV, every corner | lane, schematic |
| Die supply ripple | 25.9 mVpp | 27.1 mVpp | 24.7 mVpp | at most 60 mVpp, every corner | lane, schematic, extracted clock path and regulator |
| CPU seconds a compared bit, clock run included | 1.44 | 1.18 | 1.72 | about 2, the architecture's plan | lane, under the load of the CI run |
| Short channel: setting and code, errors, bits, edge errors | short, 22; 0, 144, 0 | | | short setting; 0, 127, 0 at tt | lane, schematic, extracted clock path and regulator |
| Short channel: eye at the sampler input, model's eye width, CTLE eye height error | 1025 mVppd, 0.940 UI; 0.950 UI; 7.0 % | | | | as above, and model |

`make lane-short`, `make lane-sign`, `make lane`, `make lane-quiet` and `make energy` were not rerun on the regulated clock rail. Their last figures, from commit e017079 with the clock path on vdd, stay in doc/datasheet.rst and doc/lane_code.md with that commit named: the short channel at ss and ff met (0 errors in 144 bits), and the code walked across a quadrant boundary once a word gave 0, 8 and 0 errors in 144 bits at tt, ss and ff, with a sign-change kick of 36 to 44 ps that separate shaper lines have since removed at ss.

A short run proves no low error rate. Each lane run covers 168 bit times and compares 144 bits after alignment, and ngspice's devices are silent in transient, so these figures say only that those bits were right on transistors. The eye rows at ss are judged with the extracted interpolator, as the specification asks. Codes 44, 42 and 47 sample at the same phase of the bit as codes 12, 10 and 15, with D0 and D1 exchanged. The limiting amplifier and CTLE stay linear enough at the short channel's nearly full swing: the model, which takes both from their small- and large-signal block runs, gives the short channel's eye width within 1.1 % of the transistors' at tt.

### Model and logic

| Figure | tt | ss | ff | Limit | Run, view |
|---|---|---|---|---|---|
| Short channel, short setting, eye width at 1e-12 | 0.820 UI | 0.836 UI | 0.802 UI | at least 0.6 UI | model |
| Long channel at the trained setting and codes locked at 0 ppm, log10 of the error rate | -732 | -619 | -562 | at most -12 | model, an estimate with 3 ps rms random jitter and 1 mV rms noise at the LA input, full Gaussian tails, and the bounded items of the timing budget |
| Timing margin of those codes at 1e-12, worse side, bounded items taken | 162.5 ps | 146.8 ps | 143.9 ps | | model |
| Long channel in the long setting with every timing item at its allocation, log10 of the error rate and timing margin at 1e-12 | | -334, 103.5 ps | | at most -12 at ss | model_budget, data path decks only, an estimate like the row above |
| Supply item: clock and data shifts from vdd - 30 mV to vdd + 30 mV, and their difference | -3.8, -3.5; 0.3 ps | -4.6, -6.8; 2.2 ps | -3.2, -2.5; 0.7 ps | 8 ps allocated | model bench's block runs, schematic, extracted clock path and regulator |
| Sign-change kick of the data clock | 5.0 ps | 2.9 ps | 9.3 ps | at most 3 ps at ss and ff, missed at ff | model bench's block runs, schematic, extracted clock path and regulator (doc/notes/clock-sign-kick-budget.md) |
| Timing budget: measured, allocated, margin against the peak-distortion eye | 92.5, 58.2; 246.4 ps | 97.8, 57.2; 230.0 ps | 106.9, 61.2; 238.0 ps | | model (doc/model.md, Budget) |
| Slips and errors after lock at +300 and -300 ppm | 0 | 0 | 0 | 0 | model, RTL on Icarus |
| Bits checked after lock at +300 and -300 ppm | 200000 | 200000 | 200000 | at least 200000 | model, RTL on Icarus |
| Locked code dither, worse of +300 and -300 ppm | 2.10 codes pp | 2.54 codes pp | 3.17 codes pp | at most 4 | model, RTL on Icarus |
| Sinusoidal jitter tolerated at 1, 2 and 10 MHz | 1.125, 0.6275, 0.47 UIpp | 1.0, 0.6275, 0.5225 UIpp | 1.125, 0.6275, 0.47 UIpp | at least 1.0 and 0.4 at 1 and 10 MHz, 0.5 at 2 MHz (stretch) | model, RTL on Icarus |
| Logic cases run, failures | 33, 0 | | | at least 12, 0 | logic, RTL on Icarus around the model (tests/cases/model_tt.json) |
| rx_logic through the OpenROAD flow: route violations, worst setup and hold slack, unconstrained endpoints | 0, 0.652 ns, 0.095 ns, 0 | | | 0, 0, 0, 0 | flow, slow and fast Liberty with a 5 % derate (doc/flow.md) |

The model of each corner is fitted from block runs on the extracted clock path and regulator. The error rate comes from the model's statistical eye, whose random jitter keeps its full Gaussian tails, and is an estimate, not a count. Each locked code's rate is read with the bounded items of the timing budget moving its phase by half their sum either way, and the worse side kept. The rate is set by the jitter's tail past the edge of the 1e-12 eye, 144 to 163 ps or about 50 sigma away, which the timing margin says in picoseconds. The block runs measure the supply item (static runs of the clock and data paths at vdd - 30 mV and vdd + 30 mV, read as the shift between the two runs, whose common start-up drift of the coupled clock path cancels) and the sign-change kick (a clock-path run with one sign change as rx_pi_drive sequences it, against the same run without it). The dither comes from the worse of the RTL's runs at +300 and -300 ppm and the quantisation from the corner's code table, while the latch offset (the specification's 10 mV) and the interpolator mismatch (its 25 ps step less the table's largest) are applied as allocations, named so in the budget table (doc/model.md, Budget). On the regulated rail the clock shifts by 3.2 to 4.6 ps between the two supplies, against 4.7 to 9.5 ps on vdd, and the kick fell from 36 to 44 ps to 2.9 ps at ss and 9.3 ps at ff, so the margins grew by 17 to 25 ps. The jitter tolerance is measured on the locked loop: the largest sinusoidal jitter for which rx_logic's sampling phase, with the same bounded items, stays inside the model's 1e-12 horizontal eye (doc/model.md). At 1 MHz tt and ff now read 1.125 UIpp, and ss 1.0 UIpp with no step of room. The dither and the 1 MHz row were met together by the CDR's proportional path on the count of early over late edges, with 2 word clocks of latency (doc/logic.md, CDR gain and latency).

rx_logic now declares lock only with a live phase detector, drops it on the rate of bad words (or on the phase detector alone with user data), tracks for 1024 words after a loss and then retrains, again and again after a pause, and holds the code in every waiting state. Each of the 20 new logic cases failed on the RTL before this change except data_stuck_live_edges and prbs7_generator, as doc/logic.md records. In the same CI run the planted CTLE fault (switched degeneration capacitors a factor of ten small) raised the light model bench's error rate estimate at ss, with every timing item at its allocation, to 1e-2.84, the planted CDR fault (early and late edges exchanged) failed all 33 logic cases, the planted interpolator fault (the I sign crossbar's gates exchanged in the schematic and the layout) made the smallest step -21.06 ps at ss and -25.01 ps at ff, the planted regulator fault (the reference's replica source at the minimum length) let the rail fall by 15.3 to 19.2 mV for a 30 mV supply fall, and the planted layout fault (one unit's tail via left out of the interpolator) failed LVS, so signoff's faults checks caught all five. A fifth planted bug, the sign lines moved on the same edge as the steering lines, is applied by tests/test_logic_monitor.py, and the logic bench's monitor fails it.

### Clock path

The clock path runs on vclk, which vreg_clk regulates from vdd against a reference from the bias block, with its stages AC coupled to ground-referenced biases (doc/notes/vreg-rail-level.md, doc/notes/clock-rail-slice-bias.md). Each interpolator slice has its own shaper pair, and each sampler clock three buffers.

| Figure | tt | ss | ff | Limit | Run, view |
|---|---|---|---|---|---|
| Interpolator steps, smallest to largest | | 13.5 to 18.0 ps | 13.1 to 21.0 ps | 1 to 25 ps, ss and ff | pi, extracted |
| Interpolator steps with mismatch, 8 samples | 12.2 to 20.4 ps | | | 1 to 25 ps | pi, tt, 8 samples, extracted |
| Data clock swing at the sampler pins, weakest code | 795 mVppd | 637 mVppd | 785 mVppd | at least 750 mVppd, missed at ss | pi, extracted (doc/notes/clock-rail-sampler-clock.md) |
| Edge displacement under 60 mVpp supply ripple at 10, 100, 500 MHz | 0.71, 0.93, 1.14 ps | 0.84, 0.80, 1.09 ps | 0.58, 0.90, 0.96 ps | at most 8 ps pp | ripple, extracted (doc/ripple.md) |
| Sign-change kick of the data clock | 5.0 ps (recorded) | 2.9 ps | 9.3 ps | at most 3 ps at ss and ff, missed at ff | model bench's block runs, extracted clock path (doc/notes/clock-sign-kick-budget.md) |
| Saturation margin, slices and buffers | 30.2 and 66.0 mV | 10.2 and 70.6 mV | 41.3 and 35.5 mV | at least 0 | clock_dc, extracted |
| The same at the ripple trough, vdd - 30 mV | 25.7 and 61.9 mV | 2.1 and 63.9 mV | 37.7 and 32.0 mV | at least 0 | clock_dc, extracted |
| vclk, and the drop across the pass device at the trough | 0.87 V, 304 mV | 0.93 V, 189 mV | 0.81 V, 421 mV | at least 140 mV | vreg, extracted |
| Rail ripple for 60 mVpp of supply ripple at 10, 100, 500 MHz | 4.58, 1.19, 0.30 mVpp | 2.64, 1.24, 0.31 mVpp | 4.36, 1.22, 0.31 mVpp | at most 6 mVpp | vreg, extracted, ac transfer with the clocks parked |
| Regulator phase margin, full and half load | 59.6 and 53.2 deg | 66.2 and 63.3 deg | 56.6 and 50.6 deg | at least 45 deg | vreg, extracted, loop broken at the sense input |
| Regulator: rail fall for a 30 mV supply fall, start-up error after a 10 us ramp, own current | 5.4 mV, 0.29 %, 420 uA | 9.9 mV, 0.82 %, 402 uA | 4.4 mV, 0.05 %, 458 uA | at most 10 mV, 2 %, 500 uA | vreg, extracted |
| Regulator at ss with res bcs at -20 C: rail ripple at 10 MHz, phase margin full and half, drop | | 5.60 mVpp, 59.7 and 52.8 deg, 268 mV | | as above | vreg, extracted |
| Drawn clock buffer on the rail into a second one, differential amplitude at ss | | 381 mV | | at least 380 mV | clk in signoff/clock_path.toml, extracted |
| DRC, LVS, extraction of pi_slice, clk_buf and vreg_clk | clean, match, done | | | zero errors, match | signoff/clock_path.toml |
| Area, wiring capacitance | pi_slice 17811 um2, 2023 fF; clk_buf 3904 um2, 388 fF; vreg_clk 516028 um2, 68525 fF | | | | signoff/clock_path.toml |

The ripple bench holds the code at 12 and runs the clock path with its regulator and bias block on the rippled supply, with the real sampler and cml2cmos loads (doc/ripple.md). Against the 9.7 to 12.1 ps at ss of the clock path on vdd, the rail holds the displacement near 1 ps at every corner. The regulator's 4.9 nF of MOS decoupling makes it the largest cell of the lane by far (doc/layout.md). At the crossed corners ff_hot_low and ss_bcs the rail sits where the slices' unit sources lose their drain room (doc/crossed_corners.md).

### Blocks

| Figure | Value | Limit | Run, view |
|---|---|---|---|
| Termination, DC differential | 91.2 to 108.7 ohm | 85 to 115 ohm | term, tt ss ff, schematic |
| CTLE boost at 1 GHz over the gain at 10 MHz, long and short setting | 15.2 dB and 2.9 dB | at least 12 dB, at most 4 dB, ss | ctle, ss, schematic |
| Bit order of the demultiplexers | 0 bits out of order | one order at every corner | demux, tt ss ff, schematic |
| Residual input offset at the pads, mean and 3 sigma of 10 mismatch samples | -6.1 to +7.7 mV | within 10 mV | offset, tt, schematic (doc/offset.md) |
| Saturation margin, smallest over the devices, at ss: CTLE, LA, sampler, cml2cmos | 26.8, 38.6, 29.8, 46.9 mV | at least 0, every corner | ctle, la, sampler, c2c, schematic |
| The same at the ripple trough, vdd - 30 mV, at ss | 8.0, 16.1, 16.7, 26.9 mV | at least 0, every corner | as above |
| Sampler's holding latch, settled differential output (the single-ended swing), smallest over the bits | 585.8, 560.9 and 590.7 mV (tt, ss, ff) | at least 550 mV | sampler behind the front end, on 0.75 Vppd of clock, schematic (doc/notes/sampler-latch-swing.md) |
| Share of a latch tail left in its off clock switch, at the trough | 0.73, 3.66 and 0.15 % (tt, ss, ff) | at most 5 % | sampler, schematic (doc/notes/sampler-clock-requirement.md) |
| cml2cmos supply current on a 1 GHz clock | 535.0, 510.9 and 573.7 uA (tt, ss, ff) | at most 500 uA, missed | c2c, schematic (doc/notes/c2c-current.md) |
| LA bandwidth into four samplers | 1.281, 1.206 and 1.341 GHz (tt, ss, ff) | none, recorded | la, schematic |
| Bias outputs against their share of 50 uA, seven outputs | -0.82 to -0.55 %, -3.97 to -3.65 %, +3.00 to +3.24 % (tt, ss, ff) | none, recorded | bias, schematic, extracted clock path as load |

The sampler and converter benches now take their inputs from their real predecessors (the pads, termination, CTLE and LA ahead of four samplers, a real sampler ahead of a data converter, and the AC-coupled clock on 0.83 V), and every margin bench repeats its operating point at the ripple trough. The sampler latch's tail units (8u/0.5u) and the converter's (4u/0.5u) were widened to keep their tails saturated there (doc/notes/sampler-trough-headroom.md). Every block bench also ran once at four crossed corners (slow and cold, fast and hot at 1.14 V, and resistors and capacitors against the devices), outside CI, with `make crossed` on the regulated clock path. The clock path's margins, the data clock's swing and the latch swing miss at ff_hot_low and ss_bcs, as doc/crossed_corners.md records under Findings.

## Set-up

On a machine with the tools of the workplace (ngspice 45, xschem, Magic, Icarus Verilog, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, and a Python with the klayout module named by `$PYTHON_EXE`) and a python3:

```
make lane     # the transistor lane at typical and code 12, outside CI: errors, bits, energy and the eye, and doc/eye_prbs_tt.png
make check    # unit tests, signoff run on every configuration in signoff/, then the open items and the run's CPU account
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
| layout/ | Magic scripts of the drawn cells with their shared drawing procedures (layout/draw.tcl), the via cut check, the rhigh marks that Magic leaves out of the GDS, the extraction configuration, the finger merge of the extracted netlists and the PNG generator |
| spice/ | the SPICE levels above them: ctle, la, sampler, clock_path, rx_lane |
| bench/ | ngspice benches, the lane testbench and its clock sources, the PRBS stimulus, the block runs and lane driver (Tcl) with their shared procedures (bench/common.tcl), the CPU account of a CI run (bench/cpu_account.tcl), the replay of rx_logic's code trace, the energy deck writer and the lane measurement code |
| rtl/ | rx_logic in SystemVerilog, one module a file (doc/logic.md) |
| verif/ | the cocotb bench of rx_logic around the model, and its command line |
| model/ | the Python link model: superposition, fitted LA, peak distortion, statistical eye and the per-word link (doc/model.md) |
| channel/ | the channel generator |
| flow/ | the OpenROAD flow settings of rx_logic, its SDC, the multicycle check and the flow bench's report reader (doc/flow.md) |
| signoff/ | the sign-off configurations (forcml.toml for the receiver, clock_path.toml for the drawn cells alone: interpolator slice, clock buffer and clock regulator), the locked limits and the open items |
| doc/ | the datasheet and its generator, design notes, the design review, plots |
| tests/ | unit tests of the measurement code (lane, CTLE eye, code trace replay, ripple, CPU account), the benches' and layout scripts' shared Tcl procedures, the model, the block runs, the channel, the pad mean, the replica sizes of bench clock_dc, the nominal currents of bench bias, the layout scripts (via cuts, finger merge), the flow report reader and the datasheet generator; tests/cases holds the committed model parameters and other test inputs, and tests/faults the planted faults |

## Packages

The Python packages are pinned in requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest, cocotb); all of them are served as named, so nothing was substituted.

## Licence

The project is released under the Apache License 2.0 (LICENSE), the licence of the IHP SG13G2 kit that it is built on, so no file carries a licence header.

## CI

`bash .ci/run` installs what the machine lacks (tcl, GNU time), runs `make check` and prints the run's wall and CPU time. `make check` starts the logic flow in the background, builds the netlists and drawn cells, runs the unit tests beside both sign-off configurations, prints the open items and ends with the CPU account of the run (bench/cpu_account.tcl), which it also writes to build/cpu_account.md.

At commit 4e48c46, on a clean clone with an empty HOME on an 8-core machine, the run took 1005 s of wall time and 105.0 CPU minutes (103.1 user, 1.8 system), within the 30 minutes of the architecture's budget and the 140 CPU minutes that the savings had to reach. It ended in SIGNOFF PASS for signoff/clock_path.toml and SIGNOFF OPEN for signoff/forcml.toml: 87 of 108 rows met, every failure on signoff/pending, and all five planted faults caught (the receiver's four in 183 s, the layout fault of clock_path in 130 s). The receiver's spec check took 725 s. A confirming run at 4b4264a, which differs in documents, comments and one test helper only, gave the same value in every row and took 1184 s and 123.7 CPU minutes (121.6 user, 2.1 system): every item of its account grew by about the same share, so the machine's speed, not the work, moves these figures by a fifth from run to run. A clean run of 32d5c74, the commit before the savings, took 132 CPU minutes on the same machine and 1923 s of wall time with other work beside it. The 242 CPU minutes recorded for 366a1f3, whose tree differs from 32d5c74 in documents only, came from another machine, so the savings are given one by one, each with its own before and after, in doc/notes/ci-wall-time.md. At this machine's rate the runs leave 16 to 35 CPU minutes under the 140, against the 40 that the architecture plans for the crossed configuration, the transmitter and the link together, so the next additions need savings of their own.

The account of that run, from its own logs: each deck's ngspice CPU time (spice_cpu_s, printed by bench/spice_cpu.tcl at the end of its control block), sh's times of each command bench and of each stage of `make check`, GNU time of each Magic drawing and extraction, and the CPU time in each step log of the flow. A configuration's rest is what signoff itself ran beyond its benches: DRC, LVS, extraction, the cell matches and the faults' builds.

| Item | Runs | CPU minutes |
|---|---|---|
| Build |  | 1.6 |
| Build: Magic, drawing clk_buf | 1 | 0.0 |
| Build: Magic, drawing pi_slice | 1 | 0.1 |
| Build: Magic, drawing vreg_clk | 1 | 0.3 |
| Build: signoff extract clk_buf | 1 | 0.0 |
| Build: signoff extract pi_slice | 1 | 0.1 |
| Build: signoff extract vreg_clk | 1 | 1.0 |
| Unit tests |  | 1.3 |
| Logic flow |  | 8.7 |
| Logic flow: synthesis |  | 0.3 |
| Logic flow: floorplan |  | 0.1 |
| Logic flow: placement |  | 0.8 |
| Logic flow: clock tree |  | 0.3 |
| Logic flow: routing |  | 6.2 |
| Logic flow: finishing |  | 0.4 |
| signoff clock_path |  | 5.6 |
| signoff clock_path: bench clk | 1 | 0.1 |
| signoff clock_path: bench vreg | 1 | 0.0 |
| signoff clock_path: fault pi_unit_source_open, its bench runs | 0 | 0.0 |
| signoff clock_path: the rest (DRC, LVS, extraction, cell matches, fault builds, runs without a record) |  | 5.5 |
| signoff forcml |  | 87.7 |
| signoff forcml: bench bias | 3 | 0.2 |
| signoff forcml: bench c2c | 3 | 0.9 |
| signoff forcml: bench clock_dc | 3 | 0.7 |
| signoff forcml: bench ctle | 3 | 0.3 |
| signoff forcml: bench demux | 3 | 1.1 |
| signoff forcml: bench flow | 1 | 0.0 |
| signoff forcml: bench la | 3 | 0.3 |
| signoff forcml: bench lane | 3 | 23.5 |
| signoff forcml: bench logic | 1 | 2.6 |
| signoff forcml: bench model | 3 | 12.5 |
| signoff forcml: bench model_budget | 1 | 0.3 |
| signoff forcml: bench offset | 10 | 0.2 |
| signoff forcml: bench pi | 11 | 20.3 |
| signoff forcml: bench ripple | 9 | 13.9 |
| signoff forcml: bench sampler | 3 | 1.8 |
| signoff forcml: bench supply | 3 | 0.0 |
| signoff forcml: bench term | 3 | 0.0 |
| signoff forcml: bench vreg | 3 | 0.8 |
| signoff forcml: fault cdr_vote_swap, its bench runs | 1 | 0.1 |
| signoff forcml: fault ctle_degeneration_small, its bench runs | 1 | 0.3 |
| signoff forcml: fault pi_sign_inverted, its bench runs | 2 | 3.5 |
| signoff forcml: fault vreg_reference_short_source, its bench runs | 3 | 0.8 |
| signoff forcml: the rest (DRC, LVS, extraction, cell matches, fault builds, runs without a record) |  | 3.7 |
| Total |  | 104.9 |

The lane and model benches of a corner share one set of block runs (doc/block_runs.md), so the model bench carries them where it reached the lock first, and the lane bench at tt carries the short channel's lane beside the long one. The lane costs 1.44, 1.18 and 1.72 CPU s a compared bit at tt, ss and ff, the clock run included.
