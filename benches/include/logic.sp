* Logic through d_cosim (Icarus), with kit buffers on every crossing

.subckt logic clk_logic early inwin div_toggle p0 p1 p2 p3 ext code0 code1 code2 code3 code4 code5 code6 code7
+ span0 span1 span2 span3 band0 band1 band2 trim0 trim1 trim2 trim3 cp_en preset ladder_en vtap0 vtap1 vtap2
+ vtap3 vtap4 vco_en div_en pfd_en out_en locked gear vdd vss

* inputs
xbuf_clk_logic clk_logic vss vss vdd vdd clk_logic_buf sky130_fd_sc_hd__buf_2
xbuf_early early vss vss vdd vdd early_buf sky130_fd_sc_hd__buf_2
xbuf_inwin inwin vss vss vdd vdd inwin_buf sky130_fd_sc_hd__buf_2
xbuf_div_toggle div_toggle vss vss vdd vdd div_toggle_buf sky130_fd_sc_hd__buf_2
abridge_in [clk_logic_buf early_buf inwin_buf div_toggle_buf] [clk_logic_d early_d inwin_d div_toggle_d] logic_adc

* logic, compiled into logic.vvp in the run folder
* d_cosim takes the ports in declaration order, each vector MSB first.
alogic [clk_logic_d early_d inwin_d div_toggle_d]
+ [p3_d p2_d p1_d p0_d ext_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d span3_d span2_d
+ span1_d span0_d band2_d band1_d band0_d trim3_d trim2_d trim1_d trim0_d cp_en_d preset_d ladder_en_d vtap4_d
+ vtap3_d vtap2_d vtap1_d vtap0_d vco_en_d div_en_d pfd_en_d out_en_d locked_d gear_d] logic_cosim

* outputs
abridge_out [p0_d p1_d p2_d p3_d ext_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d
+ span0_d span1_d span2_d span3_d band0_d band1_d band2_d trim0_d trim1_d trim2_d trim3_d cp_en_d preset_d
+ ladder_en_d vtap0_d vtap1_d vtap2_d vtap3_d vtap4_d vco_en_d div_en_d pfd_en_d out_en_d locked_d gear_d]
+ [p0_a p1_a p2_a p3_a ext_a code0_a code1_a code2_a code3_a code4_a code5_a code6_a code7_a span0_a span1_a
+ span2_a span3_a band0_a band1_a band2_a trim0_a trim1_a trim2_a trim3_a cp_en_a preset_a ladder_en_a vtap0_a
+ vtap1_a vtap2_a vtap3_a vtap4_a vco_en_a div_en_a pfd_en_a out_en_a locked_a gear_a] logic_dac
xbuf_p0 p0_a vss vss vdd vdd p0 sky130_fd_sc_hd__buf_2
xbuf_p1 p1_a vss vss vdd vdd p1 sky130_fd_sc_hd__buf_2
xbuf_p2 p2_a vss vss vdd vdd p2 sky130_fd_sc_hd__buf_2
xbuf_p3 p3_a vss vss vdd vdd p3 sky130_fd_sc_hd__buf_2
xbuf_ext ext_a vss vss vdd vdd ext sky130_fd_sc_hd__buf_2
xbuf_code0 code0_a vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xbuf_code1 code1_a vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuf_code2 code2_a vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuf_code3 code3_a vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuf_code4 code4_a vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xbuf_code5 code5_a vss vss vdd vdd code5 sky130_fd_sc_hd__buf_2
xbuf_code6 code6_a vss vss vdd vdd code6 sky130_fd_sc_hd__buf_2
xbuf_code7 code7_a vss vss vdd vdd code7 sky130_fd_sc_hd__buf_2
xbuf_span0 span0_a vss vss vdd vdd span0 sky130_fd_sc_hd__buf_2
xbuf_span1 span1_a vss vss vdd vdd span1 sky130_fd_sc_hd__buf_2
xbuf_span2 span2_a vss vss vdd vdd span2 sky130_fd_sc_hd__buf_2
xbuf_span3 span3_a vss vss vdd vdd span3 sky130_fd_sc_hd__buf_2
xbuf_band0 band0_a vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuf_band1 band1_a vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf_band2 band2_a vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
xbuf_trim0 trim0_a vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuf_trim1 trim1_a vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf_trim2 trim2_a vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf_trim3 trim3_a vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf_cp_en cp_en_a vss vss vdd vdd cp_en sky130_fd_sc_hd__buf_2
xbuf_preset preset_a vss vss vdd vdd preset sky130_fd_sc_hd__buf_2
xbuf_ladder_en ladder_en_a vss vss vdd vdd ladder_en sky130_fd_sc_hd__buf_2
xbuf_vtap0 vtap0_a vss vss vdd vdd vtap0 sky130_fd_sc_hd__buf_2
xbuf_vtap1 vtap1_a vss vss vdd vdd vtap1 sky130_fd_sc_hd__buf_2
xbuf_vtap2 vtap2_a vss vss vdd vdd vtap2 sky130_fd_sc_hd__buf_2
xbuf_vtap3 vtap3_a vss vss vdd vdd vtap3 sky130_fd_sc_hd__buf_2
xbuf_vtap4 vtap4_a vss vss vdd vdd vtap4 sky130_fd_sc_hd__buf_2
xbuf_vco_en vco_en_a vss vss vdd vdd vco_en sky130_fd_sc_hd__buf_2
xbuf_div_en div_en_a vss vss vdd vdd div_en sky130_fd_sc_hd__buf_2
xbuf_pfd_en pfd_en_a vss vss vdd vdd pfd_en sky130_fd_sc_hd__buf_2
xbuf_out_en out_en_a vss vss vdd vdd out_en sky130_fd_sc_hd__buf_2
xbuf_locked locked_a vss vss vdd vdd locked sky130_fd_sc_hd__buf_2
xbuf_gear gear_a vss vss vdd vdd gear sky130_fd_sc_hd__buf_2

* The input bridge has one threshold because an X between two levels would reach the logic as an
* extra clock edge. It acts at the first time point past the threshold, so it adds up to a time step
* of jitter to clk_logic. The logic changes its outputs halfway between detector edges, where that
* jitter does no harm.
.model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_cosim d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=100p
.model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends logic
