# Drawn interpolator slice was not symmetric at first

The first clean extractions of layout/pi_slice.tcl (`signoff extract signoff/clock_path.toml
pi_slice`, extracted layout, capacitance to all nets) put more wire on one side of each
differential net than on the other. The totals also moved for other reasons (narrower output
buses, wider gate bars, crossbars three times as wide), so the table gives the differences.

| difference | before | now |
|---|---|---|
| outn minus outp | +7.3 fF of 150.5 | +0.7 fF of 136.4 |
| in minus ip | -0.93 fF of 4.48 | +0.38 fF of 15.44 |
| gin minus gip | +2.4 fF of 75.0 | +0.1 fF of 83.7 |

- Outputs. In a column with even m the ABBA pair row begins and ends on an outn drain, so outn
  had one drain diffusion and one strap more than outp in eight columns. The outn dummy
  devices also sat 1 um further from the buses than the outp ones, which made their straps
  2 um longer. The right half of the slice is now the mirror of the left with outp and outn
  exchanged, and both dummy blocks sit on the pair rows and reach their gate bars through a
  short jog.
- Clock inputs. A crossbar drawn as one row ip gip in gin ip gives ip two diffusions and two
  straps against one for in. Each crossbar device is now drawn as 2.25 um fingers in two
  groups, one repeating ip gip in gin and ending on ip, the other repeating in gip ip gin and
  ending on in, so both inputs own the same diffusions, and both input lines run the whole
  crossbar. The rest of the in imbalance comes from the in line running 1 um from the vdd rail.
- Mixer gates. With both gate bars 0.46 um wide the near bar, crossed by every drain strap and
  next to the output bus, carried more. The far bar is now 0.51 um and the near bar 0.41 um
  wide. Their resistance then differs by about a fifth, which a capacitance-only extraction
  does not show.

The tail array also had its sources on 0.4 um metal 3 rails tied to the ring only at the two
ends. With 1.5 mA a row and about 0.1 ohm a square we estimated about 8 mV between the middle
and the ends of a row, about 8 % of a unit's current with gm/Id near 10 per volt. Top metal 1
straps over both rows, tied to the rails at each column above the array, bring that below
1 mV.
