# Input offset of the data path

The limiting amplifier carries a continuous-time offset loop (cell offset_loop, placed in la). It senses the LA output, which is the sampler input smp/smn, through two rppd strips of 970 um x 0.5 um into a 9.6 pF cmim across filtp and filtn, about a 10 us differential time constant. An 80 um / 0.5 um pair with a tail of 8 reference units (about 200 uA at tt) converts the filtered difference into a current that it draws from the CTLE output, which is the LA input. The filter carries no DC current, so with the loop settled the differential voltage across the cmim equals the residual offset at the sampler input.

The loop divides every DC offset that arises ahead of the LA output by 1 + T. We measured T with a 1 mV source in series with the LA input on the nominal bench circuit, once with the loop closed and once with the sense inputs of offset_loop tied to the LA output common mode (ngspice by hand on the signoff decks of the nominal runs below, schematic).

| corner | LA output, loop open | LA output, loop closed | 1 + T |
|---|---|---|---|
| tt | 14.78 mV | 3.28 mV | 4.51 |
| ss | 13.10 mV | 3.60 mV | 3.64 |
| ff | 16.07 mV | 3.04 mV | 5.29 |

The loop's closed-loop corner is 49 to 99 kHz over the corners (bench la), so it has no effect on the gain at 100 MHz.

## The bench

Bench `offset` (bench/offset.sp) gives the figure of row input_offset. The row asks for the mean plus and minus 3 sigma of 10 mismatch samples at tt to lie within -10 to +10 mV.

- The data path is connected as in rx_lane. The pads carry rx_term with vcm from the bias cell, the CTLE drives la, and smp/smn carry the four samplers and 40 fF of wire on each side. The bias cell is fed with 50 uA as in the lane bench.
- The samplers have static clocks, two masters tracking and two holding, as in bench la. Their inputs are gates, so they load the operating point only through the gate current.
- The CTLE is in the long setting (long at vdd through 1 kohm). At tt rx_logic trains the long setting on the long channel.
- The pads are AC coupled through 100 nF from 50 ohm sources and carry 200 fF each, as in the lane bench. The sources carry only the ac stimulus, so the pads rest at the termination common mode with no signal.
- An operating point gives the settled loop, and a single-frequency ac run at 100 MHz gives the pad-to-sampler gain at the same operating point.

The deck prints three figures.

| figure | meaning |
|---|---|
| sampler_offset_mv | v(smp) - v(smn) at the operating point, in mV |
| gain_100mhz_db | (smp - smn) / (padp - padn) at 100 MHz, in dB |
| input_offset_mv | sampler_offset_mv divided by the linear gain at 100 MHz, with the sign of its real part |

The gain at 100 MHz has a positive real part in every run below, so input_offset_mv carries the sign of the sampler offset.

We checked once that the operating point is the settled state. On sample 8 a transient started from equal filter nodes (`.ic` at 0.9 V on filtp and filtn) showed 145.8 mV at the sampler input at 0.1 us, 47.4 mV at 5 us, 36.5 mV at 10 us, 35.15 mV at 20 us and 35.132 mV at 40 us, against 35.132 mV from the operating point (ngspice by hand on the signoff deck of tt sample 8, schematic).

## Results

`signoff sim signoff/forcml.toml offset --corner tt -j 2 --out build/offset_run`, schematic, tt, seeds 1 to 10 from signoff.

| sample | sampler_offset_mv | gain_100mhz_db | input_offset_mv |
|---|---|---|---|
| 1 | 24.52 | 18.82 | 2.811 |
| 2 | -8.87 | 18.80 | -1.018 |
| 3 | -10.41 | 18.28 | -1.268 |
| 4 | 2.04 | 18.53 | 0.242 |
| 5 | -14.38 | 18.87 | -1.639 |
| 6 | -5.14 | 18.49 | -0.612 |
| 7 | -17.92 | 18.55 | -2.119 |
| 8 | 35.13 | 18.39 | 4.227 |
| 9 | -14.18 | 18.68 | -1.650 |
| 10 | 13.50 | 18.84 | 1.542 |

| statistic | input_offset_mv | limit |
|---|---|---|
| mean | 0.052 mV | |
| sigma | 2.137 mV | |
| mean - 3 sigma | -6.36 mV | at least -10 mV |
| mean + 3 sigma | 6.46 mV | at most 10 mV |

The row is met on the schematic with 3.5 mV of margin on each side. Every cell of the bench is simulated from its schematic, since none of them has a layout yet.

Without mismatch the offset is below 1 nV at every corner, and only the gain moves (`signoff sim signoff/forcml.toml offset --corner C --samples 0 -j 2 --out build/offset_C`, schematic).

| corner | gain_100mhz_db | input_offset_mv |
|---|---|---|
| tt | 18.47 | 0.000 |
| ss | 17.77 | 0.000 |
| ff | 19.04 | 0.000 |

The row is judged at tt only. For the datasheet, the same 10 seeds at the other corners (`signoff sim signoff/forcml.toml offset --corner C -j 2 --out build/offset_C_mm`, schematic) give a sigma of 2.60 mV and a band of -7.67 to 7.94 mV at ss, and a sigma of 1.84 mV and a band of -5.49 to 5.52 mV at ff. The ss band is the widest, and 1 + T is lowest there.

## Where the offset comes from

We switched the kit's mismatch off (mm_ok = 0) on every device except one group and ran seeds 1 to 40 for each group (ngspice by hand on the tt sample deck, schematic, op and ac as in the bench). The groups do not draw the same random numbers as the full samples, so only the sigmas compare.

| group | sigma at smp - smn | sigma at the pads | share of the summed variance |
|---|---|---|---|
| CTLE stage 2 (pair 0.64, loads 0.81, tails and switches 0.40 mV) | 10.96 mV | 1.29 mV | 41 % |
| LA stage 1 pair | 8.80 mV | 1.03 mV | 26 % |
| CTLE stage 1 (pair 0.48, loads 0.53, tails and switches 0.27 mV) | 7.74 mV | 0.91 mV | 20 % |
| LA stage 2 | 5.06 mV | 0.60 mV | 9 % |
| LA stage 1 loads | 2.55 mV | 0.30 mV | 2 % |
| LA stage 3 | 2.05 mV | 0.24 mV | 1 % |
| offset loop pair | 0.53 mV | 0.06 mV | 0.1 % |
| every device | 17.47 mV | 2.06 mV | |

The LA tails, the strips, filter and tail of the offset loop, the bias cell, the termination and the samplers give no offset at all, because no differential DC current flows through them. The offset loop's own pair adds its offset directly at the sampler input, but at 0.5 um length it is small beside what the forward path leaves after the division by 1 + T. Most of the rest comes from the 0.13 um pairs of the CTLE and the first LA stage and from the CTLE load resistors.

A larger loop gain is the lever if the margin must grow. With the offset loop tail at 16 units instead of 8, 1 + T rose from 4.51 to 6.60 at tt and the sigma at the pads fell from 2.02 to 1.39 mV over seeds 1 to 20 (ngspice by hand, schematic). The tail current rose from 206 to 407 uA, the CTLE output common mode fell by 12.5 mV and the gain at 100 MHz by 0.09 dB (18.47 to 18.39 dB), so the LA headroom would have to be checked again at ss.

Note that the kit's rppd mismatch model centres every resistor about one mismatch sigma high (+0.45 % over 60 seeds for the 3 um x 2.27 um LA load, whose sigma is 0.59 %), and the same shift remains with mm_ok = 0. The samples therefore read about 0.15 dB more gain than the nominal run (18.63 dB mean against 18.47 dB at tt). Matched pairs shift together, so the offset is not affected.
