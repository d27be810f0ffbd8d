# Block runs lost the interpolator crossings on the extracted clock path

The first lane bench at ss on the extracted clock path stopped in its block runs with "pi_wave.txt: code 0 has no data falling crossing in its reading window" (`signoff sim signoff/forcml.toml lane --corner ss`, first layouts). The same run at tt passed.

bench/blocks.tcl schedules each code change a fixed time after the predicted data clock crossing and reads the crossings between two changes. The prediction was the schematic's code 0 crossing at tt, 752 ps modulo 1 ns, and a change fell 620 ps after it, so a corner could cross at most 120 ps later than predicted before the data falling crossing slipped past the next change. The schematic crossed 72 ps late at ss. The wiring of the drawn cells added 47 to 55 ps, which took ss to 876 ps, 124 ps late.

We took the prediction from the extracted clock path at tt and moved the change to 680 ps after it, between the data falling and edge falling crossings at every corner. With the present cells the code 0 crossing lies at 728, 806 and 663 ps at tt, ss and ff (bench pi, extracted), inside a window of -186 to +180 ps around the prediction. The lane at every corner then ran its block decks, and the CI run gave 0 errors at tt, ss and ff.

The first layouts also cost the data clock at ss 19 % of its swing, 511 mVpp at its weakest code against 629 on the schematic. The wider crossbars of doc/attempts/clock_ripple.md raised it to 796 mVpp extracted (doc/layout.md).
