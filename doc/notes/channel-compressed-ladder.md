# Compressed ladder lost too little

Taking the delay out by keeping the line's full R(f) and G(f) with only 0.2 ns of its L and C, and
the rest of the delay in the T line, does not work. With R near or above omega L, the shortened
line is no longer a low-loss line.
Its impedance rises well above 50 ohm, and the long channel lost only about 8 dB at 1 GHz where
the full-length line loses 14 dB (continuous lines, numpy ABCD).

We now fit the line's excess propagation E(f) and give the series branch 50 ohm times E and the
shunt branch E over 50 ohm. The ladder then stays matched at any delay, and its pulse is within
0.6 % rms of the FFT of the analytic S21 (tests/test_channel.py). What remains is a loss up to
0.5 dB too low below 30 MHz in the long channel, where the real line is mismatched.
