cadfrac mmd: ratio pairs 12/13 to 15/16 with swept word changes, 31 and 16, at 1.25 and 1.1 GHz
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/divbuf.spice
.include ../spice/mmd.spice

vsup vdd 0 {vdd}
vmmd vddm 0 {vdd}

* clock: a differential 50 ohm source with 100 ps edges into divbuf, as the ring drives it
* Phase (in cycles) and edge time over period are voltages, so one source steps from 1.25 GHz to
* 1.1 GHz and 800 MHz without a break.
vph phase 0 pwl(0.000000e+00 0.0000 8.334000e-07 1041.7500 1.240673e-06 1489.7500 1.343485e-06 1572.0000)
vfr fraction 0 pwl(0.000000e+00 0.12500 8.334000e-07 0.12500 8.334010e-07 0.11000 1.240673e-06 0.11000
+ 1.240674e-06 0.08000)
.func clockwave(x, r) {min(1, max(0, min(x / r, (0.5 + r - x) / r)))}
bclkp clkp_src 0 v = {vdd} * clockwave(v(phase) - floor(v(phase)), v(fraction))
bclkn clkn_src 0 v = {vdd} * (1 - clockwave(v(phase) - floor(v(phase)), v(fraction)))
rclkp clkp_src clkp 50
rclkn clkn_src clkn 50
xbufen vdd 0 0 vdd vdd buf_en sky130_fd_sc_hd__buf_2
xdivbuf clkp clkn buf_en clk vdd 0 divbuf

* enable and word, each through 50 ohm and a kit buffer
* The sources below come from python3 -m cadfrac.measure_mmd (bench_divisions). Each word change is
* placed half a clock cycle from the fb edges, at eight places in the division.
ven en_src 0 pwl(0 0 7.180000e-09 0 7.280000e-09 {vdd})
vp0 p0_src 0 pwl(0.000000e+00 {0*vdd} 8.060000e-09 {0*vdd} 8.160000e-09 {1*vdd} 1.766000e-08 {1*vdd}
+ 1.776000e-08 {0*vdd} 2.886000e-08 {0*vdd} 2.896000e-08 {1*vdd} 3.846000e-08 {1*vdd} 3.856000e-08 {0*vdd}
+ 5.046000e-08 {0*vdd} 5.056000e-08 {1*vdd} 6.006000e-08 {1*vdd} 6.016000e-08 {0*vdd} 7.206000e-08 {0*vdd}
+ 7.216000e-08 {1*vdd} 8.166000e-08 {1*vdd} 8.176000e-08 {0*vdd} 9.366000e-08 {0*vdd} 9.376000e-08 {1*vdd}
+ 1.032600e-07 {1*vdd} 1.033600e-07 {0*vdd} 1.144600e-07 {0*vdd} 1.145600e-07 {1*vdd} 1.248600e-07 {1*vdd}
+ 1.249600e-07 {0*vdd} 1.360600e-07 {0*vdd} 1.361600e-07 {1*vdd} 1.464600e-07 {1*vdd} 1.465600e-07 {0*vdd}
+ 1.568600e-07 {0*vdd} 1.569600e-07 {1*vdd} 1.672600e-07 {1*vdd} 1.673600e-07 {0*vdd} 1.680600e-07 {0*vdd}
+ 1.681600e-07 {1*vdd} 1.776600e-07 {1*vdd} 1.777600e-07 {0*vdd} 1.888600e-07 {0*vdd} 1.889600e-07 {1*vdd}
+ 2.000600e-07 {1*vdd} 2.001600e-07 {0*vdd} 2.120600e-07 {0*vdd} 2.121600e-07 {1*vdd} 2.232600e-07 {1*vdd}
+ 2.233600e-07 {0*vdd} 2.352600e-07 {0*vdd} 2.353600e-07 {1*vdd} 2.464600e-07 {1*vdd} 2.465600e-07 {0*vdd}
+ 2.584600e-07 {0*vdd} 2.585600e-07 {1*vdd} 2.696600e-07 {1*vdd} 2.697600e-07 {0*vdd} 2.824600e-07 {0*vdd}
+ 2.825600e-07 {1*vdd} 2.928600e-07 {1*vdd} 2.929600e-07 {0*vdd} 3.056600e-07 {0*vdd} 3.057600e-07 {1*vdd}
+ 3.160600e-07 {1*vdd} 3.161600e-07 {0*vdd} 3.280600e-07 {0*vdd} 3.281600e-07 {1*vdd} 3.384600e-07 {1*vdd}
+ 3.385600e-07 {0*vdd} 3.392600e-07 {0*vdd} 3.393600e-07 {1*vdd} 3.504600e-07 {1*vdd} 3.505600e-07 {0*vdd}
+ 3.632600e-07 {0*vdd} 3.633600e-07 {1*vdd} 3.744600e-07 {1*vdd} 3.745600e-07 {0*vdd} 3.880600e-07 {0*vdd}
+ 3.881600e-07 {1*vdd} 3.992600e-07 {1*vdd} 3.993600e-07 {0*vdd} 4.128600e-07 {0*vdd} 4.129600e-07 {1*vdd}
+ 4.240600e-07 {1*vdd} 4.241600e-07 {0*vdd} 4.376600e-07 {0*vdd} 4.377600e-07 {1*vdd} 4.488600e-07 {1*vdd}
+ 4.489600e-07 {0*vdd} 4.632600e-07 {0*vdd} 4.633600e-07 {1*vdd} 4.752600e-07 {1*vdd} 4.753600e-07 {0*vdd}
+ 4.880600e-07 {0*vdd} 4.881600e-07 {1*vdd} 5.000600e-07 {1*vdd} 5.001600e-07 {0*vdd} 5.120600e-07 {0*vdd}
+ 5.121600e-07 {1*vdd} 5.240600e-07 {1*vdd} 5.241600e-07 {0*vdd} 5.248600e-07 {0*vdd} 5.249600e-07 {1*vdd}
+ 5.360600e-07 {1*vdd} 5.361600e-07 {0*vdd} 5.488600e-07 {0*vdd} 5.489600e-07 {1*vdd} 5.616600e-07 {1*vdd}
+ 5.617600e-07 {0*vdd} 5.752600e-07 {0*vdd} 5.753600e-07 {1*vdd} 5.880600e-07 {1*vdd} 5.881600e-07 {0*vdd}
+ 6.016600e-07 {0*vdd} 6.017600e-07 {1*vdd} 6.144600e-07 {1*vdd} 6.145600e-07 {0*vdd} 6.280600e-07 {0*vdd}
+ 6.281600e-07 {1*vdd} 6.408600e-07 {1*vdd} 6.409600e-07 {0*vdd} 6.568600e-07 {0*vdd} 6.569600e-07 {1*vdd}
+ 6.688600e-07 {1*vdd} 6.689600e-07 {0*vdd} 6.832600e-07 {0*vdd} 6.833600e-07 {1*vdd} 6.952600e-07 {1*vdd}
+ 6.953600e-07 {0*vdd} 7.088600e-07 {0*vdd} 7.089600e-07 {1*vdd} 7.208600e-07 {1*vdd} 7.209600e-07 {0*vdd}
+ 7.280600e-07 {0*vdd} 7.281600e-07 {1*vdd} 7.408600e-07 {1*vdd} 7.409600e-07 {0*vdd} 7.688600e-07 {0*vdd}
+ 7.689600e-07 {1*vdd} 7.848600e-07 {1*vdd} 7.849600e-07 {0*vdd} 8.080600e-07 {0*vdd} 8.081600e-07 {1*vdd}
+ 8.096600e-07 {1*vdd} 8.097600e-07 {0*vdd} 8.354509e-07 {0*vdd} 8.355509e-07 {1*vdd} 8.481782e-07 {1*vdd}
+ 8.482782e-07 {0*vdd} 8.618145e-07 {0*vdd} 8.619145e-07 {1*vdd} 8.745418e-07 {1*vdd} 8.746418e-07 {0*vdd}
+ 8.872691e-07 {0*vdd} 8.873691e-07 {1*vdd} 9.009055e-07 {1*vdd} 9.010055e-07 {0*vdd} 9.127236e-07 {0*vdd}
+ 9.128236e-07 {1*vdd} 9.136327e-07 {1*vdd} 9.137327e-07 {0*vdd} 9.263600e-07 {0*vdd} 9.264600e-07 {1*vdd}
+ 9.409055e-07 {1*vdd} 9.410055e-07 {0*vdd} 9.545418e-07 {0*vdd} 9.546418e-07 {1*vdd} 9.690873e-07 {1*vdd}
+ 9.691873e-07 {0*vdd} 9.836327e-07 {0*vdd} 9.837327e-07 {1*vdd} 9.972691e-07 {1*vdd} 9.973691e-07 {0*vdd}
+ 1.010905e-06 {0*vdd} 1.011005e-06 {1*vdd} 1.011815e-06 {1*vdd} 1.011915e-06 {0*vdd} 1.024542e-06 {0*vdd}
+ 1.024642e-06 {1*vdd} 1.039087e-06 {1*vdd} 1.039187e-06 {0*vdd} 1.054542e-06 {0*vdd} 1.054642e-06 {1*vdd}
+ 1.069087e-06 {1*vdd} 1.069187e-06 {0*vdd} 1.085451e-06 {0*vdd} 1.085551e-06 {1*vdd} 1.100905e-06 {1*vdd}
+ 1.101005e-06 {0*vdd} 1.114542e-06 {0*vdd} 1.114642e-06 {1*vdd} 1.115451e-06 {1*vdd} 1.115551e-06 {0*vdd}
+ 1.129996e-06 {0*vdd} 1.130096e-06 {1*vdd} 1.146360e-06 {1*vdd} 1.146460e-06 {0*vdd} 1.161815e-06 {0*vdd}
+ 1.161915e-06 {1*vdd} 1.178178e-06 {1*vdd} 1.178278e-06 {0*vdd} 1.196360e-06 {0*vdd} 1.196460e-06 {1*vdd}
+ 1.211815e-06 {1*vdd} 1.211915e-06 {0*vdd} 1.227269e-06 {0*vdd} 1.227369e-06 {1*vdd} 1.228178e-06 {1*vdd}
+ 1.228278e-06 {0*vdd})
vp1 p1_src 0 pwl(0.000000e+00 {0*vdd} 1.776600e-07 {0*vdd} 1.777600e-07 {1*vdd} 1.888600e-07 {1*vdd}
+ 1.889600e-07 {0*vdd} 2.000600e-07 {0*vdd} 2.001600e-07 {1*vdd} 2.120600e-07 {1*vdd} 2.121600e-07 {0*vdd}
+ 2.232600e-07 {0*vdd} 2.233600e-07 {1*vdd} 2.352600e-07 {1*vdd} 2.353600e-07 {0*vdd} 2.464600e-07 {0*vdd}
+ 2.465600e-07 {1*vdd} 2.584600e-07 {1*vdd} 2.585600e-07 {0*vdd} 2.696600e-07 {0*vdd} 2.697600e-07 {1*vdd}
+ 2.824600e-07 {1*vdd} 2.825600e-07 {0*vdd} 2.928600e-07 {0*vdd} 2.929600e-07 {1*vdd} 3.056600e-07 {1*vdd}
+ 3.057600e-07 {0*vdd} 3.160600e-07 {0*vdd} 3.161600e-07 {1*vdd} 3.280600e-07 {1*vdd} 3.281600e-07 {0*vdd}
+ 3.384600e-07 {0*vdd} 3.385600e-07 {1*vdd} 5.360600e-07 {1*vdd} 5.361600e-07 {0*vdd} 5.488600e-07 {0*vdd}
+ 5.489600e-07 {1*vdd} 5.616600e-07 {1*vdd} 5.617600e-07 {0*vdd} 5.752600e-07 {0*vdd} 5.753600e-07 {1*vdd}
+ 5.880600e-07 {1*vdd} 5.881600e-07 {0*vdd} 6.016600e-07 {0*vdd} 6.017600e-07 {1*vdd} 6.144600e-07 {1*vdd}
+ 6.145600e-07 {0*vdd} 6.280600e-07 {0*vdd} 6.281600e-07 {1*vdd} 6.408600e-07 {1*vdd} 6.409600e-07 {0*vdd}
+ 6.568600e-07 {0*vdd} 6.569600e-07 {1*vdd} 6.688600e-07 {1*vdd} 6.689600e-07 {0*vdd} 6.832600e-07 {0*vdd}
+ 6.833600e-07 {1*vdd} 6.952600e-07 {1*vdd} 6.953600e-07 {0*vdd} 7.088600e-07 {0*vdd} 7.089600e-07 {1*vdd}
+ 7.208600e-07 {1*vdd} 7.209600e-07 {0*vdd} 7.280600e-07 {0*vdd} 7.281600e-07 {1*vdd} 7.408600e-07 {1*vdd}
+ 7.409600e-07 {0*vdd} 7.688600e-07 {0*vdd} 7.689600e-07 {1*vdd} 7.848600e-07 {1*vdd} 7.849600e-07 {0*vdd}
+ 8.080600e-07 {0*vdd} 8.081600e-07 {1*vdd} 8.096600e-07 {1*vdd} 8.097600e-07 {0*vdd} 9.136327e-07 {0*vdd}
+ 9.137327e-07 {1*vdd} 9.263600e-07 {1*vdd} 9.264600e-07 {0*vdd} 9.409055e-07 {0*vdd} 9.410055e-07 {1*vdd}
+ 9.545418e-07 {1*vdd} 9.546418e-07 {0*vdd} 9.690873e-07 {0*vdd} 9.691873e-07 {1*vdd} 9.836327e-07 {1*vdd}
+ 9.837327e-07 {0*vdd} 9.972691e-07 {0*vdd} 9.973691e-07 {1*vdd} 1.010905e-06 {1*vdd} 1.011005e-06 {0*vdd}
+ 1.011815e-06 {0*vdd} 1.011915e-06 {1*vdd} 1.115451e-06 {1*vdd} 1.115551e-06 {0*vdd} 1.129996e-06 {0*vdd}
+ 1.130096e-06 {1*vdd} 1.146360e-06 {1*vdd} 1.146460e-06 {0*vdd} 1.161815e-06 {0*vdd} 1.161915e-06 {1*vdd}
+ 1.178178e-06 {1*vdd} 1.178278e-06 {0*vdd} 1.196360e-06 {0*vdd} 1.196460e-06 {1*vdd} 1.211815e-06 {1*vdd}
+ 1.211915e-06 {0*vdd} 1.227269e-06 {0*vdd} 1.227369e-06 {1*vdd} 1.228178e-06 {1*vdd} 1.228278e-06 {0*vdd})
vp2 p2_src 0 pwl(0.000000e+00 {1*vdd} 5.360600e-07 {1*vdd} 5.361600e-07 {0*vdd} 5.488600e-07 {0*vdd}
+ 5.489600e-07 {1*vdd} 5.616600e-07 {1*vdd} 5.617600e-07 {0*vdd} 5.752600e-07 {0*vdd} 5.753600e-07 {1*vdd}
+ 5.880600e-07 {1*vdd} 5.881600e-07 {0*vdd} 6.016600e-07 {0*vdd} 6.017600e-07 {1*vdd} 6.144600e-07 {1*vdd}
+ 6.145600e-07 {0*vdd} 6.280600e-07 {0*vdd} 6.281600e-07 {1*vdd} 6.408600e-07 {1*vdd} 6.409600e-07 {0*vdd}
+ 6.568600e-07 {0*vdd} 6.569600e-07 {1*vdd} 6.688600e-07 {1*vdd} 6.689600e-07 {0*vdd} 6.832600e-07 {0*vdd}
+ 6.833600e-07 {1*vdd} 6.952600e-07 {1*vdd} 6.953600e-07 {0*vdd} 7.088600e-07 {0*vdd} 7.089600e-07 {1*vdd}
+ 7.208600e-07 {1*vdd} 7.209600e-07 {0*vdd} 7.280600e-07 {0*vdd} 7.281600e-07 {1*vdd} 7.408600e-07 {1*vdd}
+ 7.409600e-07 {0*vdd} 7.688600e-07 {0*vdd} 7.689600e-07 {1*vdd} 7.848600e-07 {1*vdd} 7.849600e-07 {0*vdd}
+ 8.080600e-07 {0*vdd} 8.081600e-07 {1*vdd} 1.115451e-06 {1*vdd} 1.115551e-06 {0*vdd} 1.129996e-06 {0*vdd}
+ 1.130096e-06 {1*vdd} 1.146360e-06 {1*vdd} 1.146460e-06 {0*vdd} 1.161815e-06 {0*vdd} 1.161915e-06 {1*vdd}
+ 1.178178e-06 {1*vdd} 1.178278e-06 {0*vdd} 1.196360e-06 {0*vdd} 1.196460e-06 {1*vdd} 1.211815e-06 {1*vdd}
+ 1.211915e-06 {0*vdd} 1.227269e-06 {0*vdd} 1.227369e-06 {1*vdd} 1.228178e-06 {1*vdd} 1.228278e-06 {0*vdd})
vp3 p3_src 0 pwl(0.000000e+00 {0*vdd} 7.280600e-07 {0*vdd} 7.281600e-07 {1*vdd} 7.408600e-07 {1*vdd}
+ 7.409600e-07 {0*vdd} 7.688600e-07 {0*vdd} 7.689600e-07 {1*vdd} 7.848600e-07 {1*vdd} 7.849600e-07 {0*vdd}
+ 8.080600e-07 {0*vdd} 8.081600e-07 {1*vdd} 8.096600e-07 {1*vdd} 8.097600e-07 {0*vdd})
vext ext_src 0 pwl(0.000000e+00 {1*vdd} 5.360600e-07 {1*vdd} 5.361600e-07 {0*vdd} 5.488600e-07 {0*vdd}
+ 5.489600e-07 {1*vdd} 5.616600e-07 {1*vdd} 5.617600e-07 {0*vdd} 5.752600e-07 {0*vdd} 5.753600e-07 {1*vdd}
+ 5.880600e-07 {1*vdd} 5.881600e-07 {0*vdd} 6.016600e-07 {0*vdd} 6.017600e-07 {1*vdd} 6.144600e-07 {1*vdd}
+ 6.145600e-07 {0*vdd} 6.280600e-07 {0*vdd} 6.281600e-07 {1*vdd} 6.408600e-07 {1*vdd} 6.409600e-07 {0*vdd}
+ 6.568600e-07 {0*vdd} 6.569600e-07 {1*vdd} 6.688600e-07 {1*vdd} 6.689600e-07 {0*vdd} 6.832600e-07 {0*vdd}
+ 6.833600e-07 {1*vdd} 6.952600e-07 {1*vdd} 6.953600e-07 {0*vdd} 7.088600e-07 {0*vdd} 7.089600e-07 {1*vdd}
+ 7.208600e-07 {1*vdd} 7.209600e-07 {0*vdd} 8.096600e-07 {0*vdd} 8.097600e-07 {1*vdd} 1.115451e-06 {1*vdd}
+ 1.115551e-06 {0*vdd} 1.129996e-06 {0*vdd} 1.130096e-06 {1*vdd} 1.146360e-06 {1*vdd} 1.146460e-06 {0*vdd}
+ 1.161815e-06 {0*vdd} 1.161915e-06 {1*vdd} 1.178178e-06 {1*vdd} 1.178278e-06 {0*vdd} 1.196360e-06 {0*vdd}
+ 1.196460e-06 {1*vdd} 1.211815e-06 {1*vdd} 1.211915e-06 {0*vdd} 1.227269e-06 {0*vdd} 1.227369e-06 {1*vdd}
+ 1.228178e-06 {1*vdd} 1.228278e-06 {0*vdd})
ren en_src en_in 50
rp0 p0_src p0_in 50
rp1 p1_src p1_in 50
rp2 p2_src p2_in 50
rp3 p3_src p3_in 50
rext ext_src ext_in 50
xben en_in 0 0 vdd vdd div_en sky130_fd_sc_hd__buf_2
xbp0 p0_in 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_2
xbp1 p1_in 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
xbp2 p2_in 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
xbp3 p3_in 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_2
xbext ext_in 0 0 vdd vdd ext sky130_fd_sc_hd__buf_2

xdut clk p0 p1 p2 p3 ext div_en fb div_toggle vddm 0 mmd

* loads: the PFD's input flop and the logic's buffer
xpfd fb vdd vdd 0 0 vdd vdd fbq sky130_fd_sc_hd__dfrtp_1
xtog div_toggle 0 0 vdd vdd toggle_out sky130_fd_sc_hd__buf_2

.tran 16p 1.3435u 0 16p

.control
set wr_singlescale
set wr_vecnames
run
wrdata mmd_waves.txt v(clk) v(fb) v(div_toggle) v(div_en) v(p0) v(p1) v(p2) v(p3) v(ext) i(vmmd) v(vddm)
.endc

.end
