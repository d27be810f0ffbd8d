# Link model

The link model predicts the lane from the block runs of one corner. It builds the sampler input by superposing the pulse responses from the transmitter to the CTLE output and passing the sum through a limiting amplifier fitted to the LA's own runs. The PRBS7 eye there, with no noise and no jitter, is measured exactly as the transistor lane's eye is, and it is the figure that the two are compared on.

A linearised copy of the same chain, on which the samplers' decisions are taken, gives the rest:

- the worst-case (peak-distortion) eye and the timing and voltage budget spent against it;
- the statistical eye and the error rate with 3 ps rms random jitter and 1 mV rms noise, at the codes where the CDR locks;
- the data and edge bits of every word for the code that rx_logic applies, which the logic bench runs against.

Time is absolute bench time throughout. t = 0 is the first bit boundary of the transmitter and the rising crossing of clock I at the bench's clock source, and UI = 500 ps.

## Inputs

The block runs write one folder for each corner, and `model/blocks.py` reads it. A missing file, a missing column, a field that is not a number, time running backwards, a short record or an incomplete code table stops the model with a message that names the file.

| File | Columns or keys | What the model takes |
|---|---|---|
| pulse_{channel}_{setting}.txt | time, ctle | p(t), the CTLE output for one +1 symbol sent from 0 to 500 ps, minus its value at rest |
| la_dc.txt | vin, vout | the LA's DC transfer into the four sampler loads |
| la_step_small.txt, la_step_large.txt | time, vin, vout | LA steps of ±10 mV and ±200 mV |
| latch.txt | sample_delay_ps, aperture_ps, offset_mv, clk_to_q_ps | sampling instant after the clock crossing, aperture and input offset of a sampler |
| pi_table.txt | code, data_ps, edge_ps, swing_mvpp | crossings of the data and edge clocks at the sampler pins for codes 0 to 63, modulo 1 ns |
| corner.txt | corner, vdd, temp | the corner, for the parameter file's "about" key |

`python3 -m model params BLOCKDIR OUT.json` fits these and writes one JSON parameter file. Its first key, "about", names the command, the folder and the corner. The pulses are stored on a 2 ps grid in microvolts, and everything else as fitted. `make model-cases` runs the block runs at tt and fits them into tests/cases/model_tt.json, the parameters that the logic bench uses by default.

## Equations

### Superposition

For symbols s_n in {-1, +1} sent from n UI, the CTLE output is

    v_ctle(t) = sum_n s_n p(t - n UI)

on a 1 ps grid (`model/pulse.py`).

### Limiting amplifier

The LA is three equal stages. Stage k limits its input with a tanh and low-passes the result with its own pole:

    u_k = L tanh(g y_(k-1) / L)
    tau_k dy_k/dt = u_k - y_k,    y_0 = v_ctle

g and L come from a least-squares fit of y_3 = f(f(f(vin))) to la_dc.txt, together with an input offset. The offset is reported and never applied, because the offset loop removes it in operation. The three time constants are fitted to both step responses at once, each scaled to run from 0 to 1, so that the fit sees the dynamics and not the DC error of the tanh shape. The pole is integrated exactly for an input that is linear between grid points (`model/limiter.py`).

The tanh cascade is softer than the LA's real transfer, so its gain at zero (g^3) is higher than the measured slope of la_dc.txt at zero. The model refers the latch offset to the LA input with the measured slope.

### Deterministic eye

PRBS7 (x^7 + x^6 + 1, seed as in the lane bench) is sent four times over, the CTLE output is built by superposition and passed through the fitted LA. The first period is left out, and the rest is measured by `eye()` of the lane measurement code (bench/lane_measure.py), the same function that measures the transistor lane: the waveform is folded at its delay, the height at each 1 ps phase is the lowest one minus the highest zero, and the width is the longest circular run of open phases as a fraction of the UI.

### Linearised sampler view

Decisions are taken on the linear chain: the CTLE pulse through the LA's poles at unity gain, then a centred moving average over the latch aperture a:

    h(t) = (p * h_la * box_a)(t),    H_la(s) = prod_k 1 / (1 + s tau_k)

h is referred to the LA input, as are the noise and the offset. The LA's stages are odd and monotonic, so the sign of its output follows the sign of the linear signal, but the limiting sharpens the edges and stops long runs from building up ISI. At tt the linear chain's PRBS7 eye is 0.840 UI wide against 0.876 UI through the limiter, and its crossings lie 14 ps later (run M below), so decisions on the linear chain are slightly pessimistic. The bit window of the main cursor starts at t_w and is centred on the worst-case opening of h, found over a UI either side of its peak.

### Peak distortion

With cursors c_k(phi) = h(t_w + phi + k UI) for phases phi across one UI,

    height(phi) = 2 (c_0(phi) - sum_(k != 0) |c_k(phi)|)

and the worst-case width is the longest circular run of phases with a positive height. At a decision level v the run is taken where c_0 - sum |c_k| > |v|, which gives the pulse width distortion of an offset.

### Statistical eye

For random data the ISI sum X = sum_(k != 0) s_k c_k has a distribution that the model builds by convolving the two-point distribution of each cursor. Each phase has its own grid of 2049 bins, as fine as sigma/16 where the spread of X allows. Cursors smaller than a thousandth of sigma join the noise as variance. A sampler decides sign(v + v_os + n), with n Gaussian of sigma, so

    BER(phi) = 1/2 sum_x P(X = x) [Q((c_0 + x + v_os) / sigma) + Q((c_0 + x - v_os) / sigma)]

Random jitter of sigma_t moves the sampling instant:

    BER_rj(phi) = sum_d BER(phi + d) N(d; 0, sigma_t)

taken circularly over the UI, out to 12 sigma_t. The rates are carried as logarithms, so rates far below 1e-300 stay finite. The statistical eye width is the longest circular run of phases with BER_rj below 1e-12. The noise is referred to the LA input, which is the conservative choice, because the LA adds gain ahead of any noise at the sampler. Every rate the model prints says that it is an estimate and names the jitter and noise it assumes.

### Error rate at the locked codes

Data sampler D0 samples at data_ps[c] + sample_delay_ps (modulo 1 ns) and D1 500 ps later, which is the same phase of the next bit. With a histogram of the codes that rx_logic held after lock (a JSON file `{"codes": {"16": 812, ...}}`, written by the logic bench), the dither, the quantisation of the codes and their offset from the eye centre all enter through

    BER = sum_c w_c BER_rj(phi_c),    phi_c = (data_ps[c] + sample_delay_ps - t_w) mod UI

with w_c the share of words at code c.

### Per-word link

`model/link.py` returns each ck250 word that the lane would deliver for the code that the logic applies. Transmitter edge n falls at

    t_n = n UI / (1 + ppm 1e-6) + (sj_uipp / 2) UI sin(2 pi f_sj n UI / (1 + ppm 1e-6))

and, with u(t) = sum_(m >= 0) h(t - m UI) the step response of the sampler view and u_inf its settled value, the sampler input at any instant is

    v(t) = s_(m-1) u_inf + sum_(n >= m) (s_n - s_(n-1)) u(t - t_n)

where edge m is older than the record of u. A word evaluates this at its 16 sampling instants only (about 40 edges each), so 200,000 bits cost seconds. The instants of word w at code c are, for clock cycle i = 0 to 3, with T_i = 4w ns + i ns + phase and the edge lag e = (edge_ps[c] - data_ps[c]) mod 1 ns:

| Sample | Instant |
|---|---|
| d[i] (D0) | T_i + sample_delay_ps |
| d[4+i] (D1) | T_i + 500 ps + sample_delay_ps |
| e[i] (E0) | T_i + e + sample_delay_ps |
| e[4+i] (E1) | T_i + e - 500 ps + sample_delay_ps |

so in time order a word holds e4, d0, e0, d4, e5, d1 and so on, and e4 lies between the previous word's d7 and this word's d0. The phase starts at data_ps of the first code and then moves by the circular difference of the crossings between the previous and the current code, so code 63 to 0 is one step later and a steadily rotating code follows a frequency offset with no lost bit. Each instant gets Gaussian jitter of rj_ps and each decision Gaussian noise of noise_mv, from one seeded generator.

| Member | Meaning |
|---|---|
| Link(params, channel, pattern, ppm, sj_uipp, sj_hz, noise_mv, rj_ps, seed) | patterns prbs7, prbs31, zeros, ones, noise |
| setting | "long" or "short", read at every word |
| next_word(code) | (d, e), 8-bit integers, bit i is port d[i] or e[i] |
| sent_bits | every bit sent so far, bit n from t_n |
| sampled_bit_index | for each data port of the last word, the sent bit it sampled |
| edge_bit_index | for each edge port, the earlier of the two sent bits around it |
| sample_times_s, edge_times_s | the instants of the last word, by port |

PRBS7 is the lane bench's sequence repeated, and PRBS31 (x^31 + x^28 + 1) starts from a register of all ones. The dead patterns hold the transmitter at 0 or 1 (the coupling's 10 us decay is not modelled, so the decisions stay at 0 or 1) or at rest ("noise", where the latch offset and the noise set every decision).

## Figures at typical

These runs made the figures below. The model has not been run at ss or ff.

- Run M (model). The block runs of bench/blocks.tcl at tt (schematic netlists, 1.2 V, 27 C, in build/blocks_tt), fitted by `python3 -m model params build/blocks_tt tests/cases/model_tt.json`, which is the last step of `make model-cases`, and then `python3 -m model eye`, `short`, `budget` and `ber` on that file. These block runs were made on the first clock path, before it was resized for matching. The interpolator table and sampler timing have changed since, and tests/cases/model_tt.json was fitted again from block runs on the resized clock path. The model's figures at every corner on the present design, from the last CI run, are in the README.
- Run T (schematic). The transistor lane, `signoff sim signoff/forcml.toml prbs_tt --corner tt`, long channel, long setting, code 16, 144 bits compared. These are the figures in the README.
- Run L (model and logic). `python3 verif/run.py lock --params tests/cases/model_tt.json --channel long --ppm 0 --bits 20000`, rx_logic on Icarus around the model. It locked in the long setting at code 53 (margins of 27 codes long and 5 short), checked 20,000 bits with no error, and held code 52 for 572 words and code 53 for 679.

| Figure (long channel, long setting unless named) | Model, run M | Transistors, run T |
|---|---|---|
| PRBS7 eye at the sampler input, no noise or jitter | 1083 mVppd, 0.876 UI | 1062 mVppd, 0.88 UI |
| Data delay from the transmitter to the sampler input | 4639 ps | 4635 ps |
| Eye width error of the model | 0.5 % (the specification's limit is 20 %) | |
| Sampler input for the same 260 sent bits, over the 144 compared | 12.8 mV rms and 62 mV at most from the transistor trace, whose rms is 496 mV | |

The waveform comparison puts the model's sampler input for the bits of run T beside the trace that run T saved. Over the same window the model's eye is 1082 mVppd and 0.874 UI.

| Figure, model only (run M) | Value |
|---|---|
| LA fit: gain at zero of the tanh cascade (g^3), measured slope | 16.6, 14.8 |
| LA fit: stage limit L, time constants | 558 mV, 0.56 ps, 91.5 ps, 63.8 ps |
| LA fit: DC error, step shape error | 7.8 mV rms, 1.0 % and 1.1 % rms |
| Peak-distortion eye at the LA input | 214 mVpp, 0.798 UI |
| Statistical eye width at 1e-12 (estimate, 3 ps rms RJ, 1 mV rms noise) | 0.732 UI |
| Long channel, short setting: PRBS7 eye | 201 mVppd, 0.224 UI |
| Long channel, short setting: peak-distortion eye | closed (-37 mV) |
| Short channel, short setting: statistical eye width at 1e-12 (estimate) | 0.824 UI (the specification's minimum is 0.6 UI) |
| Short channel, short setting: PRBS7 eye | 1078 mVppd, 0.950 UI |
| log10 of the error rate at the locked codes of run L (estimate, 3 ps rms RJ, 1 mV rms noise) | -2300 |

The error rate is not a measurement. With 1 mV of noise against a worst-case opening of 214 mV at the LA input, the Gaussian tails give a rate far below anything that could be observed, and the figure means only that no error mechanism inside the model comes near 1e-12 at these codes.

The model's commands cost, in CPU time on this machine, 2.2 s for `params`, 3.4 s for `eye`, 3.2 s for `ber` and 2.9 s for `short`, most of it in starting Python and scipy. The link costs 0.23 ms a word, so 200,000 bits take about 6 s.

## Budget

The timing budget holds the items of the architecture's timing budget against the peak-distortion eye. The allocations are the architecture's, set for the long channel at the slow corner, and the model column is run M at tt with the locked codes of run L. The random jitter and supply items are fixed by the architecture, so the two columns agree there by construction. The latch offset of this run is zero, because the block runs carry no mismatch.

| Timing item | Allocated (ps) | Model (ps) | Source |
|---|---|---|---|
| Random jitter, both sides at Q = 7.03 | 42 | 42.2 | 3 ps rms |
| Interpolator quantisation, half the largest step each side | 25 | 19.0 | interpolator table |
| Bang-bang dither | 62 | 15.7 | locked codes, 1 code peak to peak |
| Latch aperture | 15 | 3.3 | latch run |
| Supply-induced edge displacement | 8 | 8.0 | the specification's limit, not modelled |
| Offset-induced pulse width distortion | 15 | 0.0 | latch offset on the peak-distortion eye |
| Total | 167 | 88.1 | |
| Peak-distortion eye width | | 399.0 | |
| Margin | | 310.9 | |

The voltage budget is referred to the LA input, where the decisions are taken.

| Voltage item at the LA input | Model (mVpp) | Source |
|---|---|---|
| Peak-distortion eye height at its centre | 214.0 | cursors |
| Noise, both sides at Q = 7.03 | -14.1 | 1 mV rms at the LA input |
| Latch offset, both sides | 0.0 | latch run over an LA gain of 14.8 |
| Margin | 199.9 | |

`python3 -m model budget PARAMS --channel C --setting S [--codes HISTOGRAM.json]` prints both tables. Without a histogram the dither item is taken as 4 codes at the mean step, as the architecture allocates it.

## What the model leaves out

- The offset loop is taken as ideal: the LA's own offset is removed, and only the latch offset is applied.
- Supply ripple is not modelled. Its timing item is the specification's 8 ps limit on the clock path.
- The AC coupling's droop and the LA's limiting do not enter the decisions of the link or the statistical eye, which both use the linear chain.
- Random jitter is applied to the sampling instant, so transmitter and receiver jitter are lumped.
- The latch is a sign decision on the average over its aperture, centred on the sampling instant. The block run defines the aperture as a window that reaches to the flip, so the centring is the model's choice. Metastability beyond the aperture is not modelled.
- The LA's input offset in the DC fit and the gain difference between the tanh cascade and the measured transfer are recorded in the parameter file, and only the measured gain is used.

## Tests

tests/test_model_*.py build their own block folders and pulses. A pulse of 100 mV with a 30 mV postcursor and 100 ps ramps has a worst-case eye of 140 mV and 0.97 UI, worked out by hand, and both the peak distortion and the deterministic eye must give that. A factor of two in the pulse, a pulse of the wrong sign and a later edge each show in the figures. The link must return the PRBS7 it sent in the port order of the lane and fail in any other order, its edge bits must equal equal neighbours, and with a frequency offset of ±1000 ppm and the code rotated by hand over twelve turns it must lose no bit. Its error count with 40 mV of noise must match the statistical eye. Every garbled or missing block result and parameter file must fail with the name of the file.
