# Reference ripple through the amplifier's inputs

The first run of bench vreg at tt gave 5.5 mVpp on the rail for 60 mVpp of supply ripple at 10 MHz. The reference carried the ripple at -24 dB (ac run by hand on the regulator with the bias block, tt, schematic): the reference-side input and the cascode of the sink both have their gate on vref and their drain on the pass gate, which follows vdd, and vref leaves the bias block through a divider of about 63 kohm with 2.4 pF.

A 15 pF capacitor on vref inside vreg_clk now holds the reference ripple at -41 dB, and the rail carries 1.6 mVpp at 10 MHz at tt and 2.4 mVpp at ss (bench vreg, signoff sim, schematic).
