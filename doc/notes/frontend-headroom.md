# Tail headroom at the slow corner

## Failure
Every tail is built from the 2 um / 0.5 um bias unit at 25 uA, whose saturation voltage is about 0.20 V at tt and 0.24 V at ss (100 C). The first CTLE stage has its gates at vcm (0.7 vdd, 0.80 V at ss), and the LA gates sit at the CML common modes. With 60 um input devices and 0.3 V load drops, bench/la.sp at ss (schematic) gave a saturation margin of -13 mV on the first LA tail, and the first CTLE tails had 11 mV at tt.

## Fix
- The CTLE input pair is 240 um wide at 0.13 um, so its sources sit near 0.3 V with the gates at vcm.
- The CTLE load is 125 ohm (0.25 V drop) and the degeneration 240 ohm, which keeps the DC gain near -6 dB for the two stages and raises the LA input common mode to 0.94 V at tt.
- The LA pair is 80 um and its load 220 ohm, which keeps the following tails saturated at ss.

The smallest margins are now 27 mV in the CTLE and 39 mV in the LA at ss (bench/ctle.sp and bench/la.sp, schematic), and 8.0 mV and 16.1 mV with vdd at the 1.11 V trough of the supply ripple (same benches, signoff sim at ss, schematic). Under an 800 mVppd tone at ss the first CTLE tail dips 85 mV into triode at the signal peaks, while the gain drop stays at 0.09 dB (scratch transient, schematic). A centre tap at 0.75 vdd instead of 0.7 vdd would add about 40 mV to the first stage at ss.
