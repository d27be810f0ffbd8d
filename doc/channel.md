# Channels

The lane is driven through one of two channels, both written as SPICE subcircuits by
`channel/gen_channel.py`. The long channel is a twinax cable with a connector at each end and
14 dB of differential insertion loss at 1 GHz. The short channel is a board trace with 5 dB at
1 GHz. These are our own models, and we claim no compliance with any standard.

```
python3 channel/gen_channel.py build/channel [--channel long|short] [--plot doc/channel_loss.png]
```

The output folder must exist. An unknown channel name, a missing folder or a missing plot folder
stops the generator with a message and a nonzero exit. The plot needs ngspice on the path.

| Subcircuit | File | Ports | Loss at 1 GHz | Group delay at 1 GHz |
|---|---|---|---|---|
| channel_long | build/channel/long.spice | inp inn outp outn | 14.00 dB | 4.37 ns |
| channel_short | build/channel/short.spice | inp inn outp outn | 5.00 dB | 2.06 ns |

Each side (p and n) is an uncoupled 50 ohm line referenced to node 0, so the differential
impedance is 100 ohm and there is no mode conversion. The pad and ESD capacitance of each end
is not in the channel and belongs to the bench.

## Line model

We describe each line by its per-metre constants:

- R(f) = R_dc + R_s sqrt(f), with an equal internal reactance, so the skin effect is causal;
- L and C from the delay per metre and 50 ohm;
- G(f) = 2 pi f C tan_delta, with C taken at 1 GHz.

The real part of C follows the wideband Debye form between 1 kHz and 1 THz, so it falls slowly
with log f. A constant C with a G rising linearly in f is not causal, and the R-C branches of
the ladder cannot follow it. The connectors of the long channel are 0.6 nH, 0.3 pF, 0.6 nH
T sections (about 63 ohm and 19 ps). The analytic S21 is the scikit-rf cascade of connector,
line and connector (`analytic_network`).

R_s is the one free constant. The generator solves for it so that the ladder, not the analytic
line, has exactly the target loss at 1 GHz.

| Constant | Long | Short |
|---|---|---|
| Length | 1.0 m | 0.30 m |
| Delay | 4.2 ns/m | 6.8 ns/m |
| R_dc | 0.9 ohm/m | 8 ohm/m |
| R_s (fitted) | 5.33 mohm/m/sqrt(Hz) | 4.47 mohm/m/sqrt(Hz) |
| R at 1 GHz | 169 ohm/m | 141 ohm/m |
| L | 210 nH/m | 340 nH/m |
| C at 1 GHz | 84 pF/m | 136 pF/m |
| tan_delta | 3e-4 | 0.02 |
| Connectors | two, 63 ohm, 19 ps | none |

## Ladder

Each line is a lossy ladder of 16 pi sections followed by a lossless T line (`rel=10`) that
carries the bulk delay, 4.00 ns for the long channel and 1.84 ns for the short one. The ladder
keeps about 0.2 ns of its own. LTRA, TXL and CPL are not used.

We fit the excess propagation E(f), which is gamma times length less the T line's delay, with a
constant, a delay term and seven real poles from 2 MHz to 20 GHz, all with nonnegative
weights. The series branch of the ladder carries 50 ohm times E, as R_dc/2, L and seven
parallel R-L pairs, and the skin resistance rises as sqrt(f). The shunt branch carries E over
50 ohm, as a conductance, C and seven series R-C branches that are the duals of the R-L
pairs, and it also holds the dielectric loss. Because the series and shunt parts keep the ratio
50 ohm squared, the ladder stays matched at any delay and can be made short. Each channel has
about 1070 elements.

Stiff branches are avoided. The fastest pole is 20 GHz, and a PRBS7 pattern through the long
channel gives the same far-end waveform, to within 0.1 mV, with a 1 ps and a 5 ps time step
(ngspice transient, ladder netlist, trapezoidal integration).

## Results

All figures come from the generated netlists in ngspice or from the analytic model. No
transistor is involved.

| Figure | Long | Short | Source |
|---|---|---|---|
| Loss at 1 GHz, ladder | 14.00 dB | 5.00 dB | ngspice .ac of the ladder |
| Loss at 1 GHz, analytic | 13.87 dB | 4.92 dB | analytic S21 |
| Loss at 10 MHz, ladder / analytic | 0.99 / 1.47 dB | 0.46 / 0.57 dB | ngspice .ac of the ladder / analytic S21 |
| Loss at 3 GHz, ladder / analytic | 25.07 / 24.66 dB | 9.84 / 9.85 dB | ngspice .ac of the ladder / analytic S21 |
| Pulse peak, ladder less analytic | -0.33 % | -0.33 % | ngspice transient against FFT of analytic S21 |
| Pulse peak time, ladder less analytic | +2 ps | -2 ps | same |
| Pulse shape error, rms over the pulse | 0.58 % of peak | 0.15 % of peak | same |
| First post-cursor over peak | 0.40 | 0.11 | ngspice transient of the ladder |

The pulse is one 500 ps bit with 60 ps edges (20 to 80 %), 50 ohm a side at both ends.

![Differential insertion loss](channel_loss.png)

The plot shows the analytic S21 (scikit-rf) and an ngspice .ac of each ladder, both with
50 ohm a side, from 10 MHz to 5 GHz.

## Limits of the ladder

- Below about 30 MHz the long ladder loses up to 0.5 dB less than the analytic line. The line's
  own impedance rises to about 80 ohm at 10 MHz, and the matched ladder does not show that
  mismatch. The pulse tail is hardly changed (0.58 % rms above).
- Above 3 GHz the long ladder loses slightly more than the analytic line (about 1.5 dB more at
  5 GHz, where the loss is already above 30 dB).
- The lines are uncoupled, so there is no crosstalk and no skew between p and n.

## Test

`python3 -m pytest tests/test_channel.py -q` generates both channels into a temporary folder and
runs ngspice there, with one thread and its own start-up file. It checks:

- the loss at 1 GHz from an ngspice .ac of the ladder, 14 +/- 0.5 dB and 5 +/- 0.5 dB;
- the ngspice pulse of each ladder against the FFT of the analytic S21 with the same source,
  load and edges: peak within 5 %, peak time within 20 ps and rms error within 3 % of the peak;
- the FFT reference itself, on a thru;
- that the long pulse is lower and later than the short one;
- that a missing output folder and an unknown channel name fail with a message.

The run takes about 12 s.
