# Reference following the supply at ss

The replica current of the reference came from a unit of the bias block's pMOS mirror, 48u/4u at 0.74 V of source-gate voltage. With only 0.21 V across it at the ss trough it had left saturation and carried 46.7 uA instead of 50 uA, and it moved by 36 uA per volt of supply (ngspice by hand on the mirror at ss). The reference followed vdd, and the rail fell by 14.1 mV when the supply fell by 30 mV at ss (bench vreg, signoff sim, ss, schematic).

The replica now has its own source, a 96u/2u pMOS pair at 25 and 50 uA fed from the iref diode. In weak inversion it stays saturated at the trough and moves by 10 uA per volt (the same run). The rail falls by 8.4 mV at ss for the same step (row vreg_line).
