# Via areas without a cut in the interpolator GDS

Writing pi_slice to GDS, Magic printed "2 problems occurred" and kept 6147 feedback entries of the kind "CIF error in cell pi_slice, layer VIA2: no room for contacts in area", on VIA2 to VIA5. DRC of the GDS passed and signoff's LVS matched, yet comparing the via areas of the .mag with the cuts of the GDS showed two via2 areas with no cut, at (118.485, 57.350) and (171.160, 57.350) um. They join the vdd sources of the two outer sign buffers (si and sq) to the vdd rail, and in the script that via is their only path to vdd, so in the GDS those pMOS sources were open.

The cause was two vias of the same net drawn 0.05 um apart: the source via of the outer sign buffer and the via stack of the n-well taps beside it. Magic merged them into an L-shaped area of 0.355 by 0.35 um, in which its GDS output finds no place for a cut. Magic's own extraction, from which LVS works, joins the metals wherever a via area is drawn, so nothing else saw it.

We moved the tap stacks 1 um further in. Every via area of both cells now holds a cut, and Magic reports no problem when it writes them. layout/vias.py checks that after every Magic run in `make layout` (tests/test_vias.py tests it), and signoff/pending carries the gap in the tool's LVS.
