# Interpolator code of the lane bench

prbs_tt runs with one fixed interpolator code, set by `.param code` in bench/prbs_tt.sp, while the lane bench runs at the code that rx_logic finds on the model. prbs_tt now uses code 12. We first chose code 16 from two block runs at typical, both on the schematic, as below, and moved to code 12 when the clock path was resized for matching, which added about 124 ps of delay.

- The eye at the sampler input, from a prbs_tt run at code 5 (signoff sim, tt, 144 bits compared, 0 errors). The data path does not depend on the code. The post script found the data 4635 ps behind the transmitter at the sampler input, with the eye open from 31 to 469 ps into each bit. The middle of the open run is at 4885 ps, which is 385 ps modulo the 500 ps bit.
- The interpolator sweep of doc/pi_steps.md (bench pi, signoff sim, tt). It gives the rising crossing of the data clock for each code, modulo the 1 ns clock period, from the bench's I clock crossing. D0 samples at that crossing and D1 500 ps later, so the sampling phase within a bit is the crossing modulo 500 ps.

On the first clock path code 16 crossed at 878 ps, 378 ps into the bit and 7 ps ahead of the eye centre, about 210 ps from either edge of the open run. On the resized clock path the block runs at tt (bench/blocks.tcl through `signoff sim bench/blocks.toml blocks --corner tt`, schematic) give code 16 at 998 ps and code 12 at 931 ps, and a sampling instant 45 ps ahead of the clock crossing, so code 12 samples 385 ps into the bit, at the eye centre, and code 16 only 16 ps from the end of the open run. Code 44 gives the same phase as code 12 with D0 and D1 exchanged.

An earlier clock path, whose sampler drivers were slowed by the shaping capacitor, passed at code 0 but failed at code 5 with 1 error and 11 edge errors in 136 bits, although the eye at the sampler input was 0.88 UI wide. The clock swing at the samplers, not the eye, was short there (see the note on the clock driver swing).

The choice has not been confirmed by a sweep of the lane on transistors. `make code-sweep` runs prbs_tt at every fourth code over one bit (codes 0 to 28) and prints the errors of each; it costs about 13 CPU minutes a code and is not part of CI.
