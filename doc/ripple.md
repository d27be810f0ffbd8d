# Clock path under supply ripple

Bench `ripple` (bench/ripple.sp, measured by bench/ripple_post.py) gives the figure of row clock_ripple. The row asks for at most 8 ps peak to peak of sampling-edge displacement under 60 mVpp of supply ripple at 10, 100 and 500 MHz, at every corner.

## What the bench does

- The deck holds the clock path as bench/pi.sp instantiates it, with its real loads. These are the four samplers on static data and the two cml2cmos with their 20 fF loads, fed by ideal bias currents and the 1 GHz quadrature clocks of bench/quadrature.spice through 50 ohm.
- The code is held at 12 (t1 to t12 high, t13 to t16, si and sq low), the code that prbs_tt uses.
- The supply of the clock path and its loads is vdd + 30 mV sin(2 pi f t + phase) from t = 0, so the operating point already holds the ripple. The bias currents, the input clocks and the control lines come from a clean supply.
- signoff runs the deck once for each value of ripple_hz. The row's parameter reaches the deck as a `.param ripple_hz` line after the deck's own default of 100 MHz.
- At 100 and 500 MHz each deck makes five transient runs, a reference without ripple and then the start phases 0, 45, 90 and 135 degrees. A ripple run settles for 8 ns, then covers two ripple periods and lasts 0.5 ns beyond that window. At 10 MHz the deck makes a reference and one ripple run at phase 0, 146 ns long, and the post script reads the four start phases as four windows of one whole period, each starting 12.5 ns (45 degrees) after the one before. The reference stops at 20.5 ns, or with the ripple runs where they are shorter. Each run writes ckdp - ckdn and ckep - cken with wrdata into the run folder.
- The post script finds every rising and falling zero crossing of both clocks by linear interpolation. These are the four sampler clocks. Where the reference ends before the window, its crossings are carried on at the source's 1 ns period from its last one. It must then hold at least 10 crossings of each clock after the settling time, each period within 0.3 ps of 1 ns. The script matches each crossing of a ripple run to the reference crossing of the same cycle, within a quarter clock period, and takes the displacement over the window. The figure is the largest peak to peak displacement of one clock in one run, over the four clocks and the four phases.
- It prints `edge_pp_ps`, a line naming the worst phase and clock, and `phase0_pp_ps` to `phase135_pp_ps` (the worst clock at each phase).
- A missing, empty or garbled file, a run that ends before its window, a reference with a missing or extra crossing and a cycle that cannot be matched all stop the script with a message and a non-zero exit. Where the window holds two ripple periods, their displacements must agree within 0.3 ps, or the start-up of the run still shows in the window and the script stops.

## Choices checked

- The reference is short and carried on. The idle mixer axis nodes of both interpolator slices float and settle over tens of ns, and the reference edges drift by up to 0.2 ps across the 100 ns window at 10 MHz. A reference ending at 12.5, 28.5 or 48.5 ns and extended by whole clock periods missed the full one by 0.10 to 0.19 ps at every corner (the references of the 10 MHz runs below). That drift now counts against the ripple runs, so the figure can only read high by it, and the 10 MHz reference costs 20 ns instead of 146 ns.
- The settling time is 8 ns. With 5 ns, the first crossings of the window at ss still carried up to 1.2 ps of start-up against the reference, and the 10 MHz figure at ss read 9.70 ps instead of 8.66 ps. With 8 ns, the first and second ripple periods agree within 0.09 ps at every corner, and a fitted sine leaves at most 0.09 ps at the first crossings of the 10 MHz window.
- The step is that of bench pi (30 ps, KLU, reltol 2e-3). A run at 10 ps with default tolerances moved edge_pp_ps at 500 MHz from 19.07 to 19.00 ps at tt and from 27.62 to 27.45 ps at ss (ngspice by hand on the signoff decks of the runs below, schematic, 131 and 127 CPU seconds). In an earlier version of the deck it moved the 100 MHz figure at tt by 0.06 ps.
- With pulse clocks the time points were bound by their breakpoints, about 60 a ns, and a maximum step of 60 or 100 ps gave the same number of points. The same trapezoid from a B source cut the points by 44 % and the CPU time by 23 %, but moved the crossings by -1.7 to 4.1 ps against a 10 ps run, in a pattern that repeats every three clock periods, because the step control cannot see its corners. The sum of harmonics in bench/quadrature.spice has no corners. At 500 MHz, tt, it read 7.543 ps at the 30 ps step and 7.526 ps at 10 ps with default tolerances, and every crossing moved by the same 1.15 ps within 0.07 ps (doc/notes/bench-clock-breakpoints.md).
- The four windows of one 10 MHz run put the clock edges of the 45 and 135 degree windows half a clock period, 1.8 degrees of ripple, from where separate runs would, and halve the longest case. On the extracted clock path they gave 6.96 and 9.45 ps at tt and ss against 6.99 and 9.45 ps from four separate runs (`signoff sim signoff/forcml.toml ripple --corner C --at ripple_hz=1e7`, extracted, 516 and 509 CPU seconds against about 850).
- With the ripple amplitude at 0, every phase gave 0 ps (`signoff sim signoff/forcml.toml ripple --corner tt --schematic --at ripple_hz=5e8 --at ripple_amplitude=0 --out build/ripple_zero`, schematic, tt).

## Results

The CI run (`bash .ci/run`, bench ripple in signoff/forcml.toml) on the extracted clock path, with the 13.5 um crossbars and 8u/2u buffer tails of doc/attempts/clock_ripple.md, attempt 3:

| ripple | tt | ss | ff |
|---|---|---|---|
| 10 MHz | 6.96 ps | 9.45 ps | 4.91 ps |
| 100 MHz | 6.96 ps | 9.56 ps | 4.97 ps |
| 500 MHz | 7.54 ps | 12.10 ps | 5.87 ps |

The row is met at tt and ff and missed at ss at all three frequencies. What is left at ss is nearly static, as doc/attempts/clock_ripple.md explains.

The first clock path (4.5 um crossbars, 2u/0.5u buffer tails) gave these on the schematic (`signoff sim signoff/forcml.toml ripple --corner C --schematic`, four separate runs at 10 MHz):

| ripple | tt | ss | ff |
|---|---|---|---|
| 10 MHz | 8.04 ps | 8.66 ps | 6.74 ps |
| 100 MHz | 8.25 ps | 9.12 ps | 6.84 ps |
| 500 MHz | 19.07 ps | 27.62 ps | 15.09 ps |

| ripple | worst phase and clock, tt | ss | ff |
|---|---|---|---|
| 10 MHz | 135 degrees, data rising | 135 degrees, edge rising | 135 degrees, data rising |
| 100 MHz | 135 degrees, data falling | 135 degrees, edge rising | 90 degrees, data rising |
| 500 MHz | 90 degrees, data rising | 0 degrees, data falling | 135 degrees, data rising |

At 10 and 100 MHz the four phases agree within 0.1 ps, as they should, since the ripple is not locked to the clock. At 500 MHz a clock sees two ripple values, and its reading follows the sine of the phase, from 6.7 to 19.1 ps at tt. Over the four phases the worst of the four clocks varies by less than 0.4 ps.

## Where the displacement arises

On the first clock path, a deck by hand (the bench circuit with its stage outputs saved, 500 MHz, phase 90, tt, schematic) gave the displacement of the rising crossing at each stage of the data clock, peak to peak.

| stage output | ripple on the clock path and loads | ripple on the loads alone |
|---|---|---|
| I receiver | 0.2 ps | 0.0 ps |
| I shaper | 2.4 ps | 0.0 ps |
| Q receiver | 1.2 ps | 0.0 ps |
| Q shaper | 4.6 ps | 0.0 ps |
| data interpolator slice | 14.0 ps | 0.0 ps |
| first sampler driver | 16.0 ps | 0.0 ps |
| ckdp - ckdn | 19.1 ps | 0.9 ps |

The interpolator slice adds most of it, and each shaper and sampler driver adds 2 to 3.5 ps. The samplers and cml2cmos on the rippled supply add under 1 ps. At 10 MHz the same path moves by 8 ps at tt, so the sensitivity is not only dynamic.

The runs that led to the present sizes, with groups of devices moved to a clean supply, are in doc/attempts/clock_ripple.md.

## Cost

On the extracted clock path (fingers merged, doc/layout.md) one corner of the bench, all three frequencies, takes about 15 CPU minutes: the 10 MHz deck about 510 s (two transients of 146.5 ns), the 100 MHz deck five of 28.5 ns and the 500 MHz deck five of 12.5 ns. The nine runs take about 45 CPU minutes. Before the 10 MHz phases were read as windows of one run, that deck took about 850 s a corner on the extracted clock path, and the schematic of the first clock path 570 to 626 s.

## Run and view

- `signoff sim signoff/forcml.toml ripple --corner tt --schematic --out build/ripple_tt` runs all three frequencies at one corner. Each run folder under build/ripple_tt/spec/ripple holds run.log, post.log and the waves.
- `python3 bench/ripple_post.py RUN_FOLDER` measures a run folder again.
- `python3 -m pytest tests/test_ripple_post.py` tests the measurement.
