# CML-to-CMOS converter: supply current

## What we saw

The c2c bench (signoff sim, schematic) drives one converter with a 1 GHz clock into a flip-flop clock pin, an inverter and 10 fF of wire, and averages its own supply current over four cycles. It reads 559.2 uA at tt, 536.8 uA at ss and 595.4 uA at ff, against the 0.5 mA a converter that the power budget carries. `make crossed` gave 520.6 to 592.9 uA at the four crossings.

## Cause

The CML input stage is sized for 0.5 mA (20 bias units of 25 uA), so its tail alone takes the whole budget, and the switching current of the inverter chain, the keeper pair and the output inverter comes on top. The data converters see at most one edge a nanosecond, half as many as the clock converters that this bench stands for, so they draw somewhat less.

## Fix

None yet, so the row c2c_current stands on the open list. The tail could give up two units if the 1.6 kohm loads grow to keep the 0.8 V swing, or the budget could be restated with the inverters counted apart from the CML stage.
