# PRBS31 dither at +300 ppm

## Failure

The logic case lock_plus_300ppm_prbs31 locked the long channel on PRBS31 at +300 ppm and held 2048 words. It saw no bit error, slip, checker error or lock drop, but the code dithered 6.04 codes peak to peak about its trend, against the 4 codes of the budget (`python3 verif/run.py cases`, RTL around the model, tests/cases/model_tt.json). That loop took one signed vote a word (VoteWeightLsb 8192, a slew of 0.5 code a word). It gave 3.61 codes on PRBS7 at +300 ppm and 3.93 at -300 ppm.

## Cause

Split by a 64-word moving mean, about 5.1 codes of the 6.04 come and go faster than 64 words and 1.7 codes wander more slowly. The loop before the repair, which slews 0.25 code a word with 3 word clocks of latency, gave 4.45 codes on the same case (run with the restart written together with the PRBS31 bit, which that RTL needed), against 3.14 on PRBS7. PRBS31 therefore adds dither at either gain. We have not isolated the mechanism. The likely one is its runs of up to 31 equal bits, which give words with few or no transitions, so that votes come in bursts and the phase drifts between them, while the budget of 2(D + 1)s + 1 codes assumes a vote every word.

## Fix

The proportional path now adds 1280 LSB for each early edge over late in the word, in place of a fixed weight for the word's vote, so a word with few transitions moves the phase little. The same case then read 3.96 codes, with 1.97 and 1.94 codes on PRBS7 at +300 and -300 ppm. It passes, with no room left under the budget.
