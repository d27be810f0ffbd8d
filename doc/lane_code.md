# Interpolator code of the lane bench

prbs_tt runs with one fixed interpolator code, set by `.param code` in bench/prbs_tt.sp, while the lane bench runs at the code that rx_logic finds on the model. prbs_tt now uses code 12. We first chose code 16 from two block runs at typical, both on the schematic, as below, and moved to code 12 when the clock path was resized for matching, which added about 124 ps of delay.

- The eye at the sampler input, from a prbs_tt run at code 5 (signoff sim, tt, 144 bits compared, 0 errors). The data path does not depend on the code. The post script found the data 4635 ps behind the transmitter at the sampler input, with the eye open from 31 to 469 ps into each bit. The middle of the open run is at 4885 ps, which is 385 ps modulo the 500 ps bit.
- The interpolator sweep of doc/pi_steps.md (bench pi, signoff sim, tt). It gives the rising crossing of the data clock for each code, modulo the 1 ns clock period, from the bench's I clock crossing. D0 samples at that crossing and D1 500 ps later, so the sampling phase within a bit is the crossing modulo 500 ps.

On the first clock path code 16 crossed at 878 ps, 378 ps into the bit and 7 ps ahead of the eye centre, about 210 ps from either edge of the open run. On the resized clock path the block runs at tt (bench/blocks.tcl through `signoff sim bench/blocks.toml blocks --corner tt`, schematic) give code 16 at 998 ps and code 12 at 931 ps, and a sampling instant 45 ps ahead of the clock crossing, so code 12 samples 385 ps into the bit, at the eye centre, and code 16 only 16 ps from the end of the open run. Code 44 gives the same phase as code 12 with D0 and D1 exchanged.

An earlier clock path, whose sampler drivers were slowed by the shaping capacitor, passed at code 0 but failed at code 5 with 1 error and 11 edge errors in 136 bits, although the eye at the sampler input was 0.88 UI wide. The clock swing at the samplers, not the eye, was short there (see the note on the clock driver swing).

The choice has not been confirmed by a sweep of the lane on transistors. `make code-sweep` runs prbs_tt at every fourth code over one bit (codes 0 to 28) and prints the errors of each; it costs about 13 CPU minutes a code and is not part of CI.

## Code trace in the lane bench

The lane bench no longer holds the code constant. The training of rx_logic on the model of the corner (`verif/run.py train`) runs on for 32 ck250 cycles after lock and records the steering and sign lines that rx_pi_drive drives in each cycle, from the first half of a word on, with the code each decodes to (`line_trace` and `line_codes` in train.json). The lane deck replays these lines cycle by cycle on the lane's own ck250, so each rising ck250 edge of the transistor lane moves them to the next entry, in the order rx_pi_drive moved them. A rising quadrant crossing therefore moves the steering lines at the word edge and the sign line one edge later, a falling crossing moves the sign line first, and the word after a falling crossing holds.

The lines move on the lane's own ck250. The bench first runs the same deck to 10 ns at the trace's first code (bench/lane_clock_run.spice) and reads its rising ck250 edges. The divider leaves reset at 3.1 ns, and the last edge before 10 ns always belongs to a whole cycle, so the later edges follow it every 4 ns. bench/code_trace.py then writes t1 to t16, si and sq as PWL sources (code_lines.spice in the run folder) behind the 1 kohm resistors of the fixed-code deck: the first entry of the trace until the first edge, then one entry a rising edge, each taking hold 500 ps after its edge with 100 ps ramps, and the last one held. The 500 ps stand in for the clock tree and the flops of rx_logic and lie well inside the 3.2 ns that its output constraint allows. A deck without the lane bench's `.param code_replay=1` (prbs_tt, make lane and make code-sweep) still holds the lines at `.param code`.

A first version clocked an XSPICE state machine (d_state) from ck250 through an adc_bridge. The bridge alone doubled the time points of the lane (1,523 against 713 over the first 20 ns at tt, with the fixed-code sources and the bridge's output unused), and the tt lane took 490 CPU seconds instead of about 250, so the bench now places the edges from the clock run instead (doc/notes/lane-runtime.md).

After the run the bench reads the 18 lines 100 ps ahead of every rising ck250 edge (and at the end of the run when the last cycle lasted 1.5 ns), and every line must be below 20 % or above 80 % of vdd. The applied lines of every cycle must equal the trace exactly, or the bench fails. It prints the applied codes on one line and these figures:

| Figure | Meaning |
|---|---|
| code_first | code applied before the first ck250 edge |
| code_min, code_max | lowest and highest code applied |
| code_cycles | ck250 cycles compared with the trace |
| sign_changes | cycles in which si or sq moved |

At tt the short channel's lane prints the same figures with the prefix short_. setting_long and code remain the trained setting and code.

At ff (`signoff sim signoff/forcml.toml lane --corner ff`, schematic with the drawn clock path extracted) rx_logic trained to code 18 on the long channel. The lane applied code 18 for 14 cycles and code 17 for the last 7, exactly as the trace holds, with 0 errors and 0 edge errors in 144 bits, an eye of 0.904 UI and 1042 mV, and 34.2 pJ/bit. The run took 16.6 CPU minutes, and the deck's operating point converged only by source stepping, as it did in the same deck with the fixed-code sources.

## Lane across a quadrant boundary

`make lane-sign` runs bench/sign.toml (bench lane_sign, `tclsh bench/lane.tcl sign`) at tt, ss and ff into build/lane_sign_CORNER. It trains rx_logic as the lane bench does, then forces the code (FORCE_CODE with bit 4 of CONTROL) to the code just below the quadrant boundary nearest the trained code (0, 16, 32 or 48) and writes the boundary code and the code below it in turn, one write a word, in the order above, below, below. rx_pi_drive walks one step a word, so the code crosses the boundary upward in one word, downward in the next, and holds for the third, which is as often as the RTL lets it cross. The line trace of that walk is replayed in the long-channel lane exactly as in the lane bench, so a run of 21 ck250 cycles holds 6 or 7 sign changes. The bench prints errors, edge_errors and bits, with the eye, the applied codes and sign_boundary. It is not part of CI.

We ran `make lane-sign` once at each corner on the schematic netlists with the drawn clock path extracted (the commands of the target, `signoff sim bench/sign.toml lane_sign --corner CORNER`, the three corners side by side) at commit e017079, with the lines replayed from PWL sources as above. Every run applied its trace exactly.

| Corner | Trained code | Boundary | Codes applied | Sign changes | Errors | Edge errors | Bits | Eye |
|---|---|---|---|---|---|---|---|---|
| tt | 46 | 48 | 47 and 48 | 6 | 0 | 0 | 144 | 0.882 UI, 1057 mV |
| ss | 43 | 48 | 47 and 48 | 6 | 8 | 0 | 144 | 0.866 UI, 1068 mV |
| ff | 18 | 16 | 15 and 16 | 6 | 0 | 0 | 144 | 0.902 UI, 1041 mV |

The ss lane fails. An earlier run of the same walk, with the d_state replay and the 25 ps step, gave 12 errors there, in three bursts, one in each visit to code 48, within about 3 ns of the steering and sign moves, and all on d0 to d3, the outputs of one data sampler. The eye at the sampler input stays open, and the model of the same corner places code 48 at 0.69 UI into the bit with a log10 error rate of -283 (`python3 -m model eye` on the run's model.json), so the phase of code 48 alone does not explain them. The pattern matches the sign-change kick that the block runs measure at ss (the note on the sign-change kick against its budget): a sign move displaces the data clock by tens of picoseconds for about 3.3 ns and disturbs its duty cycle, which falls on one of the two data samplers. A fixed-code lane at code 48 at ss has not been run to separate the two.
