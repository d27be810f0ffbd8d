* CLOCK RUN
* A replayed trace moves the lines on the lane's own ck250, so the same deck first runs to 10 ns
* at the trace's first code and gives the edges.
.option rshunt=1e9
.control
tran 10p 10n 0 40p
set wr_singlescale
set wr_vecnames
wrdata clock_wave.txt ck250
.endc
