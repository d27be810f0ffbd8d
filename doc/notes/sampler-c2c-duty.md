# CML-to-CMOS converter: front end and duty cycle

## What we saw

- A five-transistor amplifier (nMOS pair, pMOS mirror) with two inverters had its input pair in triode at the balanced point, with -94 mV of margin at tt and -147 mV at ss. The pMOS diode needed about 0.8 V of gate drive at 0.2 mA.
- A resistor-loaded pair followed by inverters gave a duty cycle of 37 to 60 % across corners, and a pMOS common-source stage on the resistor outputs did not switch at all.

## Cause

The low-voltage pMOS needs a gate drive of about 0.7 V for useful current. A CML swing that hangs from vdd gives it no more than about 0.55 V, and a pMOS diode leaves too little room for the nMOS pair below it. The resistor-loaded outputs swing between about 0.6 V and vdd, so a plain inverter sits well below the middle of that swing and turns edges into duty-cycle error. A 1.6 kohm load with 0.5 mA cannot pull the low side further because the on device reaches triode near 0.45 V.

## Fix

- Both resistor outputs drive equal inverters with a strong pMOS (4u against 0.4u), which puts the trip near the middle of the swing.
- A weak cross-coupled inverter pair between the two first-stage outputs pulls complementary edges together.
- A weak second-stage pMOS compensates the slow rise of the first stage. The duty cycle reads 48 to 52 % at tt, ss and ff (schematic, cml2cmos bench).

## On the AC-coupled clock

On the latch clock requirement (a 0.75 Vppd sine on a ground-referenced 0.83 V) the clock converter reads 50.4 % at tt, 53.1 % at ss and 48.8 % at ff, with the rising edge 31 ps ahead of the falling one at ss (c2c bench, signoff sim, schematic). The earlier cell on a 0.8 Vppd clock read 53.0 % at ss (the c2c deck of a signoff run, by hand), so the change comes with the clock and not with the wider tail. Both clock converters skew alike, so ckd and ckdb are no longer complementary to within 2 % at ss. No fix yet.
