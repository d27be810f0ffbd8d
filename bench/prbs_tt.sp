forcml lane, PRBS7 over the long channel at typical

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/netlist/rx_term.spice
.include ../build/netlist/ctle_stage.spice
.include ../build/netlist/la_stage.spice
.include ../build/netlist/offset_loop.spice
.include ../build/netlist/cml_latch.spice
.include ../build/netlist/clk_buf.spice
.include ../build/netlist/pi_slice.spice
.include ../build/netlist/cml2cmos.spice
.include ../build/netlist/demux4.spice
.include ../build/netlist/clkdiv4.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/decap.spice
.include ../build/netlist/vreg_clk.spice
.include ../spice/ctle.spice
.include ../spice/la.spice
.include ../spice/sampler.spice
.include ../spice/clock_path.spice
.include ../spice/rx_lane.spice
.include ../build/channel/long.spice
.include ../build/bench/prbs_tx.spice

.param vdd=1.2
.param code=12
.param setting_long=1
.include quadrature.spice
xchannel txo_p txo_n ch_p ch_n channel_long
.include lane_tb.spice
.include lane_run.spice

.end
