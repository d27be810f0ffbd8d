forcml clock path, interpolator code sweep

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/clk_buf.spice
.include ../build/netlist/pi_slice.spice
.include ../build/netlist/cml_latch.spice
.include ../build/netlist/cml2cmos.spice
.include ../spice/sampler.spice
.include ../spice/clock_path.spice

.param vdd=1.2

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iclk vdd ibclk 200u
ipi vdd ibpi 50u
ismp vdd ibsmp 200u
ic2c vdd ibc2c 50u

* QUADRATURE CLOCKS
* The dc value balances the operating point that the saturation margin is read at.
vcip scip 0 dc 0.9 pulse(0.75 1.05 -40p 80p 80p 420p 1n)
vcin scin 0 dc 0.9 pulse(1.05 0.75 -40p 80p 80p 420p 1n)
vcqp scqp 0 dc 0.9 pulse(0.75 1.05 210p 80p 80p 420p 1n)
vcqn scqn 0 dc 0.9 pulse(1.05 0.75 210p 80p 80p 420p 1n)
rcip scip ckip 50
rcin scin ckin 50
rcqp scqp ckqp 50
rcqn scqn ckqn 50

* CONTROLS
* Codes 0 to 63 and back to 0, one line at a time, after 11.95 ns at code 0. A dwell lasts
* 2 ns plus one step (15.6 ps), so every change comes just after a data clock crossing and
* every reading about 1.9 ns after its change, when the drivers have settled. A code where
* a sign line moves is held 4 ns longer, because the clock phase needs about 4 ns to
* recover from a sign change.
* A sign line moves 200 ps after the steering line that empties its axis.
vt1 st1 0 pwl(0 0 12n 0 12.1n {vdd} 78.4844n {vdd} 78.5844n 0 84.5n 0 84.6n {vdd} 150.984n {vdd} 151.084n 0)
rt1 st1 t1 1k
vt2 st2 0 pwl(0 0 14.0156n 0 14.1156n {vdd} 76.4688n {vdd} 76.5687n 0 86.5156n 0 86.6156n {vdd} 148.969n {vdd} 149.069n 0)
rt2 st2 t2 1k
vt3 st3 0 pwl(0 0 16.0312n 0 16.1313n {vdd} 74.4531n {vdd} 74.5531n 0 88.5312n 0 88.6312n {vdd} 146.953n {vdd} 147.053n 0)
rt3 st3 t3 1k
vt4 st4 0 pwl(0 0 18.0469n 0 18.1469n {vdd} 72.4375n {vdd} 72.5375n 0 90.5469n 0 90.6469n {vdd} 144.938n {vdd} 145.037n 0)
rt4 st4 t4 1k
vt5 st5 0 pwl(0 0 20.0625n 0 20.1625n {vdd} 70.4219n {vdd} 70.5219n 0 92.5625n 0 92.6625n {vdd} 142.922n {vdd} 143.022n 0)
rt5 st5 t5 1k
vt6 st6 0 pwl(0 0 22.0781n 0 22.1781n {vdd} 68.4062n {vdd} 68.5062n 0 94.5781n 0 94.6781n {vdd} 140.906n {vdd} 141.006n 0)
rt6 st6 t6 1k
vt7 st7 0 pwl(0 0 24.0938n 0 24.1938n {vdd} 66.3906n {vdd} 66.4906n 0 96.5938n 0 96.6937n {vdd} 138.891n {vdd} 138.991n 0)
rt7 st7 t7 1k
vt8 st8 0 pwl(0 0 26.1094n 0 26.2094n {vdd} 64.375n {vdd} 64.475n 0 98.6094n 0 98.7094n {vdd} 136.875n {vdd} 136.975n 0)
rt8 st8 t8 1k
vt9 st9 0 pwl(0 0 28.125n 0 28.225n {vdd} 62.3594n {vdd} 62.4594n 0 100.625n 0 100.725n {vdd} 134.859n {vdd} 134.959n 0)
rt9 st9 t9 1k
vt10 st10 0 pwl(0 0 30.1406n 0 30.2406n {vdd} 60.3438n {vdd} 60.4438n 0 102.641n 0 102.741n {vdd} 132.844n {vdd} 132.944n 0)
rt10 st10 t10 1k
vt11 st11 0 pwl(0 0 32.1562n 0 32.2563n {vdd} 58.3281n {vdd} 58.4281n 0 104.656n 0 104.756n {vdd} 130.828n {vdd} 130.928n 0)
rt11 st11 t11 1k
vt12 st12 0 pwl(0 0 34.1719n 0 34.2719n {vdd} 56.3125n {vdd} 56.4125n 0 106.672n 0 106.772n {vdd} 128.812n {vdd} 128.912n 0)
rt12 st12 t12 1k
vt13 st13 0 pwl(0 0 36.1875n 0 36.2875n {vdd} 54.2969n {vdd} 54.3969n 0 108.688n 0 108.787n {vdd} 126.797n {vdd} 126.897n 0)
rt13 st13 t13 1k
vt14 st14 0 pwl(0 0 38.2031n 0 38.3031n {vdd} 52.2812n {vdd} 52.3813n 0 110.703n 0 110.803n {vdd} 124.781n {vdd} 124.881n 0)
rt14 st14 t14 1k
vt15 st15 0 pwl(0 0 40.2188n 0 40.3188n {vdd} 50.2656n {vdd} 50.3656n 0 112.719n 0 112.819n {vdd} 122.766n {vdd} 122.866n 0)
rt15 st15 t15 1k
vt16 st16 0 pwl(0 0 42.2344n 0 42.3344n {vdd} 48.25n {vdd} 48.35n 0 114.734n 0 114.834n {vdd} 120.75n {vdd} 120.85n 0)
rt16 st16 t16 1k
vsi ssi 0 pwl(0 0 42.4344n 0 42.5344n {vdd} 114.934n {vdd} 115.034n 0)
rsi ssi si 1k
vsq ssq 0 pwl(0 0 78.6844n 0 78.7844n {vdd} 151.184n {vdd} 151.284n 0)
rsq ssq sq 1k

* DEVICE UNDER TEST
xclk ckip ckin ckqp ckqn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 si sq
+ ckdp ckdn ckep cken ibclk ibpi vdd 0 clock_path

* LOADS
vdp dp 0 0.95
vdn dn 0 0.85
xsd0 dp dn ckdp ckdn d0p d0n ibsmp vdd 0 sampler
xsd1 dp dn ckdn ckdp d1p d1n ibsmp vdd 0 sampler
xse0 dp dn ckep cken e0p e0n ibsmp vdd 0 sampler
xse1 dp dn cken ckep e1p e1n ibsmp vdd 0 sampler
xcck ckdp ckdn ckd ibc2c vdd 0 cml2cmos
xcckb ckdn ckdp ckdb ibc2c vdd 0 cml2cmos
cckd ckd 0 20f
cckdb ckdb 0 20f

.control
set num_threads=1

* SATURATION MARGIN AT THE OPERATING POINT
op
let sat_margin_mv = 1e3
foreach slice xpid xpie
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    foreach dev xmia xmib xmqa xmqb xmu
      let ids = @n.xclk.{$slice}.{$dev}{$k}.nsg13_lv_nmos[ids]
      let margin = 1e3*(@n.xclk.{$slice}.{$dev}{$k}.nsg13_lv_nmos[vds] - @n.xclk.{$slice}.{$dev}{$k}.nsg13_lv_nmos[vdss])
      if ids > 1e-6
        if margin < sat_margin_mv
          let sat_margin_mv = margin
        end
      end
    end
  end
end
foreach buffer xrxi xshi xrxq xshq xdd1 xdd2 xde1 xde2
  foreach dev xm1 xm2 xm3 xm4
    let margin = 1e3*(@n.xclk.{$buffer}.{$dev}.nsg13_lv_nmos[vds] - @n.xclk.{$buffer}.{$dev}.nsg13_lv_nmos[vdss])
    if margin < sat_margin_mv
      let sat_margin_mv = margin
    end
  end
end
set keep_margin = "$&sat_margin_mv"

* CODE SWEEP
save ckdp ckdn ckep cken xclk.xpid.gip xclk.xpid.gin xclk.xpid.gqp xclk.xpid.gqn
tran 10p 157.25n
let dd = v(ckdp) - v(ckdn)
let de = v(ckep) - v(cken)

* A failed read leaves its
* sentinel in place and drives the step figures out of range.
let first = 0
let previous = 0
let min_step_ps = 1e3
let max_step_ps = -1e3
let data_edge_sum = 0
let data_edge_error_ps = 0
let swing_mvpp = 1e4
let d = 0
while d <= 64
  if d = 0
    let window = 11.95e-9 - 0.7e-9
  else
    let window = 11.95e-9 + (d - 1)*2.01562e-9 + floor((d - 1)/16)*4e-9 + 1.3e-9
    if d = 16*floor(d/16)
      let window = window + 4e-9
    end
  end
  let tc = -1
  let te = -1
  let peak = 0
  let valley = 0
  meas tran tc when dd=0 rise=1 from=$&window
  meas tran te when de=0 rise=1 from=$&tc
  let closing = window + 1e-9
  meas tran peak max dd from=$&window to=$&closing
  meas tran valley min dd from=$&window to=$&closing
  let phase = tc - 1e-9*floor(tc/1e-9)
  let spacing = 1e12*(te - tc)
  if tc < 0
    let phase = -1
    let spacing = 1e4
  end
  let swing = 1e3*(peak - valley)
  if swing < swing_mvpp
    let swing_mvpp = swing
  end
  let data_edge_sum = data_edge_sum + spacing
  if abs(spacing - 250) > data_edge_error_ps
    let data_edge_error_ps = abs(spacing - 250)
  end
  if d > 0
    let step = 1e12*(phase - previous)
    if step < -500
      let step = step + 1e3
    end
    if step > 500
      let step = step - 1e3
    end
    if phase < 0
      let step = -1e3
    end
    if step < min_step_ps
      let min_step_ps = step
    end
    if step > max_step_ps
      let max_step_ps = step
    end
    let code = d - 1
    set code = "$&code"
    if code < 10
      let step0{$code} = step
      print step0{$code}
    else
      let step{$code} = step
      print step{$code}
    end
  end
  if d < 64
    let crossing = 1e12*phase
    set code = "$&d"
    if d < 10
      let cross0{$code}_ps = crossing
      print cross0{$code}_ps
    else
      let cross{$code}_ps = crossing
      print cross{$code}_ps
    end
  end
  let previous = phase
  let d = d + 1
end
let data_edge_ps = data_edge_sum/65
print min_step_ps max_step_ps data_edge_ps data_edge_error_ps swing_mvpp

* LEVELS AND MIXER INPUT SHAPING AT THE LAST CODE
let from = 11.95e-9 + 63*2.01562e-9 + 4*4e-9 + 1e-9
let to = from + 1e-9
meas tran ckd_cm_v avg v(ckdp) from=$&from to=$&to
meas tran cke_cm_v avg v(ckep) from=$&from to=$&to
meas tran cke_peak max de from=$&from to=$&to
meas tran cke_valley min de from=$&from to=$&to
let cke_swing_mvpp = 1e3*(cke_peak - cke_valley)
let h3_pct = 0
foreach axis i q
  let vm = v(xclk.xpid.g{$axis}p) - v(xclk.xpid.g{$axis}n)
  let c1 = vm*cos(2*pi*1e9*time)
  let s1 = vm*sin(2*pi*1e9*time)
  let c3 = vm*cos(6*pi*1e9*time)
  let s3 = vm*sin(6*pi*1e9*time)
  meas tran a1 integ c1 from=$&from to=$&to
  meas tran b1 integ s1 from=$&from to=$&to
  meas tran a3 integ c3 from=$&from to=$&to
  meas tran b3 integ s3 from=$&from to=$&to
  let ratio = 100*sqrt(a3^2 + b3^2)/sqrt(a1^2 + b1^2)
  if ratio > h3_pct
    let h3_pct = ratio
  end
end
let sat_margin_mv = $keep_margin
print ckd_cm_v cke_cm_v cke_swing_mvpp h3_pct sat_margin_mv
.endc

.end
