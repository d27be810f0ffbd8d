forcml clock buffer driven by the bench clock

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/clk_buf.spice

.param vdd=1.2

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 25u
iload vdd ibload 25u

* BENCH CLOCK
vsp sp 0 pulse(0.75 1.05 -40p 80p 80p 420p 1n)
vsn sn 0 pulse(1.05 0.75 -40p 80p 80p 420p 1n)
rsp sp inp 50
rsn sn inn 50

* DEVICE UNDER TEST AND NEXT STAGE
xdut inp inn outp outn ibias vdd 0 clk_buf
xwp outp 0 cparasitic C=6f
xwn outn 0 cparasitic C=6f
xnext outp outn nextp nextn ibload vdd 0 clk_buf

.control
set num_threads=1

* STEADY 1 GHZ RESPONSE
tran 5p 6n
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let delay_ps = -1
let tin = 0
let tout = 0
meas tran tin when vin=0 rise=5
meas tran tout when vout=0 rise=1 from=$&tin
if tout > tin
  let delay_ps = 1e12*(tout - tin)
end
meas tran peak max vout from=4n to=5n
meas tran valley min vout from=4n to=5n
meas tran cm_v avg v(outp) from=4n to=5n
let swing_mvpp = 1e3*(peak - valley)

* Third harmonic over the last full period, from the first and third Fourier terms.
let c1 = vout*cos(2*pi*1e9*time)
let s1 = vout*sin(2*pi*1e9*time)
let c3 = vout*cos(6*pi*1e9*time)
let s3 = vout*sin(6*pi*1e9*time)
meas tran a1 integ c1 from=5n to=6n
meas tran b1 integ s1 from=5n to=6n
meas tran a3 integ c3 from=5n to=6n
meas tran b3 integ s3 from=5n to=6n
let third_harmonic_pct = 100*sqrt(a3^2 + b3^2)/sqrt(a1^2 + b1^2)
print delay_ps swing_mvpp third_harmonic_pct cm_v
.endc

.end
