cadfrac loop at 12.37 on behavioural blocks, RTL logic through d_cosim, 1 ns reference step

* The run folder needs logic.vvp, made with the same channel and codes:
* python3 -m cadfrac.logic_build --out . --nint 12 --frac 24248 --band 0 --cptrim 8 --g 14720 --vtap 19

.param vdd=1.8
.param tvco={1 / (50meg * (12 + 24248 / 65536))}
.param gain=230
.param tedge=502n
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include include/logic.sp
.include behavioural/refbuf_behavioural.sp
.include behavioural/dtc_behavioural.sp
.include behavioural/pfd_behavioural.sp
.include behavioural/cp_behavioural.sp
.include behavioural/loop_filter_behavioural.sp
.include behavioural/vco_behavioural.sp
.include behavioural/divbuf_behavioural.sp
.include behavioural/mmd_behavioural.sp
.include behavioural/bias_behavioural.sp
.option method=trap

vdd vdd 0 {vdd}
vss vss 0 0

* 50 MHz reference, 50 ohm and 100 ps edges, 1 ns late from the edge at tedge
vref_early ref_early 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
vref_late ref_late 0 pulse(0 {vdd} 3n 100p 100p 9.9n 20n)
* the sources are swapped while both are low
bref ref_source 0 v = time < {tedge - 5n} ? v(ref_early) : v(ref_late)
rref ref_source ref_in 50

* reference path
xrefbuf ref_in ref_clk vdd vss refbuf_behavioural
xdtc ref_clk code0 code1 code2 code3 code4 code5 code6 code7 span0 span1 span2 ref_dtc vdd vss
+ dtc_behavioural lsb={tvco / gain}
xclock ref_clk vss vss vdd vdd clk_logic sky130_fd_sc_hd__inv_2

* detector, pump and filter; up goes to the pump's sink because Kvco is negative
xpfd ref_dtc fb pfd_en up upb dn dnb early inwin vdd vss pfd_behavioural
xcp dn dnb up upb trim0 trim1 trim2 trim3 cp_en preset vpre vctrl vc1 nbias vdd vss cp_behavioural
xfilter vctrl vc1 vss loop_filter_behavioural
xbias ladder_en vtap0 vtap1 vtap2 vtap3 vtap4 vpre nbias vdd vss bias_behavioural

* oscillator and divider
xvco vctrl band0 band1 band2 vco_en ph0 ph0b ph1 ph1b ph2 ph2b ph3 ph3b vdd vss vco_behavioural
xdivbuf ph0 ph0b div_en mmd_clk vdd vss divbuf_behavioural
xmmd mmd_clk p0 p1 p2 p3 ext div_en fb div_toggle vdd vss mmd_behavioural

xlogic clk_logic early inwin div_toggle p0 p1 p2 p3 ext code0 code1 code2 code3 code4 code5 code6 code7
+ span0 span1 span2 span3 band0 band1 band2 trim0 trim1 trim2 trim3 cp_en preset ladder_en
+ vtap0 vtap1 vtap2 vtap3 vtap4 vco_en div_en pfd_en out_en locked gear vdd vss logic

* tap 19 of the preset ladder; 32 ps steps are 50 a VCO cycle
.ic v(vctrl)=0.9116 v(vc1)=0.9116

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 32p 3u 0 32p
wrdata loop.txt v(ref_dtc) v(fb) v(mmd_clk) v(clk_logic) v(p0) v(p1) v(p2) v(p3) v(ext) v(vctrl)
.endc
.end
