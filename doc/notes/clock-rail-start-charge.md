# Coupled clock path charged at the operating point

With the clock path on vclk and its stages AC coupled, the data slice lost its clock at every code where the Q axis carried current. At code 16 the data slice output swung under 80 mVpp around 0.90 V instead of about 340 mVpp around 0.68 V (clock_stages on an ideal 1.00 V vclk, static code, ff, ngspice by hand, drawn cells extracted).

The quadrature source put the Q clock at its negative peak at time zero, so the operating point charged the coupling capacitors of the Q chain to a differential of about 0.3 V. Once the clock ran, that charge stayed as an offset that saturated the Q shaper and its slice input, and the 110 kohm bias resistors would have taken about 400 ns to clear it.

The bench clock now sits at its midpoint for the operating point and starts at time zero (bench/quadrature.spice), so every coupling capacitor starts empty. The same static run then gave 340 mVpp at the slice output, and the Q shaper inputs averaged within 0.5 mV of each other.
