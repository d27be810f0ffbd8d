.subckt rx_lane padp padn ckip ckin ckqp ckqn iref rst_n long t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 si sq
+ d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 ck250 vdd vss

* BIAS AND SUPPLY
xbias iref ib_ctle ib_la ib_clk ib_pi ib_smp ib_c2c ib_reg vcm vref vdd vss bias
xdecap vdd vss decap

* DATA PATH
xterm padp padn vcm vss rx_term
xctle padp padn ctp ctn long ib_ctle vdd vss ctle
xla ctp ctn smp smn ib_la vdd vss la
xwsm0 smp vss cparasitic C=40f
xwsm1 smn vss cparasitic C=40f

* CLOCK PATH
xclock ckip ckin ckqp ckqn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 si sq ckdp ckdn ckep cken ib_clk ib_pi ib_reg vref vdd vss clock_path

* SAMPLERS
* D1 and E1 take the inverted clocks, so they sample on the falling edges.
xsd0 smp smn ckdp ckdn d0p d0n ib_smp vdd vss sampler
xsd1 smp smn ckdn ckdp d1p d1n ib_smp vdd vss sampler
xse0 smp smn ckep cken e0p e0n ib_smp vdd vss sampler
xse1 smp smn cken ckep e1p e1n ib_smp vdd vss sampler
xwd0 d0p vss cparasitic C=8f
xwd1 d0n vss cparasitic C=8f
xwd2 d1p vss cparasitic C=8f
xwd3 d1n vss cparasitic C=8f
xwe0 e0p vss cparasitic C=8f
xwe1 e0n vss cparasitic C=8f
xwe2 e1p vss cparasitic C=8f
xwe3 e1n vss cparasitic C=8f

* CML TO CMOS
xcd0 d0p d0n sd0 ib_c2c vdd vss cml2cmos
xcd1 d1p d1n sd1 ib_c2c vdd vss cml2cmos
xce0 e0p e0n se0 ib_c2c vdd vss cml2cmos
xce1 e1p e1n se1 ib_c2c vdd vss cml2cmos
xcck ckdp ckdn ckd ib_c2c vdd vss cml2cmos
xcckb ckdn ckdp ckdb ib_c2c vdd vss cml2cmos
xws0 sd0 vss cparasitic C=10f
xws1 sd1 vss cparasitic C=10f
xws2 se0 vss cparasitic C=10f
xws3 se1 vss cparasitic C=10f
xwc0 ckd vss cparasitic C=20f
xwc1 ckdb vss cparasitic C=20f

* DEMULTIPLEXER
* Every demux4 takes ld from the one divider and retimes it on its own input-stage
* clock, a half or a whole cycle later, so the word boundary is the same at every corner.
xdiv ckd rst_n ld ck250 vdd vss clkdiv4
xdd0 sd0 ckd ld ck250 d0 d1 d2 d3 vdd vss demux4
xdd1 sd1 ckdb ld ck250 d4 d5 d6 d7 vdd vss demux4
xde0 se0 ckdb ld ck250 e0 e1 e2 e3 vdd vss demux4
xde1 se1 ckd ld ck250 e4 e5 e6 e7 vdd vss demux4
xwl0 ld vss cparasitic C=20f
xwl1 ck250 vss cparasitic C=20f
* routes of the words to the logic
xwo0 d0 vss cparasitic C=20f
xwo1 d1 vss cparasitic C=20f
xwo2 d2 vss cparasitic C=20f
xwo3 d3 vss cparasitic C=20f
xwo4 d4 vss cparasitic C=20f
xwo5 d5 vss cparasitic C=20f
xwo6 d6 vss cparasitic C=20f
xwo7 d7 vss cparasitic C=20f
xwo8 e0 vss cparasitic C=20f
xwo9 e1 vss cparasitic C=20f
xwo10 e2 vss cparasitic C=20f
xwo11 e3 vss cparasitic C=20f
xwo12 e4 vss cparasitic C=20f
xwo13 e5 vss cparasitic C=20f
xwo14 e6 vss cparasitic C=20f
xwo15 e7 vss cparasitic C=20f
.ends rx_lane
