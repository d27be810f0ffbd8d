# Sampler clock amplitude at ss

## What we saw

We restated the clock buffer's swing row as the differential amplitude that fully switches a latch clock pair, meaning that the off side carries under 5 % of the tail. A DC sweep of cml_latch at ss with the clock at 0.85 V puts that at 380 mV (the off side carries 9.9 % at 300 mV and 1.3 % at 500 mV). The drawn buffer alone meets it: 412 mV behind its output coupling, driven by the bench clock (bench clk, signoff sim at ss, extracted).

The whole clock path does not. On the pi sweep at ss the data clock at the sampler pins swings 586 mVppd at its weakest code, an amplitude of about 293 mV, and the edge clock 707 mVppd at code 0 (bench pi by hand, clock_stages on an ideal 1.00 V vclk, drawn cells extracted). The clock path on vdd gave 629 mVppd at its weakest code, so it fell short as well.

## Cause

The slices put out about 200 mVpp a side at ss, and the two sampler drivers give a gain of only about 1.3 and 1.5 at 1 GHz with their 49 ohm degeneration. Each of the two coupling networks ahead of them keeps 91 to 95 % of the swing, and the output coupling into four latch clock pairs and two converters keeps about 91 %.

## Fix

None yet. A third driver stage on each clock, or a driver cell without degeneration for the last stage, would reach the 380 mV. Either adds 2 mA a clock to the rail and needs the sampler and its converters to be checked on the real ss clock, as the design review asks.
