# Size of the datasheet eye plot

## Failure

The first eye plot of doc/datasheet.py, four panels of about 140 translucent two-UI traces each at 100 dpi, came to 159 kB with only three panels filled, over the 150 kB that we keep every plot in doc/ under. The blending of many translucent lines leaves a great many distinct colours, which PNG compresses badly. The optimising PNG writer saved only 5 %.

## Fix

doc/datasheet.py renders every plot to memory and writes it in a 64-colour palette. The eye plot fell to 56 kB, the bathtub to 20 kB and the training trace to 16 kB, with no visible change at 100 dpi. With the fourth panel filled (a test build in which the tt lane run stands in for lane_short) the eye plot is 67 kB.
