# CDR slew against dither

## Failure

With the repaired loop at one signed vote a word (VoteWeightLsb 8192, a slew of 0.5 code a word, 2 word clocks of latency) the model bench reads a code dither of 4.2, 4.3 and 4.6 codes at 300 ppm at tt, ss and ff, over the 4 codes of the specification, and a jitter tolerance at 1 MHz of 1.00, 0.92 and 1.00 UIpp against the 1.0 required. The margin at 1.0 UIpp, 1 MHz, was +0.4, -10.0 and +4.6 ps in those runs and -10.2, -17.6 and -4.0 ps in the runs of `make jtol-sweep`, so the row is met or missed by the spread of the figure.

## Cause

Both rows hang on the slew. 1.0 UIpp at 1 MHz moves the data by up to 12.6 ps a word, and a loop that slews 0.5 code (7.8 ps) a word falls behind on each steep part of the sine by about 110 ps from the slew alone, either way, which with the dither and the latency fills the 1e-12 eye of 366 ps at tt. The dither, on the other hand, grows with the slew, and at 0.5 code a word it is not set by the latency alone: the loop in Python at tt dithered 4.0 codes at 0 ppm with 1 word clock of latency as with 2. The votes themselves are noisy, because the long channel's ISI spreads the crossings (the model's PRBS7 eye at the sampler input is closed over 0.12 UI at tt, about 4 codes), and a larger slew follows that noise further.

A study of the slew and the latency with the reference loop on the model at tt (tests/cases/model_tt.json) found no setting that meets both rows at 2 word clocks: 0.4375 code a word keeps the dither at 3.5 to 3.9 codes but tolerates 0.89 to 0.91 UIpp at 1 MHz, and 0.625 tolerates 1.14 to 1.19 UIpp with 4.0 to 5.0 codes of dither. 3 word clocks is worse on both. On rx_logic at tt, 6144 (0.375 code a word) gave 3.8 codes and 0.76 UIpp, and 8192 gave 4.2 codes and 1.00 UIpp.

## Fix

The proportional path now takes the count of early edges over late ones, with a weight of 1280 LSB for each (rtl/rx_cdr.sv), and the integral path keeps the sign. Near lock a word's edges nearly balance and the code moves little, while a word whose 8 transitions all vote one way moves it 0.625 code. The remainder after a step is clamped below one step, so the code still moves one step a word at most. With this loop the model bench (`signoff sim signoff/forcml.toml model --corner C`, RTL on Icarus around the model) reads 2.27, 2.06 and 3.01 codes of dither at tt, ss and ff, and 1.125, 1.0 and 1.125 UIpp at 1 MHz, with 58.8, 49.9 and 68.0 ps of margin at 1.0 UIpp. The comparison of both proportional paths is the table of doc/logic.md (CDR gain and latency, `make loop-study`).
