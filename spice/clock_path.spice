.subckt clock_stages ckip ckin ckqp ckqn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 si sq
+ ckdp ckdn ckep cken ibclk ibpi vclk ckcm vss
+ shaper_load=1

* COMMON-MODE REFERENCES
* The buffers' coupled inputs sit at 18/20 of vclk, from twenty matched rppd units, where their
* tails keep room at ff and their input pairs at ss.
xdiv1 vclk tap19 vss rppd w=1u l=5u m=1 b=0
xdiv2 tap19 cm_buffer vss rppd w=1u l=5u m=1 b=0
xdiv3 cm_buffer tap17 vss rppd w=1u l=5u m=1 b=0
xdiv4 tap17 tap16 vss rppd w=1u l=5u m=1 b=0
xdiv5 tap16 tap15 vss rppd w=1u l=5u m=1 b=0
xdiv6 tap15 tap14 vss rppd w=1u l=5u m=1 b=0
xdiv7 tap14 tap13 vss rppd w=1u l=5u m=1 b=0
xdiv8 tap13 tap12 vss rppd w=1u l=5u m=1 b=0
xdiv9 tap12 tap11 vss rppd w=1u l=5u m=1 b=0
xdiv10 tap11 tap10 vss rppd w=1u l=5u m=1 b=0
xdiv11 tap10 tap9 vss rppd w=1u l=5u m=1 b=0
xdiv12 tap9 tap8 vss rppd w=1u l=5u m=1 b=0
xdiv13 tap8 tap7 vss rppd w=1u l=5u m=1 b=0
xdiv14 tap7 tap6 vss rppd w=1u l=5u m=1 b=0
xdiv15 tap6 tap5 vss rppd w=1u l=5u m=1 b=0
xdiv16 tap5 tap4 vss rppd w=1u l=5u m=1 b=0
xdiv17 tap4 tap3 vss rppd w=1u l=5u m=1 b=0
xdiv18 tap3 tap2 vss rppd w=1u l=5u m=1 b=0
xdiv19 tap2 tap1 vss rppd w=1u l=5u m=1 b=0
xdiv20 tap1 vss vss rppd w=1u l=5u m=1 b=0
xdcb cm_buffer vss cap_cmim w=20u l=20u m=1

* The slice inputs need a higher common mode at ss, where the unit sources run short of room,
* and a lower one at ff, where the idle axis's pairs would otherwise start to conduct between
* the outputs and feed its crossbar's signal through after a sign change. A diode-connected
* long nMOS on an rppd pull-up from vclk sets them.
xrcs vclk cm_slice vss rppd w=1u l=5.5u m=1 b=0
xmcs cm_slice cm_slice vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xdcs cm_slice vss cap_cmim w=20u l=20u m=1

* RECEIVER INPUT COUPLING
* The bench clock's 0.9 V would take the receivers' input pairs out of saturation at ff, where
* vclk is lowest, so they take it coupled at the buffers' common mode.
xkrip ckip xip cap_cmim w=50u l=50u m=1
xkrin ckin xin cap_cmim w=50u l=50u m=1
xkrqp ckqp xqp cap_cmim w=50u l=50u m=1
xkrqn ckqn xqn cap_cmim w=50u l=50u m=1
xbxip xip cm_buffer vss rhigh w=0.5u l=34u m=1 b=0
xbxin xin cm_buffer vss rhigh w=0.5u l=34u m=1 b=0
xbxqp xqp cm_buffer vss rhigh w=0.5u l=34u m=1 b=0
xbxqn xqn cm_buffer vss rhigh w=0.5u l=34u m=1 b=0

* RECEIVERS
xrxi xip xin rip rin ibclk vclk vss clk_buf
xrxq xqp xqn rqp rqn ibclk vclk vss clk_buf
xcri rip rin cap_cmim w=16u l=16u m=1
xcrq rqp rqn cap_cmim w=16u l=16u m=1

* SHAPER INPUT COUPLING
* Each coupling cap is 3.75 pF, about ten times the gates behind it, so 91 to 95 % of the swing
* passes. With rhigh of about 110 kohm the corner sits near 0.4 MHz.
xkip rip aip cap_cmim w=50u l=50u m=1
xkin rin ain cap_cmim w=50u l=50u m=1
xkqp rqp aqp cap_cmim w=50u l=50u m=1
xkqn rqn aqn cap_cmim w=50u l=50u m=1
xbip aip cm_buffer vss rhigh w=0.5u l=34u m=1 b=0
xbin ain cm_buffer vss rhigh w=0.5u l=34u m=1 b=0
xbqp aqp cm_buffer vss rhigh w=0.5u l=34u m=1 b=0
xbqn aqn cm_buffer vss rhigh w=0.5u l=34u m=1 b=0

* SHAPERS
* Each slice has its own pair, so a sign change in one slice cannot disturb the lines the
* other one mixes.
xshi aip ain mip min ibclk vclk vss clk_buf
xshq aqp aqn mqp mqn ibclk vclk vss clk_buf
xshie aip ain eip ein ibclk vclk vss clk_buf
xshqe aqp aqn eqp eqn ibclk vclk vss clk_buf
* The 16 um cmim across each shaper output holds the third harmonic at the mixer gates under 5 %.
xcmi mip min cap_cmim w={16u*shaper_load} l=16u m=1
xcmq mqp mqn cap_cmim w={16u*shaper_load} l=16u m=1
xcei eip ein cap_cmim w={16u*shaper_load} l=16u m=1
xceq eqp eqn cap_cmim w={16u*shaper_load} l=16u m=1
xwmi0 mip vss cparasitic C=6f
xwmi1 min vss cparasitic C=6f
xwmq0 mqp vss cparasitic C=6f
xwmq1 mqn vss cparasitic C=6f
xwei0 eip vss cparasitic C=6f
xwei1 ein vss cparasitic C=6f
xweq0 eqp vss cparasitic C=6f
xweq1 eqn vss cparasitic C=6f

* SLICE INPUT COUPLING
* A sign change reconnects the idle axis's gates to the opposite line and leaves a differential
* charge on the coupled nodes. The 2 kohm bias resistors clear it in about 15 ns, where rhigh
* held it for 400 ns and moved the edge clock against the data clock by up to 26 ps at ss.
xksip mip sip cap_cmim w=50u l=50u m=1
xksin min sin cap_cmim w=50u l=50u m=1
xksqp mqp sqp cap_cmim w=50u l=50u m=1
xksqn mqn sqn cap_cmim w=50u l=50u m=1
xkeip eip fip cap_cmim w=50u l=50u m=1
xkein ein fin cap_cmim w=50u l=50u m=1
xkeqp eqp fqp cap_cmim w=50u l=50u m=1
xkeqn eqn fqn cap_cmim w=50u l=50u m=1
xbsip sip cm_slice vss rppd w=1u l=7u m=1 b=0
xbsin sin cm_slice vss rppd w=1u l=7u m=1 b=0
xbsqp sqp cm_slice vss rppd w=1u l=7u m=1 b=0
xbsqn sqn cm_slice vss rppd w=1u l=7u m=1 b=0
xbfip fip cm_slice vss rppd w=1u l=7u m=1 b=0
xbfin fin cm_slice vss rppd w=1u l=7u m=1 b=0
xbfqp fqp cm_slice vss rppd w=1u l=7u m=1 b=0
xbfqn fqn cm_slice vss rppd w=1u l=7u m=1 b=0

* INTERPOLATORS
* The edge slice takes Q on its I inputs and -I (crossed wires) on its Q inputs,
* so with the same controls it runs a quarter cycle behind the data slice.
xpid sip sin sqp sqn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 si sq pdp pdn ibpi vclk vss pi_slice
xpie fqp fqn fin fip t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 si sq pep pen ibpi vclk vss pi_slice
xwpd0 pdp vss cparasitic C=4f
xwpd1 pdn vss cparasitic C=4f
xwpe0 pep vss cparasitic C=4f
xwpe1 pen vss cparasitic C=4f

* DRIVER COUPLING
xkpdp pdp adp cap_cmim w=50u l=50u m=1
xkpdn pdn adn cap_cmim w=50u l=50u m=1
xkpep pep aep cap_cmim w=50u l=50u m=1
xkpen pen aen cap_cmim w=50u l=50u m=1
xkddp ddp bdp cap_cmim w=50u l=50u m=1
xkddn ddn bdn cap_cmim w=50u l=50u m=1
xkdep dep bep cap_cmim w=50u l=50u m=1
xkden den ben cap_cmim w=50u l=50u m=1
xbadp adp cm_buffer vss rhigh w=0.5u l=34u m=1 b=0
xbadn adn cm_buffer vss rhigh w=0.5u l=34u m=1 b=0
xbaep aep cm_buffer vss rhigh w=0.5u l=34u m=1 b=0
xbaen aen cm_buffer vss rhigh w=0.5u l=34u m=1 b=0
xbbdp bdp cm_buffer vss rhigh w=0.5u l=34u m=1 b=0
xbbdn bdn cm_buffer vss rhigh w=0.5u l=34u m=1 b=0
xbbep bep cm_buffer vss rhigh w=0.5u l=34u m=1 b=0
xbben ben cm_buffer vss rhigh w=0.5u l=34u m=1 b=0
xkfdp fdp gdp cap_cmim w=50u l=50u m=1
xkfdn fdn gdn cap_cmim w=50u l=50u m=1
xkfep fep gep cap_cmim w=50u l=50u m=1
xkfen fen gen cap_cmim w=50u l=50u m=1
xbgdp gdp cm_buffer vss rhigh w=0.5u l=34u m=1 b=0
xbgdn gdn cm_buffer vss rhigh w=0.5u l=34u m=1 b=0
xbgep gep cm_buffer vss rhigh w=0.5u l=34u m=1 b=0
xbgen gen cm_buffer vss rhigh w=0.5u l=34u m=1 b=0

* SAMPLER DRIVERS
* Three degenerated buffers on each clock: two gave the latch clocks only about 0.52 Vppd at
* the weakest code at ss, behind the coupling losses, against the 0.75 Vppd that fully
* switches a latch's clock pair.
xdd1 adp adn ddp ddn ibclk vclk vss clk_buf
xdd2 bdp bdn fdp fdn ibclk vclk vss clk_buf
xdd3 gdp gdn odp odn ibclk vclk vss clk_buf
xde1 aep aen dep den ibclk vclk vss clk_buf
xde2 bep ben fep fen ibclk vclk vss clk_buf
xde3 gep gen oep oen ibclk vclk vss clk_buf

* OUTPUT COUPLING
* The samplers and converters sit on vdd and take their clock common mode from ckcm.
xkodp odp ckdp cap_cmim w=50u l=50u m=1
xkodn odn ckdn cap_cmim w=50u l=50u m=1
xkoep oep ckep cap_cmim w=50u l=50u m=1
xkoen oen cken cap_cmim w=50u l=50u m=1
xbckdp ckdp ckcm vss rhigh w=0.5u l=34u m=1 b=0
xbckdn ckdn ckcm vss rhigh w=0.5u l=34u m=1 b=0
xbckep ckep ckcm vss rhigh w=0.5u l=34u m=1 b=0
xbcken cken ckcm vss rhigh w=0.5u l=34u m=1 b=0

* driver outputs run to the samplers
xwcd0 ckdp vss cparasitic C=10f
xwcd1 ckdn vss cparasitic C=10f
xwce0 ckep vss cparasitic C=10f
xwce1 cken vss cparasitic C=10f

* The data clock also drives two cml2cmos inputs. A matching load on the edge clock
* brings the two drivers' delays within a few ps.
xbce0 ckep vss cap_cmim w=5.5u l=5.5u m=1
xbce1 cken vss cap_cmim w=5.5u l=5.5u m=1
.ends clock_stages

.subckt clock_path ckip ckin ckqp ckqn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 si sq
+ ckdp ckdn ckep cken ibclk ibpi ibreg vref vdd vss
+ shaper_load=1
xreg vref vclk ibreg vdd vss vreg_clk

* SAMPLER CLOCK COMMON MODE
* The latches want their clock at 0.80 to 0.85 V at ss, at the trough too, while vclk follows
* the slices' needs from 0.84 V at ff to 0.97 V at ss. Matched rppd from vdd and from vclk, in
* the ratio 8 : 8 : 15 to vss, give 0.395 (vdd + vclk), 0.83 V at every corner.
xckt vdd ckcm vss rppd w=1u l=40u m=1 b=0
xckr vclk ckcm vss rppd w=1u l=40u m=1 b=0
xckb ckcm vss vss rppd w=1u l=75u m=1 b=0
xckc ckcm vss cap_cmim w=20u l=20u m=1

xstages ckip ckin ckqp ckqn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 si sq
+ ckdp ckdn ckep cken ibclk ibpi vclk ckcm vss clock_stages shaper_load={shaper_load}
.ends clock_path
