# Dielectric loss with a constant C could not be fitted

With G(f) = 2 pi f C tan_delta and a constant C, the R-C branches of the ladder could not follow
the model, because a sum of R-C branches is causal and that model is not. For the short channel
(tan_delta 0.02) the ladder's pulse differed from the FFT of the analytic S21 by 11 % of the peak
at its worst point, and the loss at 5 GHz by 1.4 dB (numpy ABCD cascade).

The analytic C now follows the wideband Debye form between 1 kHz and 1 THz, with G and C
matched to the table at 1 GHz. G stays 2 pi f C tan_delta inside the band, and the short
channel's pulse now agrees within 0.15 % rms.
