# clock_ripple

The row holds the peak to peak displacement of the four sampler clock edges under 60 mVpp of supply ripple at 10, 100 and 500 MHz to 8 ps at every corner, on the extracted clock path (bench ripple, doc/ripple.md). Up to attempt 3 the figure is the worst of the four start phases and four clocks. From attempt 4 on, the 500 MHz figure is fitted against the start phase, or is the worst sampled reading where that is higher (doc/notes/ripple-phase-fit.md). The fit reads the drawn attempt 3 at 7.87, 12.60 and 6.05 ps. Figures are at tt, ss and ff in that order where three are listed.

| Attempt | Design | Run | 10 MHz | 100 MHz | 500 MHz | Result |
|---|---|---|---|---|---|---|
| 0 | clock path of the first layout: pi_slice crossbars 4.5 um, clk_buf tails 40 units of 2u/0.5u a side | bench ripple, signoff sim, tt ss ff, schematic | 8.04, 8.66, 6.74 ps | 8.25, 9.12, 6.84 ps | 19.07, 27.62, 15.09 ps | missed at every corner |
| 1 | as 0, crossbars 13.5 um | ngspice on the deck of attempt 0, tt, schematic | | | 13.08 ps | missed |
| 2 | as 0, clk_buf tails and bias diode 8u/2u (the same W/L) | as 1 | | | 11.57 ps | missed |
| 3 | 1 and 2 together | as 1 at tt and ss; bench ripple, signoff sim, 100 MHz, tt and ss, schematic | 6.94, 8.99 ps (tt, ss) | 6.79, 8.93 ps (tt, ss) | 5.23, 8.50 ps (tt, ss) | missed at ss, kept |
| 3, drawn | attempt 3 on the redrawn cells | bench ripple in the CI run, tt ss ff, extracted | 6.96, 9.45, 4.91 ps | 6.96, 9.56, 4.97 ps | 7.54, 12.10, 5.87 ps | met at tt and ff, missed at ss |
| 4 | clock stages on vclk from vreg_clk, AC coupled, with vref and ib_reg from the bias block (below) | bench ripple in the CI run at 204e06a, tt ss ff, clk_buf, pi_slice and vreg_clk extracted, bias block and coupling networks schematic | 0.71, 0.84, 0.58 ps | 0.93, 0.80, 0.90 ps | 1.14, 1.09, 0.96 ps | met at every corner, kept |

Variants of attempt 3 tried at ss and 500 MHz and not kept: clk_buf degeneration halved to 25 ohm (8.06 ps), pi_slice unit sources 8u/2u (8.26 ps), tails 4u/1u instead of 8u/2u (12.83 ps). Wider crossbars (22.5 um) gave 5.27 ps at tt, no better than 13.5 um.

## Where the displacement comes from

Runs by hand on the 500 MHz deck of attempt 0 (tt, schematic) with one group of devices moved to a clean supply, which no real circuit can do, show where the supply enters.

| Clean supply for | 500 MHz, tt |
|---|---|
| nothing (attempt 0) | 19.07 ps |
| pi_slice loads | 13.02 ps |
| pi_slice sign and steering inverters | 20.48 ps |
| pi_slice crossbar wells | 21.33 ps |
| clk_buf loads (all eight buffers) | 4.42 ps |
| clk_buf and pi_slice loads | 2.80 ps |
| clk_buf tails replaced by ideal 1 mA sources | 10.11 ps |

Every CML output sits a fixed drop below vdd, so the ripple moves the common mode of every clock net. In the buffers that moves the drains of the tails, whose current follows through their output conductance and drain capacitance, and in the slice it moves the gate-source voltage of the pMOS crossbars, whose resistance sets the RC delay of the mixer gates. The long tails and wide crossbars of attempt 3 cut both paths, and the data clock at ss gained swing as well (629 to 947 mVpp on the schematic).

What attempt 3 leaves at ss is nearly static. With the supply held 30 mV above and below nominal (ss, schematic, ngspice by hand on the same deck), the data clock crossing moves by 8.8 ps, and by 0.6 ps when the clk_buf loads alone stay at nominal. The delay of the five CML stages in series falls as their common mode rises, and no single element carries it: with ideal load resistors it is 8.0 ps, with an ideal degeneration resistor 8.9 ps, and without the drain junctions of the buffers' input pairs or the source junctions of the mixer pairs 8.6 and 9.0 ps. A filter cannot reach 10 MHz on chip, and a regulated supply for the loads of the clock path would take about 150 mV from them, which the tails do not have at ss (43 mV of margin left, bench clock_dc). The row stays open with the figures of the last line, and a regulated clock supply is the next step.

## Attempt 4, a regulated clock rail

Every stage of the clock path (two receivers, a pair of shapers for each interpolator slice, both slices and three sampler drivers on each clock) sits on vclk. vreg_clk makes vclk from vdd with a pMOS pass device, an error amplifier on vdd biased from ib_reg, feedback through a rhigh divider and the rail's decoupling inside the cell. Its reference vref comes from the bias block, a replica of a slice load on an nMOS floor, so it follows the resistor corner. Every stage takes its input through cmim in series. The buffers are biased through rhigh at 18/20 of vclk from a divider of matched rppd, the samplers and cml2cmos that stay on vdd at 0.395 (vdd + vclk), about 0.83 V at every corner, and the slices through 1.9 kohm of rppd from a diode on vclk, whose bias clears a sign change's charge in about 15 ns.

The bench puts the ripple on vdd ahead of the regulator, with the bias block on the rippled supply as in the lane (doc/ripple.md). The load common modes now follow vclk, which carries a small part of the ripple, so the static delay shift that held attempt 3 at ss is gone.

| | tt | ss | ff |
|---|---|---|---|
| vclk at the operating point | 0.87 V | 0.93 V | 0.81 V |
| 10 MHz | 0.71 ps | 0.84 ps | 0.58 ps |
| 100 MHz | 0.93 ps | 0.80 ps | 0.90 ps |
| 500 MHz, the larger of fitted and sampled | 1.14 ps | 1.09 ps | 0.96 ps |

Bench ripple in the CI run at commit 204e06a (extracted clock path and regulator), read by the post script with its crossings on a cubic (doc/ripple.md). The row is met at every corner, and attempt 4 is kept. Sizings of the regulator and reference earlier in the same change, on their schematics, gave 0.57 to 1.23 ps.
