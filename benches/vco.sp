* cadfrac vco testbench: tuning curves of the eight bands, ring started from its header
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/vco.spice
.include ../spice/divbuf.spice
.include ../spice/outbuf.spice

* band bits, and the sweep direction (even bands sweep up from 0.2 VDD, odd bands down from 0.7 VDD)
.param bit0=0 bit1=0 bit2=0 first=0.2 step=0.125

* supplies, split so the ring's own power can be read
vvco vdd_vco 0 {vdd}
vbuf vdd_buf 0 {vdd}
vdig vdd_dig 0 {vdd}

* control voltage through a resistor; the first level is held 24 ns for the start, then one step every 20 ns
vctrl_src ctrl_src 0 pwl(0 {vdd*first} 26n {vdd*first} 26.1n {vdd*(first+step)} 46n {vdd*(first+step)}
+ 46.1n {vdd*(first+2*step)} 66n {vdd*(first+2*step)} 66.1n {vdd*(first+3*step)} 86n {vdd*(first+3*step)}
+ 86.1n {vdd*(first+4*step)})
rctrl ctrl_src vctrl 1k

* digital inputs through kit buffers; the header closes at 106 ns and the ring restarts at 126 ns
ven_src en_src 0 pwl(0 0 2n 0 2.1n {vdd} 106n {vdd} 106.1n 0 126n 0 126.1n {vdd})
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

* 11 ps gives 50 steps a cycle up to 1.8 GHz, above the fastest band at ff
.control
set wr_singlescale
set wr_vecnames
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      alterparam bit0 = $b0
      alterparam bit1 = $b1
      alterparam bit2 = $b2
      if $b0 eq 0
        alterparam first = 0.2
        alterparam step = 0.125
      else
        alterparam first = 0.7
        alterparam step = -0.125
      end
      reset
      tran 11p 150n 0 11p
      wrdata vco_band$b2$b1$b0 v(vco_en) v(vctrl) v(div_clk) v(out_clk) v(vdd_vco) i(vvco) v(ph0) v(ph0b)
      destroy all
    end
  end
end
.endc
.end
