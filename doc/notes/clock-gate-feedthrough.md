# Gate-drain feedthrough of the idle mixer axis

With the crossbar switches widened to 4.5 um, the steps into the sign-change codes (16, 32, 48 and back to 0) grew to 23.5 ps at tt and 29.6 ps at ff, over the 25 ps limit (sweep by hand on the pi deck, schematic). A static run with all units on Q and si switched alone showed the cause: the data clock moved 16.4 ps at ff although the I axis carried no current. With the 1.5 um crossbar the same run moved it 4.5 ps.

The gate-drain overlap of the 120 um of pair width on each side couples the slice output back to the mixer gates. Through the low-resistance crossbar this signal reaches the shaper lines, which the other slice mixes, and its sign follows the sign line of the idle axis. A wider crossbar therefore moves the clock more when a sign line moves.

Each slice now has four nMOS dummies of 60 um (half the pair width, since source and drain both tie to the output). Each ties a gate node to the opposite output, so its overlap cancels that of the pairs. The same static run then moved the data clock 3.6 ps at ff and 0.6 ps at ss, and the largest sweep steps fell to 19.7, 22.2 and 20.4 ps at tt, ss and ff before the unit trim.
