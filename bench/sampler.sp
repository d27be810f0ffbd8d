Sampler bench: master-slave CML sampler into cml2cmos and a flip-flop D input
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/cml_latch.spice
.include ../build/netlist/cml2cmos.spice
.include ../spice/sampler.spice
.include sg13g2_stdcell.spice

.param vdd=1.2
.param dcm=0.92

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ismp vdd ibsmp 50u
ismp20 vdd ibsmp20 50u
ic2c vdd ibc2c 25u
ic2c20 vdd ibc2c20 25u

* CLOCK
* 600 mVppd around 0.9 V, 80 ps edges, rising crossings at 0.5 ns + k ns
vckp ckps 0 pulse(0.75 1.05 0.46n 80p 80p 420p 1n)
vckn ckns 0 pulse(1.05 0.75 0.46n 80p 80p 420p 1n)
rckp ckps ckp 50
rckn ckns ckn 50
vckp20 ckps20 0 pulse(0.75 1.05 0.46n 80p 80p 420p 1n)
vckn20 ckns20 0 pulse(1.05 0.75 0.46n 80p 80p 420p 1n)
rckp20 ckps20 ckp20 50
rckn20 ckns20 ckn20 50

* DATA
* 2 Gb/s, bit n centred at 1 ns + n x 0.5 ns; the odd bits are sampled at 1.5 ns + k ns
* and each is entered from its complement 250 ps before the sampling edge
vbit bit 0 pwl(0n -1 1.21n -1 1.29n 1 2.21n 1 2.29n -1 2.71n -1 2.79n 1 3.21n 1 3.29n -1 4.21n -1 4.29n 1 4.71n
+ 1 4.79n -1 5.21n -1 5.29n 1 5.71n 1 5.79n -1 6.21n -1 6.29n 1 7.21n 1 7.29n -1 8.21n -1 8.29n 1
+ 9.21n 1 9.29n -1 9.71n -1 9.79n 1 10.21n 1 10.29n -1 10.71n -1 10.79n 1 11.21n 1 11.29n -1
+ 12.21n -1 12.29n 1 13.21n 1 13.29n -1 14.21n -1 14.29n 1 14.71n 1 14.79n -1 15.21n -1 15.29n 1
+ 16.21n 1 16.29n -1)
bdp dps 0 v = dcm + 0.05 * v(bit)
bdn dns 0 v = dcm - 0.05 * v(bit)
rdp dps dp 50
rdn dns dn 50
bdp20 dps20 0 v = dcm + 0.01 * v(bit)
bdn20 dns20 0 v = dcm - 0.01 * v(bit)
rdp20 dps20 dp20 50
rdn20 dns20 dn20 50

* DEVICES UNDER TEST
xdut dp dn ckp ckn qp qn ibsmp vdd 0 sampler
xc2c qp qn out ibc2c vdd 0 cml2cmos
xff ffq ffqb 0 out vdd vdd 0 sg13g2_dfrbp_1
xdut20 dp20 dn20 ckp20 ckn20 qp20 qn20 ibsmp20 vdd 0 sampler
xc2c20 qp20 qn20 out20 ibc2c20 vdd 0 cml2cmos
xff20 ffq20 ffqb20 0 out20 vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1

* TRACKING DATA PAIR MARGIN
* at t = 0 the master is transparent and its data pair must be saturated; the holding
* slave has no unique operating point, so the tails are judged over the transient instead
op
let margin_datap = @n.xdut.xmaster.xm1.nsg13_lv_nmos[vds] - @n.xdut.xmaster.xm1.nsg13_lv_nmos[vdss]
let margin_datan = @n.xdut.xmaster.xm2.nsg13_lv_nmos[vds] - @n.xdut.xmaster.xm2.nsg13_lv_nmos[vdss]
let margin = margin_datap
if margin_datan < margin
  let margin = margin_datan
end
set data_margin = "$&margin"

* TAIL CURRENT OF THE TRACKING MASTER
let tail = 1e3 * @n.xdut.xmaster.xm7.nsg13_lv_nmos[ids]
set tail_current = "$&tail"

* TRANSIENT
save v(vdd) v(ckp) v(ckn) v(qp) v(qn) v(out) v(qp20) v(qn20) v(out20)
save @n.xdut.xmaster.xm7.nsg13_lv_nmos[vds] @n.xdut.xmaster.xm7.nsg13_lv_nmos[vdss]
save @n.xdut.xslave.xm7.nsg13_lv_nmos[vds] @n.xdut.xslave.xm7.nsg13_lv_nmos[vdss]
tran 2p 17.5n
let supply = v(vdd)[0]
let clock = v(ckp) - v(ckn)
let q = v(qp) - v(qn)
let q20 = v(qp20) - v(qn20)

* SAMPLED BITS
compose bits values 1 0 0 1 1 1 0 1 0 0 0 1 0 1 1 0
let k = 1
let errors = 0
let errors_20mv = 0
let swing = 1
let delay_max = 0
let delay_sum = 0
let delay_count = 0
while k < length(bits)
  let sample = 1.5e-9 + k * 1e-9
  let check = sample + 0.75e-9
  let sign = 2 * bits[k] - 1
  meas tran vq find q at=$&check
  meas tran vo find v(out) at=$&check
  meas tran vq20 find q20 at=$&check
  meas tran vo20 find v(out20) at=$&check
  if abs(vq) < swing
    let swing = abs(vq)
  end
  if vq * sign < 0.1
    let errors = errors + 1
  else
    if (vo - 0.5 * supply) * sign < 0.4 * supply
      let errors = errors + 1
    end
  end
  if vq20 * sign < 0.1
    let errors_20mv = errors_20mv + 1
  else
    if (vo20 - 0.5 * supply) * sign < 0.4 * supply
      let errors_20mv = errors_20mv + 1
    end
  end
  if bits[k] ne bits[k - 1]
    let start = sample - 0.2e-9
    let tclock = sample
    let tout = sample + 1e-9
    meas tran tclock when clock=0 rise=1 from=$&start
    meas tran tout when q=0 cross=1 from=$&tclock
    let delay = tout - tclock
    let delay_sum = delay_sum + delay
    let delay_count = delay_count + 1
    if delay > delay_max
      let delay_max = delay
    end
  end
  let k = k + 1
end

* TAIL MARGINS
* worst instant after the first sampling edge; earlier points are pushed out of the minimum
let late = time gt 2e-9
let tail_master = @n.xdut.xmaster.xm7.nsg13_lv_nmos[vds] - @n.xdut.xmaster.xm7.nsg13_lv_nmos[vdss] + 1 - late
let tail_slave = @n.xdut.xslave.xm7.nsg13_lv_nmos[vds] - @n.xdut.xslave.xm7.nsg13_lv_nmos[vdss] + 1 - late
let margin = $data_margin
if vecmin(tail_master) < margin
  let margin = vecmin(tail_master)
end
if vecmin(tail_slave) < margin
  let margin = vecmin(tail_slave)
end

let clk_to_q_ps = delay_max * 1e12
let clk_to_q_mean_ps = delay_sum / delay_count * 1e12
let sat_margin_mv = margin * 1000
let swing_mv = swing * 1000
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "clk_to_q_mean_ps = $&clk_to_q_mean_ps"
echo "sat_margin_mv = $&sat_margin_mv"
echo "swing_mv = $&swing_mv"
echo "tail_ma = $tail_current"
echo "errors = $&errors"
echo "errors_20mv = $&errors_20mv"
.endc

.end
