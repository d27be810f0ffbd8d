# Demultiplexer bench run time

The first demux bench checked eight words per stream over 47.5 ns with a 10 ps print step and took nine CPU minutes at tt on a loaded machine (an earlier 2 ps version was stopped). ngspice caps its internal step at the print step, so thousands of points were forced on some 2,000 transistors even between edges.

We now release reset at 1.25 ns, check the four words per stream whose loads fall in the first 27 ns (16 words in all), print every 50 ps and read crossings off the raw points with a linear interpolation between the two samples around vdd/2. With the flop-based demux4 (492 transistors) the run took 172 CPU seconds at tt (`signoff sim signoff/forcml.toml demux --corner tt`, schematic).

The lean demux4 (368 transistors, see digital-demux-lean.md) brings the same run down to 125 CPU seconds at tt, 110 at ss and 127 at ff (same command per corner, schematic). The four demux4 cells of a lane now hold 1,472 devices instead of 1,968.
