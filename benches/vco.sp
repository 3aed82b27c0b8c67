* cadfrac vco testbench: tuning curves of the eight bands, starts from the header, supply pushing, temperature drift
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/vco.spice
.include ../spice/divbuf.spice
.include ../spice/outbuf.spice
.include ../spice/loop_filter.spice

* band bits, sweep direction (even bands sweep up from 0.2 VDD, odd bands down from 0.7 VDD) and supply step
.param bit0=0 bit1=0 bit2=0 first=0.2 step=0.05 push=0.05

* The ring's supply steps up by push while vctrl rests at 0.45 VDD (74 to 85 ns), which gives the pushing.
vvco vdd_vco 0 pwl(0 {vdd} 74n {vdd} 74.1n {vdd+push} 85n {vdd+push} 85.1n {vdd})
vbuf vdd_buf 0 {vdd}
vdig vdd_dig 0 {vdd}

* control voltage: 19 ns for the first level and the start, then 11 ns a level, 0.45 VDD held twice as long
vctrl_src ctrl_src 0 pwl(0 {vdd*first} 19n {vdd*first}
+ 19.1n {vdd*(first+step)} 30n {vdd*(first+step)} 30.1n {vdd*(first+2*step)} 41n {vdd*(first+2*step)}
+ 41.1n {vdd*(first+3*step)} 52n {vdd*(first+3*step)} 52.1n {vdd*(first+4*step)} 63n {vdd*(first+4*step)}
+ 63.1n {vdd*(first+5*step)} 85n {vdd*(first+5*step)} 85.1n {vdd*(first+6*step)} 96n {vdd*(first+6*step)}
+ 96.1n {vdd*(first+7*step)} 107n {vdd*(first+7*step)} 107.1n {vdd*(first+8*step)} 118n {vdd*(first+8*step)}
+ 118.1n {vdd*(first+9*step)} 129n {vdd*(first+9*step)} 129.1n {vdd*(first+10*step)})
rctrl ctrl_src vctrl 50
xfilter vctrl vc1 0 vdd_vco 0 loop_filter

* digital inputs through kit buffers; the header turns off at 140 ns and the ring restarts at 150 ns
ven_src en_src 0 pwl(0 0 2n 0 2.1n {vdd} 140n {vdd} 140.1n 0 150n 0 150.1n {vdd})
ren en_src en_in 50
xen_buf en_in 0 0 vdd_dig vdd_dig vco_en sky130_fd_sc_hd__buf_2
vb0_src b0_src 0 {vdd*bit0}
rb0 b0_src b0_in 50
xb0_buf b0_in 0 0 vdd_dig vdd_dig band0 sky130_fd_sc_hd__buf_2
vb1_src b1_src 0 {vdd*bit1}
rb1 b1_src b1_in 50
xb1_buf b1_in 0 0 vdd_dig vdd_dig band1 sky130_fd_sc_hd__buf_2
vb2_src b2_src 0 {vdd*bit2}
rb2 b2_src b2_in 50
xb2_buf b2_in 0 0 vdd_dig vdd_dig band2 sky130_fd_sc_hd__buf_2
vbufen_src bufen_src 0 {vdd}
rbufen bufen_src bufen_in 50
xbufen_buf bufen_in 0 0 vdd_dig vdd_dig buf_en sky130_fd_sc_hd__buf_2

* ring and its two buffers
xvco vctrl band0 band1 band2 vco_en ph0 ph0b ph1 ph1b ph2 ph2b ph3 ph3b vdd_vco 0 vco
xdivbuf ph0 ph0b buf_en div_clk vdd_buf 0 divbuf
xoutbuf ph0 ph0b buf_en out_clk vdd_buf 0 outbuf

* divbuf drives the MMD's first TSPC input, stood in for by a kit flop's clock pin
xload_flop div_clk load_d 0 0 vdd_dig vdd_dig load_q sky130_fd_sc_hd__dfxtp_1
xload_inv load_q 0 0 vdd_dig vdd_dig load_d sky130_fd_sc_hd__inv_1
* outbuf drives the fabric clock
cload_out out_clk 0 50f
xload_buf8 out_clk 0 0 vdd_dig vdd_dig fabric_clk sky130_fd_sc_hd__buf_8
cload_fabric fabric_clk 0 100f

.control
set wr_singlescale
set wr_vecnames

* Each band gets its own largest step, 50 steps a cycle up to 1.74 GHz in band 7 and 12 % less for each
* band below it. The post checks the steps against the frequencies it finds.
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let band = 4*$b2 + 2*$b1 + $b0
      let tmax = 11.5e-12 * 1.12^(7 - band)
      alterparam bit0 = $b0
      alterparam bit1 = $b1
      alterparam bit2 = $b2
      if $b0 eq 0
        alterparam first = 0.2
        alterparam step = 0.05
      else
        alterparam first = 0.7
        alterparam step = -0.05
      end
      reset
      tran 10p 169n 0 $&tmax
      wrdata vco_band$b2$b1$b0 v(vco_en) v(vctrl) v(div_clk) v(out_clk) v(vdd_vco) i(vvco)
      destroy all
    end
  end
end

* temperature drift: band 4 held at 0.45 VDD, started from the header at each temperature
alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 1
alterparam first = 0.45
alterparam step = 0
alterparam push = 0
reset
tran 10p 21n 0 15.4p
wrdata vco_drift_nominal v(vco_en) v(vctrl) v(div_clk) v(out_clk) v(vdd_vco) i(vvco)
destroy all
reset
option temp = -40
tran 10p 21n 0 15.4p
wrdata vco_drift_cold v(vco_en) v(vctrl) v(div_clk) v(out_clk) v(vdd_vco) i(vvco)
destroy all
reset
option temp = 125
tran 10p 21n 0 15.4p
wrdata vco_drift_hot v(vco_en) v(vctrl) v(div_clk) v(out_clk) v(vdd_vco) i(vvco)
destroy all
.endc
.end
