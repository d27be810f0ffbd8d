* run at tt, 1.2 V, 27 C
.param aggressor=0
forcml lane, PRBS7 over the long channel at typical
.param aggressor=1
.param aggressor=0
.end
