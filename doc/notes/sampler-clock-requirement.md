# Latch clock requirement

The 0.55 V that a CML latch needs is the swing of its data outputs (tail current times load), not a figure for its clock. The clock only has to switch the clock pair of each latch, and we count the pair as fully switched when its off switch keeps less than 5 % of the tail at the clock peaks. The sampler bench prints that share over the bits, at the corner's supply and 30 mV below it (clock_off_pct, clock_off_trough_pct), beside the clock's differential amplitude and its rise time from 20 to 80 % at the sampler pins (clock_mvppd, clock_rise_ps).

We swept the amplitude of a 1 GHz sine on 0.83 V at ss, with the sampler behind the front end (sampler bench, signoff sim at ss with `--at ckpp=...`, schematic, final cells):

| Clock (mVppd) | Off share at 1.14 V (%) | Off share at 1.11 V (%) | Latch swing (mV) | Clock to output (ps) |
|---|---|---|---|---|
| 500 | 11.5 | 13.4 | 464 | 86 |
| 600 | 7.0 | 8.5 | 514 | 90 |
| 700 | 3.8 | 5.0 | 548 | 92 |
| 750 | 2.7 | 3.7 | 561 | 92 |
| 800 | 1.9 | 2.7 | 571 | 93 |
| 920 | 0.8 | 1.2 | 589 | 93 |

The share left in the off switch comes straight off the holding latch's swing, and both limits fall near 700 mVppd. The latch clock must therefore reach 0.75 Vppd differential at every interpolator code at ss, with edges at least as fast as a 1 GHz sine of that amplitude (205 ps from 20 to 80 %, 2.4 V/ns at the crossing). The sampler and cml2cmos benches run on exactly that clock, and the row sampler_clock_switching holds the share to 5 % at the trough.

The clock's common mode sets the other side of the trade. A lower common mode takes room from the latch and converter tails at the trough, and a higher one leaves more current in the off switch, because the hot ss device is close to conduction at 0.3 V of gate drive. At ss with a 0.75 Vppd clock, the common mode at 0.80 V leaves 9.3 mV of tail margin at the trough and a swing of 570 mV, while at 0.86 V the swing falls to 548 mV and the off share at the trough reaches 5.4 % (sampler bench, signoff sim at ss with `--at ckcm=...`, schematic). We therefore hold the common mode between 0.80 and 0.85 V and run the benches at 0.83 V. A larger clock widens the window upward.

The data clock of today's clock path on vdd is a near sine of 744 to 946 mVppd over the codes of one quadrant at ss, weakest halfway between two phases (model bench block run at ss, drawn clock path extracted), so its weakest code sits at the requirement. We did not run the sampler on that clock itself, nor on the clock path of the regulated rail.
