# LA gain and bandwidth into the sampler load

## Failure
With the samplers' master input pairs at 20 um / 0.25 um, the three identical LA stages lost bandwidth from 1.68 GHz to 1.41 GHz at tt with the same sizes (bench/la.sp, schematic). Gain and bandwidth trade almost one for one at this load, as the sweep at tt shows.

| LA pair width | Load | Gain | Bandwidth | Margin at ss |
|---|---|---|---|---|
| 60 um | 220 ohm | 21.6 dB | 1.63 GHz | 19 mV |
| 60 um | 196 ohm | 19.2 dB | 1.83 GHz | 21 mV |
| 80 um | 220 ohm | 23.5 dB | 1.41 GHz | 39 mV |
| 100 um | 179 ohm | 20.5 dB | 1.54 GHz | 61 mV |

## Fix
We keep 80 um and 220 ohm, which gives the gain that the plan carries and the best headroom. The bandwidth can be recovered only by a lighter load at the LA output (smaller sampler input devices or shorter wires), not by resizing the stages alone.
