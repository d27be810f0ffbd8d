# Pass gate held by its own gate-drain capacitance

The pass device's gate is the diode of a mirror on vdd, so it should follow vdd and leave only the output conductance to couple the supply into the rail. The 8 mm pass device has 4.5 pF from gate to drain, nearly as much as from gate to source (ac run by hand on one device at tt). Tied to the quiet rail, it held the gate back, and the pass current carried the supply ripple as if through a capacitor of about N times 4.5 pF, N being the mirror ratio of 200. The rail saw -8.5 dB of the supply at 10 MHz and -18 dB at 100 MHz (ac runs by hand on the regulator, tt, schematic).

A 5.8 pF capacitor from vdd into the source of the sink's cascode now supplies the current that the gate-drain capacitance draws, so the gate node loses nothing, and 9.6 pF from gate to vdd holds the gate above the gate pole. Left out, the injection alone costs 11 to 15 dB at 10 MHz (ac runs by hand at ss and tt), and the planted fault vreg_injection_left_out shows 8.5 mVpp there at tt against 1.6 mVpp with it (bench vreg, signoff sim, tt, schematic).
