# Interpolator bench on a slice with an inverted axis

We tried the planned fault of an interpolator slice with one axis sign inverted on a copy of the project, with the gates of the I sign crossbar exchanged. The pi bench at ss (signoff sim, schematic) then printed no figures at all: its measure of the edge clock's rising crossing after each data clock crossing found nothing in its window, and the tool voids a run whose other figures rest on a failed measure. A run that measures nothing is not a caught fault, so the fault was not entered.

The fix is in the bench, not the circuit. It must read each code's data and edge crossings wherever they fall in the period, so that a backwards or missing step shows as a negative step in pi_min_step. Until then the fault stays on the open list.

The bench now searches each code's data crossing over a whole clock period and runs 1.6 ns past the last window, so the edge crossing after it always exists. We repeated the trial on the bench of the third mismatch attempt, with the gates of the I crossbar exchanged in a copy of the slice netlist (the signoff deck at ss run by hand in ngspice, schematic). Every figure was read, and every step was negative, from -25.5 to -12.5 ps, so pi_min_step catches the fault. The [[fault]] entry and its patch are not entered yet.

