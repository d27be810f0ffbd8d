# Axis sign changes disturb the clock phase

Both slices hang on the same shaper outputs, and the edge slice takes the Q clock on its I axis. The pMOS sign crossbar of one slice therefore switches on a clock that the other slice may be carrying at full weight. Each crossbar gate is driven by an inverter with a 4 um pull-up and a 0.5 um pull-down, so a switch turns off fast and on late and the two shaper outputs are never shorted.

A sign change still moves the data clock. With code 16 held and si switched alone (bench/pi.sp sources with a fixed code, schematic, tt), the Q shaper output crossing moved 5 ps early and the data slice's Q mixer input 14 ps early, and both recovered over about 3 ns. The same happens at codes 32, 48 and 0. A 100 pF capacitor on each bias line and a four times stronger crossbar pull-down changed nothing, so the bias lines and the switch timing are ruled out. We have not found the cause. One candidate is the floating common source of the empty axis's pairs, which stays charged for the old polarity.

The sweep now holds the four sign-change codes 4 ns longer so that their crossings are read settled. The transient itself remains, and the samplers will see it for about 3 ns after each sign change.

With the 4.5 um crossbar of the third mismatch attempt the transient grew to 17 ps at ss and decays over about 4 ns (si switched alone at code 16, pi deck by hand, schematic, ss). Tying the edge slice's si low removed it, so it comes from the other slice's crossbar. When the idle axis of the edge slice changes sign, its gate nodes are reconnected to the opposite Q shaper line and dump their charge on the lines that the data slice mixes. The bench now holds the sign-change codes 3 ns beyond a 2 ns dwell and reads them 5.1 ns after their change, 0.25 ps from settled at ss. The transient itself remains.
