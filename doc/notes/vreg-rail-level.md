# Clock rail level against the pass device's drop

The clock rail was first aimed at about 1.00 V. At ss the supply's ripple trough is 1.11 V, which leaves 0.11 V across the pass device. A pMOS of 0.13 um carrying 26 mA there has an output conductance of about three times its current per volt (ngspice by hand on the kit's ss models at 100 C, one device), so near 90 mS against the rail. With any decoupling we could place, the rail then carried far more than 6 mVpp for 60 mVpp of supply ripple at 10 MHz.

The rail was then lowered so that the pass device kept at least 0.2 V at the ss trough. The reference placed the interpolator slices' output common mode near 0.5 V at every corner, which put the rail at 0.88 V at ss, 0.83 V at tt, 0.81 V at ss with res bcs at -20 C and 0.79 V at ff (bench vreg, signoff sim at each corner, schematic). The drop across the pass device at the trough was 239 mV at ss.

## Raised for the slices
At 0.88 V the slices' unit sources and the clock buffers lost their drain room at ss (slice margin -51 mV, bench clock_dc with the regulator in the deck), and the stages needed about 0.95 V there. Two changes raised the rail while keeping the pass device out of triode at the trough:
- The pass device doubled its length to 0.26 um and its width to 16 mm, with its mirror diode and the two capacitors that hold the gate to vdd doubled as well. Its output conductance halves, so 0.13 V across it still held the 10 MHz ripple to 5.4 mVpp at ss, where the 0.13 um device gave 9.2 mVpp.
- The reference's nMOS floor narrowed from 5 to 3.6 um, which lifts vclk to 0.93 V at ss, 0.87 V at tt and 0.81 V at ff with the third sampler driver on the rail (28 to 30 mA).
The drop across the pass device is then 175 mV at the ss trough, and the rail falls 9.9 mV when the supply falls by 30 mV there, against the 10 mV of row vreg_line. That is the tightest row of the regulator, and the row vreg_dropout now asks for 140 mV.
