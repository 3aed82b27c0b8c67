* cadfrac analog top: every block, with the logic's pins brought out
.subckt cadfrac_core ref_in clk_out clk_logic early inwin div_toggle
+ p0 p1 p2 p3 ext code0 code1 code2 code3 code4 code5 code6 code7 span0 span1 span2 span3
+ band0 band1 band2 trim0 trim1 trim2 trim3 cp_en preset ladder_en vtap0 vtap1 vtap2 vtap3 vtap4
+ vco_en div_en pfd_en out_en gear vdd vss

* reference path
xrefbuf ref_in ref_clk vdd vss refbuf
xclkinv ref_clk vss vss vdd vdd clk_logic sky130_fd_sc_hd__inv_2
xdtc ref_clk code0 code1 code2 code3 code4 code5 code6 code7 span0 span1 span2 span3 ref_dtc nbias vdd vss dtc

* detector, pump and filter
* Kvco is negative, so the detector's up (reference leads) drives the pump's sink.
xpfd ref_dtc fb pfd_en up upb dn dnb early inwin nbias vdd vss pfd
xcp dn dnb up upb trim0 trim1 trim2 trim3 cp_en preset vpre vctrl vc1 nbias vdd vss cp
xfilter vctrl vc1 gear vdd vss loop_filter
xbias ladder_en vtap0 vtap1 vtap2 vtap3 vtap4 vpre nbias vdd vss bias

* oscillator and buffers
xvco vctrl band0 band1 band2 vco_en ph0 ph0b ph1 ph1b ph2 ph2b ph3 ph3b vdd vss vco
xdivbuf ph0 ph0b div_en mmd_clk vdd vss divbuf
xoutbuf ph0 ph0b out_en clk_out vdd vss outbuf

* divider
xmmd mmd_clk p0 p1 p2 p3 ext div_en fb div_toggle vdd vss mmd
.ends cadfrac_core
