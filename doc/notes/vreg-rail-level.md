# Clock rail level against the pass device's drop

The clock rail was first aimed at about 1.00 V. At ss the supply's ripple trough is 1.11 V, which leaves 0.11 V across the pass device. A pMOS of 0.13 um carrying 26 mA there has an output conductance of about three times its current per volt (ngspice by hand on the kit's ss models at 100 C, one device), so near 90 mS against the rail. With any decoupling we could place, the rail then carried far more than 6 mVpp for 60 mVpp of supply ripple at 10 MHz.

The rail now sits where the clock stages still have their drain room and the pass device keeps at least 0.2 V at the ss trough. The reference places the interpolator slices' output common mode near 0.5 V at every corner, which puts the rail at 0.88 V at ss, 0.83 V at tt, 0.81 V at ss with res bcs at -20 C and 0.79 V at ff (bench vreg, signoff sim at each corner, schematic). The drop across the pass device at the trough is 239 mV at ss (row vreg_dropout).
