# Eye phase grid

The eye is folded on a grid of at least 1 ps. The first version took the number of phases as the ceiling of 500 ps over 1 ps, which rounds to 501 in floating point, so the grid came out slightly finer than meant and the phases no longer fell on whole picoseconds. We now allow a tolerance of a millionth of a step before taking the ceiling, which gives 500 phases at 2.0 GBd.

While writing the eye tests we also found that a signal with only duty-cycle distortion (rising crossings late, falling ones early) has no closed phase under our definition of height (lowest one minus highest zero, with no fixed threshold). The whole signal sits at one rail between the two crossings, so the ones and zeros stay apart there. The width test therefore uses crossings that move both ways on both edge directions.
