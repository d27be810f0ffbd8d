# Loop latency and slew

## Failure

The loop took one vote a word and stepped at 4 votes (0.25 code a word), with 3 word clocks from a word's first half to the t lines. The design review (Review of the built receiver, findings 23 and 29) showed that it followed only about 0.16 UIpp of jitter at 2 MHz, and that 0.5 code a word at that latency would dither about 5 codes, past the 4 codes of the timing budget.

## Cause

The steering lines loaded the decoded code register at the word edge after the one where the code register loaded, which added a word clock. The old sign sequencing needed that spare word, because a sign line moved one ck250 edge before or after the steering lines.

## Fix

- The proportional weight is one localparam, VoteWeightLsb, of a 16384 LSB step. It first weighed one signed vote a word at 8192 (0.5 code a word), and now weighs the count of early edges over late ones at 1280 each (doc/notes/cdr-slew-dither.md). The frequency keeps its units and its measurement.
- The steering lines load the decoded next code at the code register's own word edge. Both neighbours of the code register are decoded in advance, so the step only selects.
- A rising quadrant crossing moves the sign line one ck250 edge after the steering lines, as before. A falling one moves the sign line at the word edge and the steering lines one edge later from late lines loaded at the word edge, and the code takes no step at the next word edge.
- The path from the word registers into the steering and sign lines is a two-period path at word edges only. The SDC gives it a multicycle of 2 from every word register except the late lines, whose path into the steering lines stays single cycle, and flow/word_enable.py checks that the steering lines load nothing but the late lines between word edges.

The impulse of the logic bench measured 2.0 word clocks for every step and 2.5 for a step that falls across a quadrant boundary (`python3 verif/run.py cases`, RTL on Icarus).
