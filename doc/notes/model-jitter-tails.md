# Random jitter tails in the statistical eye

## Failure

The statistical eye convolved the bathtub with the random jitter out to 12 sigma (36 ps) only. Where the eye is clean, the rate is set by the jitter's tail past the eye's edge, more than 36 ps away, so the printed error rate came from the noise alone. On the codes locked at 0 ppm in the model bench at tt (run B of doc/model.md) the cut gave log10 BER = -2156 against -651 with the whole tail. A 100 mV pulse with edges one grid step wide, sampled 45 ps inside an edge with 3 ps rms of jitter, read -2174 where the Gaussian tail gives log10(Q(15) / 2) = -50.74.

## Cause

The cut was set for speed and for rates near 1e-12, where 12 sigma is ample. The rates far below that, which the model prints as an estimate, are made by the part of the tail that the cut dropped.

## Fix

- The convolution runs circularly over the whole UI, 500 cells, with both the weights and the rates as logarithms.
- Each weight is the Gaussian's mass over its 1 ps cell, from the tail function, and not its density at the centre. At 15 sigma the density falls by a factor of 150 within a picosecond, so point weights read the test pulse 0.4 decades low (-51.13).
- The rate between grid phases is read linearly in log10 BER, so a code's phase is not rounded to the picosecond, which at 15 sigma would move its rate by one decade.
- The model bench prints the timing margin of the locked codes at 1e-12 beside the rate, which says the same thing in picoseconds (153.5 ps at tt, run B).

tests/test_model_eye.py checks the test pulse on both edges to 0.02 decades and one grid step closer. With the 12 sigma cut put back by hand it read -2174, so the test fails on it.
