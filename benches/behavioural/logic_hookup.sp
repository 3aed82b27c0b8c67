cadfrac logic hook-up through d_cosim, 50 MHz kit-buffered clock, outputs watched

* The run folder needs logic.vvp:
* python3 -m cadfrac.logic_build --out . --nint 12 --frac 24248 --band 0 --g 14720 --vtap 5 --dtcspan 3

.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../include/logic.sp

vdd vdd 0 {vdd}
vss vss 0 0

* clock, 50 ohm and 100 ps edges, then a kit buffer
vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclock clock_source clock_in 50
xclock clock_in vss vss vdd vdd clk_logic sky130_fd_sc_hd__buf_2

* quiet detector flags
vlow flag_low 0 0
xearly flag_low vss vss vdd vdd early sky130_fd_sc_hd__buf_2
xinwin flag_low vss vss vdd vdd inwin sky130_fd_sc_hd__buf_2
xtoggle flag_low vss vss vdd vdd div_toggle sky130_fd_sc_hd__buf_2

xlogic clk_logic early inwin div_toggle p0 p1 p2 p3 ext code0 code1 code2 code3 code4 code5 code6 code7
+ span0 span1 span2 band0 band1 band2 trim0 trim1 trim2 trim3 cp_en preset ladder_en
+ vtap0 vtap1 vtap2 vtap3 vtap4 vco_en div_en pfd_en vdd vss logic

* kit cells as loads
.subckt load in vdd vss
xload in vss vss vdd vdd out sky130_fd_sc_hd__inv_1
.ends load
xl0 p0 vdd vss load
xl1 p1 vdd vss load
xl2 p2 vdd vss load
xl3 p3 vdd vss load
xl4 ext vdd vss load
xl5 code0 vdd vss load
xl6 code7 vdd vss load
xl7 div_en vdd vss load
xl8 preset vdd vss load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 0.6u
meas tran enable_time_s when v(div_en)=0.9 rise=1
meas tran first_code_time_s when v(code7)=0.9 rise=1
wrdata hookup.txt v(clk_logic) v(p0) v(p1) v(p2) v(p3) v(ext) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(span0) v(band0) v(trim3) v(vtap0) v(vtap2) v(vco_en) v(div_en) v(pfd_en) v(cp_en) v(preset) v(ladder_en)
.endc
.end
