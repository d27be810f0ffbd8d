demux4 and clkdiv4 bit order and timing bench

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/netlist/clkdiv4.spice
.include ../build/netlist/demux4.spice

.param vdd=1.2
.param dly=100p
.csparam vddc={vdd}

* SUPPLY AND RESET
vsup vdd 0 {vdd}
vrst rst_src 0 pwl(0 0 1.2n 0 1.3n {vdd})
rrst rst_src rst_n 1k

* CMOS CLOCKS
* ckd rises through vdd/2 at every whole ns, ckdb is its complement
vckd ckd_src 0 pulse(0 {vdd} 0.97n 60p 60p 440p 1n)
rckd ckd_src ckd 50
vckdb ckdb_src 0 pulse({vdd} 0 0.97n 60p 60p 440p 1n)
rckdb ckdb_src ckdb 50

* SAMPLER STREAMS
* Bit k of a stream is the sampler decision at k ns plus its phase (D0 0, E0 0.25, D1 0.5, E1 0.75)
* and changes dly later. The 32-bit patterns repeat every eight words, and the first bit of each
* word toggles so that every holding register changes at every load.
vd0 d0_src 0 pwl(0n 0 4.97n 0 5.03n {vdd} 6.97n {vdd} 7.03n 0 11.97n 0 12.03n {vdd} 13.97n {vdd}
+ 14.03n 0 17.97n 0 18.03n {vdd} 18.97n {vdd} 19.03n 0 19.97n 0 20.03n {vdd} 21.97n {vdd} 22.03n 0
+ 23.97n 0 24.03n {vdd} 24.97n {vdd} 25.03n 0 25.97n 0 26.03n {vdd} 27.97n {vdd} 28.03n 0 28.97n 0
+ 29.03n {vdd} 30.97n {vdd} 31.03n 0 32n 0) r=0 td={dly}
rd0 d0_src din_d0 50
vd1 d1_src 0 pwl(0n 0 0.47n 0 0.53n {vdd} 1.47n {vdd} 1.53n 0 3.47n 0 3.53n {vdd} 6.47n {vdd}
+ 6.53n 0 7.47n 0 7.53n {vdd} 8.47n {vdd} 8.53n 0 12.47n 0 12.53n {vdd} 17.47n {vdd} 17.53n 0
+ 18.47n 0 18.53n {vdd} 19.47n {vdd} 19.53n 0 21.47n 0 21.53n {vdd} 22.47n {vdd} 22.53n 0 23.47n 0
+ 23.53n {vdd} 25.47n {vdd} 25.53n 0 29.47n 0 29.53n {vdd} 30.47n {vdd} 30.53n 0 32n 0) r=0 td={dly}
rd1 d1_src din_d1 50
ve0 e0_src 0 pwl(0n {vdd} 0.22n {vdd} 0.28n 0 2.22n 0 2.28n {vdd} 3.22n {vdd} 3.28n 0 4.22n 0
+ 4.28n {vdd} 6.22n {vdd} 6.28n 0 7.22n 0 7.28n {vdd} 8.22n {vdd} 8.28n 0 10.22n 0 10.28n {vdd}
+ 11.22n {vdd} 11.28n 0 12.22n 0 12.28n {vdd} 16.22n {vdd} 16.28n 0 18.22n 0 18.28n {vdd} 19.22n {vdd}
+ 19.28n 0 21.22n 0 21.28n {vdd} 24.22n {vdd} 24.28n 0 28.22n 0 28.28n {vdd} 32n {vdd}) r=0 td={dly}
re0 e0_src din_e0 50
ve1 e1_src 0 pwl(0n 0 1.72n 0 1.78n {vdd} 3.72n {vdd} 3.78n 0 4.72n 0 4.78n {vdd} 7.72n {vdd}
+ 7.78n 0 9.72n 0 9.78n {vdd} 11.72n {vdd} 11.78n 0 12.72n 0 12.78n {vdd} 14.72n {vdd} 14.78n 0
+ 15.72n 0 15.78n {vdd} 16.72n {vdd} 16.78n 0 17.72n 0 17.78n {vdd} 18.72n {vdd} 18.78n 0 19.72n 0
+ 19.78n {vdd} 24.72n {vdd} 24.78n 0 25.72n 0 25.78n {vdd} 26.72n {vdd} 26.78n 0 28.72n 0 28.78n {vdd}
+ 29.72n {vdd} 29.78n 0 32n 0) r=0 td={dly}
re1 e1_src din_e1 50

* DIVIDER AND DEMULTIPLEXERS
xdiv ckd rst_n ld ck250 vdd 0 clkdiv4
xd0 din_d0 ckd ld ck250 rst_n d0q0 d0q1 d0q2 d0q3 vdd 0 demux4
xd1 din_d1 ckdb ld ck250 rst_n d1q0 d1q1 d1q2 d1q3 vdd 0 demux4
xe0 din_e0 ckdb ld ck250 rst_n e0q0 e0q1 e0q2 e0q3 vdd 0 demux4
xe1 din_e1 ckd ld ck250 rst_n e1q0 e1q1 e1q2 e1q3 vdd 0 demux4

* ROUTES AND LOGIC INPUTS
cld ld 0 20f
cck250 ck250 0 40f
cd0q0 d0q0 0 5f
cd0q1 d0q1 0 5f
cd0q2 d0q2 0 5f
cd0q3 d0q3 0 5f
cd1q0 d1q0 0 5f
cd1q1 d1q1 0 5f
cd1q2 d1q2 0 5f
cd1q3 d1q3 0 5f
ce0q0 e0q0 0 5f
ce0q1 e0q1 0 5f
ce0q2 e0q2 0 5f
ce0q3 e0q3 0 5f
ce1q0 e1q0 0 5f
ce1q1 e1q1 0 5f
ce1q2 e1q2 0 5f
ce1q3 e1q3 0 5f

.control
save v(ld) v(ck250) v(xd0.ckn) v(xd1.ckn) v(xe0.ckn) v(xe1.ckn)
+ v(xd0.hold0) v(xd1.hold0) v(xe0.hold0) v(xe1.hold0)
+ v(xd0.hold_en) v(xd1.hold_en) v(xe0.hold_en) v(xe1.hold_en)
+ v(xd0.shift0) v(xd0.shift1) v(xd0.shift2) v(xd0.shift3) v(xd1.shift0) v(xd1.shift1) v(xd1.shift2) v(xd1.shift3)
+ v(xe0.shift0) v(xe0.shift1) v(xe0.shift2) v(xe0.shift3) v(xe1.shift0) v(xe1.shift1) v(xe1.shift2) v(xe1.shift3)
+ v(d0q0) v(d0q1) v(d0q2) v(d0q3) v(d1q0) v(d1q1) v(d1q2) v(d1q3)
+ v(e0q0) v(e0q1) v(e0q2) v(e0q3) v(e1q0) v(e1q1) v(e1q2) v(e1q3)
tran 50p 27n

* CROSSING TIMES
* Every search window holds exactly one edge of its signal, and the edge time is interpolated
* between the two points around vdd/2.
let vth = vddc/2
let n = length(time)
let tb = time[0,n-2]
let ta = time[1,n-1]
define above(x) (x ge vth)
define step(x) (above(x[1,n-1]) - above(x[0,n-2]))
define cross(x) tb + (ta - tb) * (vth - x[0,n-2]) / ((x[1,n-1] - x[0,n-2]) * (step(x) ne 0) + (step(x) eq 0))
define within(t1, t2) ((ta ge t1) * (ta le t2))
define rising(x, t1, t2) vecmax(cross(x) * (step(x) gt 0) * within(t1, t2))
define falling(x, t1, t2) vecmax(cross(x) * (step(x) lt 0) * within(t1, t2))
define either(x, t1, t2) vecmax(cross(x) * (step(x) ne 0) * within(t1, t2))
define earliest(x, t1, t2) vecmin(cross(x) * (step(x) ne 0) * within(t1, t2) + 1 - (step(x) ne 0) * within(t1, t2))
define level(x, t1, t2) vecmax(above(x[1,n-1]) * within(t1, t2))
define least(a, b) (a + b - abs(a - b)) / 2

* EXPECTED WORDS
* ld is launched by the ckd rising edge at T0 = 4 + 4j ns. The word presented at the next ck250 rise
* holds stream bits T0-3 .. T0 (D0, D1, E0) and T0-4 .. T0-1 (E1) in q0 .. q3. Each word is read at
* T0+5 ns, in the middle of its 4 ns at the outputs.
compose pattern values 0 0 0 0 0 1 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 1 0 0 1 0 1 1 0 1 1 0
+ 1 0 0 1 1 1 0 1 0 0 0 0 1 1 1 1 1 0 1 0 0 1 0 1 1 0 0 0 0 1 0 0
+ 0 0 1 0 1 1 0 1 0 0 1 0 1 1 1 1 0 0 1 0 0 1 1 1 0 0 0 0 1 1 1 1
+ 0 1 1 0 1 1 1 0 0 1 1 0 1 1 0 1 0 1 0 1 1 1 1 1 0 1 0 0 1 0 0 0
compose lag values 3 3 3 4

* WORDS AND MARGINS
let errors = 0
let words = 0
let ld_setup = 1
let ld_hold = 1
let window_setup = 1
let window_hold = 1
let latch_hold = 1
let found = 1
foreach start 8 12 16 20
  let t0 = $start * 1e-9
  let node = 0
  foreach q d0q0 d0q1 d0q2 d0q3 d1q0 d1q1 d1q2 d1q3 e0q0 e0q1 e0q2 e0q3 e1q0 e1q1 e1q2 e1q3
    let stream = floor(node / 4)
    let bit = node - 4 * stream
    let k = $start - lag[stream] + bit
    let k = k - 32 * floor(k / 32)
    let got = level(v($q), t0 + 4.9e-9, t0 + 5.1e-9)
    if got ne pattern[32 * stream + k]
      let errors = errors + 1
    end
    let node = node + 1
  end
  let words = words + 4

  let ld_rise = rising(v(ld), t0, t0 + 0.5e-9)
  let ld_fall = falling(v(ld), t0 + 1e-9, t0 + 1.5e-9)
  let ck250_rise = rising(v(ck250), t0 + 2.8e-9, t0 + 3.6e-9)
  let found = found * (ld_rise gt 0) * (ld_fall gt 0) * (ck250_rise gt 0)
  * ck = ckd retimes ld half a cycle after its launch
  foreach unit xd0 xe1
    let edge = v({$unit}.ckn)
    let capture_rise = rising(edge, t0 + 0.3e-9, t0 + 0.9e-9)
    let capture_fall = rising(edge, t0 + 1.3e-9, t0 + 1.9e-9)
    let load = either(v({$unit}.hold0), t0 + 0.8e-9, t0 + 2.8e-9)
    let reload = either(v({$unit}.hold0), t0 + 4.8e-9, t0 + 6.8e-9)
    let closing = falling(v({$unit}.hold_en), t0 + 1.3e-9, t0 + 1.9e-9)
    let found = found * (capture_rise gt 0) * (capture_fall gt 0) * (load gt 0) * (reload gt 0) * (closing gt 0)
    * The holding latches close on hold_en falling and must do so before any shift stage moves
    * on the same ck edge; latch_hold is that lead, without the latch's own hold time taken off.
    foreach stage shift0 shift1 shift2 shift3
      let latch_hold = least(latch_hold, earliest(v({$unit}.$stage), closing - 0.4e-9, closing + 0.5e-9) - closing)
    end
    let ld_setup = least(ld_setup, capture_rise - ld_rise)
    let ld_setup = least(ld_setup, capture_fall - ld_fall)
    let window_setup = least(window_setup, ck250_rise - load)
    let window_hold = least(window_hold, reload - ck250_rise)
  end
  * ck = ckdb lets the launching edge pass and retimes ld one cycle later
  foreach unit xd1 xe0
    let edge = v({$unit}.ckn)
    let pass_rise = rising(edge, t0 - 0.2e-9, t0 + 0.4e-9)
    let capture_rise = rising(edge, t0 + 0.8e-9, t0 + 1.4e-9)
    let capture_fall = rising(edge, t0 + 1.8e-9, t0 + 2.4e-9)
    let load = either(v({$unit}.hold0), t0 + 1.3e-9, t0 + 2.8e-9)
    let reload = either(v({$unit}.hold0), t0 + 5.3e-9, t0 + 6.8e-9)
    let closing = falling(v({$unit}.hold_en), t0 + 1.8e-9, t0 + 2.4e-9)
    let found = found * (pass_rise gt 0) * (capture_rise gt 0) * (capture_fall gt 0) * (load gt 0) * (reload gt 0) * (closing gt 0)
    foreach stage shift0 shift1 shift2 shift3
      let latch_hold = least(latch_hold, earliest(v({$unit}.$stage), closing - 0.4e-9, closing + 0.5e-9) - closing)
    end
    let ld_hold = least(ld_hold, ld_rise - pass_rise)
    let ld_hold = least(ld_hold, ld_fall - capture_rise)
    let ld_setup = least(ld_setup, capture_rise - ld_rise)
    let ld_setup = least(ld_setup, capture_fall - ld_fall)
    let window_setup = least(window_setup, ck250_rise - load)
    let window_hold = least(window_hold, reload - ck250_rise)
  end
end

* A missing crossing means a stuck divider or holding register, so every margin is voided
if found eq 0
  let ld_setup = -1e-9
  let ld_hold = -1e-9
  let window_setup = -1e-9
  let window_hold = -1e-9
  let latch_hold = -1e-9
end

* FIGURES
* ld_setup_ps is how far ld leads its retiming edge, without the flop's own setup time taken off.
let ld_setup_ps = ld_setup * 1e12
let ld_hold_ps = ld_hold * 1e12
let window_setup_ps = window_setup * 1e12
let window_hold_ps = window_hold * 1e12
let latch_hold_ps = latch_hold * 1e12
echo "order_errors = $&errors"
echo "words = $&words"
echo "ld_setup_ps = $&ld_setup_ps"
echo "ld_hold_ps = $&ld_hold_ps"
echo "window_setup_ps = $&window_setup_ps"
echo "window_hold_ps = $&window_hold_ps"
echo "latch_hold_ps = $&latch_hold_ps"
.endc

.end
