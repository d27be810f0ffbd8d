CML-to-CMOS converter bench: 1 GHz CML clock into a flip-flop clock pin and an inverter
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/cml2cmos.spice
.include sg13g2_stdcell.spice

.param vdd=1.2

* SUPPLY AND BIAS
* the converter has its own supply source so that its current is measured alone
vdd vdd 0 {vdd}
vcell vdd vddcell 0
ic2c vdd ibc2c 25u

* CLOCK
* 400 mVppd around 0.9 V through 50 ohm a side, 100 ps edges; both sides start
* at 0.9 V so that the operating point is the balanced crossing
vphase phase 0 pulse(-1 1 0.45n 100p 100p 400p 1n)
venable enable 0 pwl(0 0 0.1n 1)
binp inps 0 v = 0.9 + 0.1 * v(phase) * v(enable)
binn inns 0 v = 0.9 - 0.1 * v(phase) * v(enable)
rinp inps inp 50
rinn inns inn 50

* CONVERTER AND LOAD
xdut inp inn out ibc2c vddcell 0 cml2cmos
xff ffq ffqb out ffd vdd vdd 0 sg13g2_dfrbp_1
xinv invout out vdd 0 sg13g2_inv_1
xwire out 0 cparasitic C=10f
vffd ffd 0 0

.control
set num_threads=1

* FRONT-END MARGIN AT THE BALANCED CROSSING
op
let margin = @n.xdut.xm3.nsg13_lv_nmos[vds] - @n.xdut.xm3.nsg13_lv_nmos[vdss]
let margin_inp = @n.xdut.xm1.nsg13_lv_nmos[vds] - @n.xdut.xm1.nsg13_lv_nmos[vdss]
let margin_inn = @n.xdut.xm2.nsg13_lv_nmos[vds] - @n.xdut.xm2.nsg13_lv_nmos[vdss]
if margin_inp < margin
  let margin = margin_inp
end
if margin_inn < margin
  let margin = margin_inn
end
set balanced_margin = "$&margin"

* TRANSIENT
save v(vdd) v(inp) v(inn) v(out) i(vcell)
save @n.xdut.xm3.nsg13_lv_nmos[vds] @n.xdut.xm3.nsg13_lv_nmos[vdss]
tran 1p 8n
let supply = v(vdd)[0]
let clock = v(inp) - v(inn)
let half = 0.5 * supply

* DELAY AND DUTY CYCLE
* over the four cycles from 3.5 ns, after the bias and the first edges have settled
meas tran in_rise when clock=0 rise=1 from=3.5n
meas tran out_rise when v(out)=half rise=1 from=$&in_rise
meas tran in_fall when clock=0 fall=1 from=3.5n
meas tran out_fall when v(out)=half fall=1 from=$&in_fall
meas tran out_next when v(out)=half rise=5 from=3.5n
meas tran out_high when v(out)=half rise=1 from=3.5n
let rise_delay = out_rise - in_rise
let fall_delay = out_fall - in_fall
let period = (out_next - out_high) / 4
meas tran high_start when v(out)=half rise=1 from=3.5n
meas tran high_end when v(out)=half fall=1 from=$&high_start
let duty = (high_end - high_start) / period

* CURRENT
meas tran current avg i(vcell) from=3.5n to=7.5n

* TAIL MARGIN OVER THE TRANSIENT
let late = time gt 2e-9
let tail = @n.xdut.xm3.nsg13_lv_nmos[vds] - @n.xdut.xm3.nsg13_lv_nmos[vdss] + 1 - late
let margin = $balanced_margin
if vecmin(tail) < margin
  let margin = vecmin(tail)
end

let delay_ps = 0.5 * (rise_delay + fall_delay) * 1e12
let delay_skew_ps = (rise_delay - fall_delay) * 1e12
let duty_pct = duty * 100
let current_ua = abs(current) * 1e6
let sat_margin_mv = margin * 1000
echo "delay_ps = $&delay_ps"
echo "delay_skew_ps = $&delay_skew_ps"
echo "duty_pct = $&duty_pct"
echo "current_ua = $&current_ua"
echo "sat_margin_mv = $&sat_margin_mv"
.endc

.end
