# CML-to-CMOS converter: supply current

## What we saw

The c2c bench (signoff sim, schematic) drives one converter with a 1 GHz clock into a flip-flop clock pin, an inverter and 10 fF of wire, and averages its own supply current over four cycles. With the 20-unit tail and a 400 mVppd clock on 0.9 V it read 559.2 uA at tt, 536.8 uA at ss and 595.4 uA at ff, against the 0.5 mA a converter that the power budget carries. `make crossed` gave 520.6 to 592.9 uA at the four crossings.

On the latch clock requirement (a 0.75 Vppd sine on 0.83 V) and with the 19-unit tail of doc/notes/sampler-trough-headroom.md it reads 535.0 uA at tt, 510.9 uA at ss and 573.7 uA at ff. The 20-unit tail read 522.9 uA at ss on a 0.8 Vppd clock (the c2c deck of a signoff run by hand).

## Cause

The CML input stage is sized for about 0.5 mA, so its tail alone takes nearly the whole budget, and the switching current of the inverter chain, the keeper pair and the output inverter comes on top. The data converters see at most one edge a nanosecond, half as many as the clock converters that this bench stands for, so they draw somewhat less.

## Fix

None yet, so the row c2c_current stands on the open list. The tail could give up two more units if the loads grow again to keep the swing, or the budget could be restated with the inverters counted apart from the CML stage.
