.subckt la inp inn outp outn ibias vdd vss
xstage1 inp inn s1p s1n ibias vdd vss la_stage
xstage2 s1p s1n s2p s2n ibias vdd vss la_stage
xstage3 s2p s2n outp outn ibias vdd vss la_stage

* OFFSET CORRECTION
* The loop injects on the LA input, which is the CTLE's second stage output.
xoffset outp outn inp inn ibias vdd vss offset_loop
.ends la
