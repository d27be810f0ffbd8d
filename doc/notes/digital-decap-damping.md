# Decap damping and the die impedance peak

A decap damped only by its own series resistor has no sharp die impedance peak once Q is near 1. With 650 pF and 1.5 ohm the maximum of the die impedance moved up to 275 MHz, above ck250, although the package loop itself resonates at 197 MHz. Reading the resonance off that maximum would have put it on the wrong side of 250 MHz.

We therefore size the decap for the loop resonance and read both figures off the loop. The supply bench probes the package and decap currents in its ac run, takes the frequency at which the loop reactance changes sign as the resonance, and takes the package reactance there over the loop resistance as Q. We chose 800 pF (the geometric middle of 125 and 250 MHz is 177 MHz) and 1.5 ohm, which gives Q near 0.75 before the lane's own load adds damping.
