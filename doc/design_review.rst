Design review findings
======================

The plan was reviewed by reading before any circuit was drawn, and a second reading of the
plan added the demultiplexer load case at the end of the table. Each finding below is kept with
the failing case, how serious it is, what we changed, and the run that now covers it. Where the
part is not built yet, the run is named and marked as not existing yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The 100 nF coupling capacitors and the 100 ohm load hold the first bit's level for
       10 us, so the pad rides about 380 mV off centre for the whole run.
     - serious
     - The transmitter sources rest at their differential midpoint for the operating point,
       and the first edge starts at t = 0.
     - prbs_tt prints pad_mean_mv (row pad_mean, within 10 mV). The cases with a first bit of
       1 and of 0 are tests/test_pad_mean.py.
   * - 2
     - At 300 ppm the margin scan with the loop open measures drift, not the eye.
     - serious
     - Lock first in the long setting, then scan as an offset on the tracked phase with the
       proportional path frozen.
     - Logic cases train_long_plus_300ppm and train_long_minus_300ppm (same setting as at
       0 ppm, margin within one code), and the model bench's lock runs at +300 and -300 ppm
       (rows lock_ppm, lock_ppm_bits).
   * - 3
     - A 32-code jump to the middle of the run inverts the clock and sends a runt into the
       samplers and the divider.
     - serious
     - The code moves at most one step per word clock in every state.
     - The logic bench asserts in every case that the decoded code never moves more than one
       step per word clock (row logic_failures).
   * - 4
     - A dead input stuck at 0 feeds a self-seeded PRBS checker zeros, so lock is declared.
     - serious
     - A good word needs a nonzero checker state, two transitions and no error.
     - Logic cases dead_channel_zeros, dead_channel_ones and dead_channel_noise, each of
       which must time out and raise fail (row logic_failures).
   * - 5
     - The arctangent weights are exact only for sine inputs. Square edges through one pole
       give steps of 7 to 60 ps.
     - serious
     - Two CML shaping stages ahead of the slices keep the third harmonic under 5 %. A
       residual trim, if any, is fitted over tt, ss and ff together.
     - Bench pi: all 64 steps at tt, min_step_ps and max_step_ps at ss and ff (rows pi_min_step,
       pi_max_step), h3_pct at the mixer inputs. The typical run with the shaper load swept by
       20 % either way does not exist yet.
   * - 6
     - With one code per word and a latency of 4 to 5 words, the limit cycle is 8.5 codes peak
       to peak, more than twice the dither budget.
     - serious
     - Votes feed an accumulator that steps the code at plus or minus 4, and the vote-to-code
       latency is held to 4 word clocks.
     - Every logic case measures the vote-to-t-line latency with a directed impulse against a
       Python reference of the vote and loop filter (3 word clocks, limit 4), and the lock
       cases print the locked code's peak to peak. The model bench takes the locked code
       histogram from the RTL run for the ber row.
   * - 7
     - Mismatch gives about 24 mV of offset at 3 sigma referred to the pad against 10 mV, and
       larger devices cost boost.
     - serious
     - The offset loop in la senses the LA output through a low-pass and injects at the CTLE
       second stage output, with its high-pass corner below 200 kHz.
     - Bench la prints hp_corner_khz. Bench offset (row input_offset) refers the sampler-input
       offset of 10 mismatch samples at tt to the pads (doc/offset.md).
   * - 8
     - A demultiplexer clocked by the edge that launches its sampler's next bit races it, and
       the bit order can change with the corner.
     - serious
     - Each demux4 samples its stream a half cycle (data) or three quarters of a cycle (edge)
       after the sampler's own edge, away from the moment the stream moves. Every word loads
       from the one divider state and is held 4 ns, and ck250 captures all four in one window.
       The bit order is fixed in the port table.
     - prbs_tt prints edge_errors (row prbs_typical_edge_errors). Bench demux prints
       order_errors at tt, ss and ff (row demux_order).
   * - 9
     - A 500 MHz ripple locked to the clock is read at only two phases, so the result depends
       on a phase that the bench fixes.
     - minor
     - The ripple deck steps the ripple phase through 0, 45, 90 and 135 degrees and reports the
       worst of four sampler clocks.
     - Bench ripple (bench/ripple.sp, bench/ripple_post.py, doc/ripple.md) runs the extracted
       clock path at each corner and frequency, prints edge_pp_ps for row clock_ripple and the
       worst clock at each phase. At 500 MHz the four clocks read 6.7 to 19.1 ps with the phase
       on the first clock path, while their worst moved by under 0.4 ps. The row is met at tt
       and missed at ss (doc/attempts/clock_ripple.md).
   * - 10
     - The edge demultiplexers need a CMOS clock too, so five converters are one short.
     - minor
     - Six cml2cmos: four streams, the CMOS data clock and its complement.
     - prbs_tt energy row (energy), with all six in the lane.
   * - 11
     - The slave latch at ss has 0 to 70 mV left over its tail and clock devices.
     - minor
     - Every CML cell's bench prints its smallest saturation margin at tt, ss and ff, which must
       be positive.
     - Rows ctle_headroom, la_headroom, sampler_headroom, clk_headroom and pi_headroom. The
       last two come from bench clock_dc, which reads the drawn clock path through replicas.
   * - 12
     - 1 nH with 400 pF resonates at 252 MHz, on ck250.
     - minor
     - The decap is larger and damped so that the resonance has a Q below 1 and sits between
       125 and 250 MHz.
     - prbs_tt prints die_ripple_mvpp (row die_ripple). Bench supply prints resonance_mhz,
       q_factor and die_ripple_mvpp at every corner.
   * - 13
     - Block runs repeated in model and lane, faults at every corner and the extracted clock
       path cost 150 to 200 CPU minutes.
     - minor
     - The plan carries 180 CPU minutes, about 25 minutes on 8 cores.
     - The wall time of every CI run is printed by .ci/run and recorded in the README.
   * - 14
     - clkdiv4 launches ld from the data clock, and four demultiplexers on clocks 250 ps apart
       take it. Whichever of them has its edge a quarter cycle after the launch loads on that
       edge at ff and one cycle later at ss, so its four bits move by 2 UI between corners.
     - serious
     - Only the data clock and its complement clock the demultiplexers (D0 and E1 on the data
       clock, D1 and E0 on its complement). Each demux4 retimes ld on its own input-stage
       clock, which is half or a whole cycle after the launch and never a quarter. One bit
       order holds at every corner, and the lane, the model and the logic use it.
     - Bench demux (row demux_order) at tt, ss and ff; prbs_tt at tt.
