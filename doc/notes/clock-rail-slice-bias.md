# Slice input common mode on the clock rail

With the slice inputs coupled to a fixed 18/20 of vclk (0.90 V), the sign-change kick came out at 10.3 ps at ff against 3 ps, with 9.7 ps of it static (sign decks of bench/blocks.tcl by hand, clock_stages on an ideal 1.00 V vclk, drawn cells extracted). At ss it was 2.5 ps.

A static run at code 16 moved the data clock by 8.2 ps at ff when only si changed, although the I axis carried no current. On vclk the slice output sits near 0.67 V at ff, and with the gates at 0.90 V the floating sources of the idle axis's pairs rise to about the output level. Those pairs then conduct weakly between the two outputs, and the crossbar's sign decides which way the idle clock feeds through. The same run gave 3.9 ps with the gates at 0.85 V, 1.4 ps at 0.80 V and 0.3 ps at 0.75 V. The old clock path, whose gates sat less than 100 mV above the slice output, gave 0.4 ps.

A lower fixed ratio does not work, because the unit sources at ss need the gates at 0.85 V or more (27 mV of margin there, against -7 mV at 0.80 V, one schematic slice at code 0 on 1.00 V, ngspice by hand). The slice inputs now take their common mode from a diode-connected 1u/1u nMOS on a 1u by 12u rppd from vclk. Its gate-source voltage falls from ss (100 C) to ff (-20 C), which gives 0.86, 0.83 and 0.80 V at ss, tt and ff. The static run then moved the data clock by 1.5 ps at ff and 1.1 ps at ss, and the sign-change kick fell to 2.2 ps at ff and 1.3 ps at ss. With the lower bias resistors of the note on sign-change charge it is 1.7 ps at ff, 1.0 ps at tt and 1.1 ps at ss. The smallest slice margin at ss is 27.6 mV (bench clock_dc by hand on the same ideal rail).

## On the regulator as built
The regulator holds vclk at 0.93 V at ss but 0.87 V at tt and 0.81 V at ff, because its reference follows the slices' load drop and an nMOS floor (doc/notes/vreg-rail-level.md). On that rail the 1u by 12u pull-up left the slices' unit sources short of room at ss, so it is now 1u by 5.5u, which raises the slice inputs to about 0.86 V at ss and 0.74 V at ff. The smallest slice margin at ss is then 10.2 mV, and 2.1 mV at the ripple trough (bench clock_dc, signoff sim, schematic with the drawn cells extracted and the regulator on its schematic). At ff the slice outputs rest near 0.48 V on the lower rail, and the gates of the idle axis still sit 0.26 V above them, so the kick there is 9.3 ps against 3 ps, while ss reads 2.9 ps (model bench block runs, signoff sim). No one pull-up serves both corners on this rail. A gate bias taken from the slices' own output level, or a reference that holds vclk near 0.93 V at every corner, would, and the row stays open until then.
