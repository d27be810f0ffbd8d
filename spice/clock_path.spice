.subckt clock_path ckip ckin ckqp ckqn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 si sq
+ ckdp ckdn ckep cken ibclk ibpi vdd vss

* RECEIVERS AND SHAPERS
xrxi ckip ckin rip rin ibclk vdd vss clk_buf
xshi rip rin mip min ibclk vdd vss clk_buf
xrxq ckqp ckqn rqp rqn ibclk vdd vss clk_buf
xshq rqp rqn mqp mqn ibclk vdd vss clk_buf

* The receivers and shapers carry a 16 um cmim across their outputs. With the slice gate
* load behind the wide sign switches, it holds the third harmonic at the mixers under 5 %.
* The sampler drivers have none, so they keep their swing into the latch clock pins.
xcri rip rin cap_cmim w=16u l=16u m=1
xcrq rqp rqn cap_cmim w=16u l=16u m=1
xcmi mip min cap_cmim w=16u l=16u m=1
xcmq mqp mqn cap_cmim w=16u l=16u m=1

* shaper outputs run to both slices
xwmi0 mip vss cparasitic C=6f
xwmi1 min vss cparasitic C=6f
xwmq0 mqp vss cparasitic C=6f
xwmq1 mqn vss cparasitic C=6f

* INTERPOLATORS
* The edge slice takes Q on its I inputs and -I (crossed wires) on its Q inputs,
* so with the same controls it runs a quarter cycle behind the data slice.
xpid mip min mqp mqn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 si sq pdp pdn ibpi vdd vss pi_slice
xpie mqp mqn min mip t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 si sq pep pen ibpi vdd vss pi_slice
xwpd0 pdp vss cparasitic C=4f
xwpd1 pdn vss cparasitic C=4f
xwpe0 pep vss cparasitic C=4f
xwpe1 pen vss cparasitic C=4f

* SAMPLER DRIVERS
xdd1 pdp pdn ddp ddn ibclk vdd vss clk_buf
xdd2 ddp ddn ckdp ckdn ibclk vdd vss clk_buf
xde1 pep pen dep den ibclk vdd vss clk_buf
xde2 dep den ckep cken ibclk vdd vss clk_buf

* driver outputs run to the samplers
xwcd0 ckdp vss cparasitic C=10f
xwcd1 ckdn vss cparasitic C=10f
xwce0 ckep vss cparasitic C=10f
xwce1 cken vss cparasitic C=10f

* The data clock also drives two cml2cmos inputs. A matching load on the edge clock
* brings the two drivers' delays within a few ps.
xbce0 ckep vss cap_cmim w=5.5u l=5.5u m=1
xbce1 cken vss cap_cmim w=5.5u l=5.5u m=1
.ends clock_path
