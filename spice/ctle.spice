.subckt ctle inp inn outp outn long ibias vdd vss
xstage1 inp inn midp midn long ibias vdd vss ctle_stage
xstage2 midp midn outp outn long ibias vdd vss ctle_stage
.ends ctle
