* Quadrature 1 GHz, 600 mVppd around 0.9 V through 50 ohm, I rising through its midpoint at
* t = 0 mod 1 ns. Each line carries the first, third and fifth harmonics of a trapezoid with
* 133 ps edges. The sum has edges like the trapezoid's but no corners, so the sources set no
* breakpoints, which had cut the time step eight times a nanosecond. Every line sits at its midpoint
* for the operating point and starts at time zero, so the clock path's coupling capacitors
* start without a differential charge.
.func clock_wave(t) {0.18545*sin(6.2831853e9*t) + 0.04818*sin(1.8849556e10*t) + 0.015795*sin(3.1415927e10*t)}

.subckt quadrature_clock ckip ckin ckqp ckqn
bip ckip_s 0 v = 0.9 + (time > 0)*clock_wave(time)
bin ckin_s 0 v = 0.9 - (time > 0)*clock_wave(time)
bqp ckqp_s 0 v = 0.9 + (time > 0)*clock_wave(time - 250e-12)
bqn ckqn_s 0 v = 0.9 - (time > 0)*clock_wave(time - 250e-12)
rip ckip_s ckip 50
rin ckin_s ckin 50
rqp ckqp_s ckqp 50
rqn ckqn_s ckqn 50
.ends quadrature_clock
