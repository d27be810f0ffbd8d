# Vote count on the word path

## Failure

With the proportional path weighing the count of early edges over late ones, the flow (`make flow`, slow Liberty at 1.08 V and 125 C, 5 % derate) closed with -0.475 ns of setup slack. The worst path ran from the gearbox's word register through both popcounts, their difference, the weight, the three-input sum with the accumulator and the frequency term, the step decision and the phase update into u_cdr.phase_o, 8.95 ns against 8.47 ns required.

## Cause

The counts were taken from the word register, so the popcount of 16 bits and the new multiply by the weight (a shift and an add) sat in series on the two-period path. The signed vote before it needed only the comparison of the two counts.

## Fix

The gearbox also gives the word it will load at the next word edge, and rx_cdr counts the early and late edges of that word and registers the counts with it. The popcount now runs in the period before the word edge, from the lane inputs and the first half, which the lane drives 0.8 ns after ck250 at the latest. The counts and every decision made from them are the same as before, word for word: the lock cases at +300 ppm gave the same 1.97 and 3.96 codes of dither on PRBS7 and PRBS31 before and after (`python3 verif/run.py cases --case lock_plus_300ppm,lock_plus_300ppm_prbs31`).

The flow then closed with 0.574 ns of setup slack and 0.096 ns of hold slack (`make flow`, then `python3 flow/report.py build/flow`), with no route violation or unconstrained endpoint.
