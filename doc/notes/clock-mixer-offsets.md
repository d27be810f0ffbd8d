# Interpolator steps under mismatch: offsets ahead of the mixers

The second attempt at pi_max_step_mismatch missed by 0.44 ps, and sizing the slice units was the planned next step. Before sizing, we reran samples 1 to 4 of that design with the pi sweep (ngspice by hand on the signoff deck with a 30 ps step, schematic, tt, kit mismatch models) and summed the 16 steps of each quadrant. Nominally every quadrant spans 250 ps. In the four samples the spans ranged from 206 to 294 ps, and the data-edge spacing from 197 to 291 ps. The steps of a quadrant moved together by 2 to 4 ps, so the largest steps came from whole quadrants, not from single units.

An offset on one axis moves that axis's rising crossing one way for the plain sign and the other way for the inverted sign, so it stretches one quadrant and shrinks the next. The offsets were in the clock chain ahead of the mixers:

- Over 30 seeds (operating point, tt) the shaper outputs carried 11 to 16 mV rms of differential offset, which reaches the mixer gates unchanged.
- The crossbar on resistance (1.5 um pMOS) and the pair gates cut the 1 GHz swing from 686 mVpp at the shaper to 219 mVpp at the gates, so the same offset cost three times the time.
- At minimum length the kit's length variation does not shrink with area. A 150-device Monte Carlo at fixed bias gave 3.8 mV rms pair offset for the clk_buf pair at 48u/0.13u and 1.7 mV at 48u/0.26u, and 7.1 mV for a 1u/0.13u slice unit pair with 6 fingers against 3.2 mV at 2u/0.26u.

We changed the following, all in schematic runs first.

- clk_buf: input pair 96u/0.26u (same W/L, twice the length), loads 4 um wide, degeneration 49 ohm. The shaper output offset fell to about a third. The lower threshold of the longer pair also raised the tail margin at ss from 45 to 153 mV (bench clk).
- pi_slice: crossbar switches 4.5 um, so the gates keep about 60 % of the shaper swing. Mixer pairs 1u/0.26u a unit, whose threshold is lower, so the unit sources gained headroom. Unit sources and the bias diode 4u/1u.
- clock_path: shaping cmim 16 um, so the third harmonic at the mixers stays under 5 % with the wider crossbar.

AC coupling of the shaper outputs into the slices removed the offsets as well, but the coupled nodes then held the charge that a sign change dumps on them for several nanoseconds, and the steps after each sign change grew to 20 ps. We did not keep it.
