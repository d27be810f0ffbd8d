# Pad mean and PRBS7 imbalance

The lane benches print the mean pad differential to show that the AC coupling starts empty. In a proxy run (our PRBS7 source through the long channel into a 100 ohm termination, with behavioural stand-ins for the receiver, not the lane) the mean over the 248 compared bits read about 17 mV with correctly centred sources. The offset was not in the coupling at all. PRBS7 holds one more one than zeros per 127-bit period, but a window of 240 to 250 bits can hold ten more, and at 0.4 V a side that alone is about 16 mV.

We now take the pad mean over the largest whole number of pattern periods from the first compared bit. The same proxy then reads about -3 mV, and with the sources held at the first bit's level for the operating point it reads about +364 mV, so the coupling fault still stands out.
