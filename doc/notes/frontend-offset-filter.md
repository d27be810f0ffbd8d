# Offset loop low-pass leakage

## Failure
The offset loop's 10 us low-pass first used 20 pF of nMOS gate capacitance a side behind 500 kohm strips. The gate tunnelling current was about 115 nA a side at 0.9 V, which dropped the filtered common mode by 57 mV and let the filtered difference reach only about three quarters of the sensed one, so the loop gain fell by a quarter. A mismatch in that current between the two sides would also appear as an offset at the LA output.

## Fix
The filter is now a 9.6 pF cmim (80 um x 80 um) across filtp and filtn behind the same strips, which gives the same differential time constant with no DC current. bench/la.sp gives a closed-loop corner of 72 kHz at tt, 49 kHz at ss and 99 kHz at ff (schematic). With 10 mV of offset at the pads the LA output settles at 17 mV instead of the 77 mV it would show without the loop (scratch operating point at tt).
