* cadfrac PFD testbench: arbiter, window flag and pump charge against a swept arrival difference

* For a run by hand from benches/ (signoff supplies models and blocks itself)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pfd.spice
.include ../spice/cp.spice
.include ../spice/bias.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8

* supplies, the PFD on its own for its power
vsupply vdd vss {vdd}
vpfd vdd_pfd vss {vdd}
vground vss 0 0

* reference and feedback
* Sources from python3 -m cadfrac.measure_pfd. The sweep runs at 200 MHz to save time, and then four
* cycles run at 50 MHz, two at equal arrival and two with fb stopped. The pump's dummy takes about 40 ns
* to recover from a run of one-sided pulses, which reads as a flat piece of the charge curve, so the sweep
* takes each step on both sides in turn, from equal arrival outwards, and the window's large steps come last.
* fb falls with ref, to spare the simulator a second falling edge.
vref ref_src vss pwl(
+ 0.0000n 0 4.9500n 0 5.0500n {vdd} 7.4500n {vdd} 7.5500n 0 9.9500n 0
+ 10.0500n {vdd} 12.4500n {vdd} 12.5500n 0 14.9500n 0 15.0500n {vdd} 17.4500n {vdd}
+ 17.5500n 0 19.9500n 0 20.0500n {vdd} 22.4500n {vdd} 22.5500n 0 24.9500n 0
+ 25.0500n {vdd} 27.4500n {vdd} 27.5500n 0 29.9500n 0 30.0500n {vdd} 32.4500n {vdd}
+ 32.5500n 0 34.9500n 0 35.0500n {vdd} 37.4500n {vdd} 37.5500n 0 39.9500n 0
+ 40.0500n {vdd} 42.4500n {vdd} 42.5500n 0 44.9500n 0 45.0500n {vdd} 47.4500n {vdd}
+ 47.5500n 0 49.9500n 0 50.0500n {vdd} 52.4500n {vdd} 52.5500n 0 54.9500n 0
+ 55.0500n {vdd} 57.4500n {vdd} 57.5500n 0 59.9500n 0 60.0500n {vdd} 62.4500n {vdd}
+ 62.5500n 0 64.9500n 0 65.0500n {vdd} 67.4500n {vdd} 67.5500n 0 69.9500n 0
+ 70.0500n {vdd} 72.4500n {vdd} 72.5500n 0 74.9500n 0 75.0500n {vdd} 77.4500n {vdd}
+ 77.5500n 0 79.9500n 0 80.0500n {vdd} 82.4500n {vdd} 82.5500n 0 84.9500n 0
+ 85.0500n {vdd} 87.4500n {vdd} 87.5500n 0 89.9500n 0 90.0500n {vdd} 92.4500n {vdd}
+ 92.5500n 0 94.9500n 0 95.0500n {vdd} 97.4500n {vdd} 97.5500n 0 99.9500n 0
+ 100.0500n {vdd} 102.4500n {vdd} 102.5500n 0 104.9500n 0 105.0500n {vdd} 107.4500n {vdd}
+ 107.5500n 0 109.9500n 0 110.0500n {vdd} 112.4500n {vdd} 112.5500n 0 114.9500n 0
+ 115.0500n {vdd} 117.4500n {vdd} 117.5500n 0 119.9500n 0 120.0500n {vdd} 122.4500n {vdd}
+ 122.5500n 0 124.9500n 0 125.0500n {vdd} 127.4500n {vdd} 127.5500n 0 129.9500n 0
+ 130.0500n {vdd} 132.4500n {vdd} 132.5500n 0 134.9500n 0 135.0500n {vdd} 137.4500n {vdd}
+ 137.5500n 0 139.9500n 0 140.0500n {vdd} 142.4500n {vdd} 142.5500n 0 144.9500n 0
+ 145.0500n {vdd} 147.4500n {vdd} 147.5500n 0 149.9500n 0 150.0500n {vdd} 152.4500n {vdd}
+ 152.5500n 0 154.9500n 0 155.0500n {vdd} 157.4500n {vdd} 157.5500n 0 159.9500n 0
+ 160.0500n {vdd} 162.4500n {vdd} 162.5500n 0 164.9500n 0 165.0500n {vdd} 167.4500n {vdd}
+ 167.5500n 0 169.9500n 0 170.0500n {vdd} 172.4500n {vdd} 172.5500n 0 174.9500n 0
+ 175.0500n {vdd} 177.4500n {vdd} 177.5500n 0 179.9500n 0 180.0500n {vdd} 182.4500n {vdd}
+ 182.5500n 0 184.9500n 0 185.0500n {vdd} 187.4500n {vdd} 187.5500n 0 189.9500n 0
+ 190.0500n {vdd} 192.4500n {vdd} 192.5500n 0 194.9500n 0 195.0500n {vdd} 197.4500n {vdd}
+ 197.5500n 0 199.9500n 0 200.0500n {vdd} 202.4500n {vdd} 202.5500n 0 204.9500n 0
+ 205.0500n {vdd} 207.4500n {vdd} 207.5500n 0 209.9500n 0 210.0500n {vdd} 212.4500n {vdd}
+ 212.5500n 0 214.9500n 0 215.0500n {vdd} 217.4500n {vdd} 217.5500n 0 219.9500n 0
+ 220.0500n {vdd} 222.4500n {vdd} 222.5500n 0 224.9500n 0 225.0500n {vdd} 227.4500n {vdd}
+ 227.5500n 0 229.9500n 0 230.0500n {vdd} 232.4500n {vdd} 232.5500n 0 234.9500n 0
+ 235.0500n {vdd} 237.4500n {vdd} 237.5500n 0 239.9500n 0 240.0500n {vdd} 242.4500n {vdd}
+ 242.5500n 0 244.9500n 0 245.0500n {vdd} 247.4500n {vdd} 247.5500n 0 249.9500n 0
+ 250.0500n {vdd} 252.4500n {vdd} 252.5500n 0 254.9500n 0 255.0500n {vdd} 257.4500n {vdd}
+ 257.5500n 0 259.9500n 0 260.0500n {vdd} 262.4500n {vdd} 262.5500n 0 264.9500n 0
+ 265.0500n {vdd} 267.4500n {vdd} 267.5500n 0 269.9500n 0 270.0500n {vdd} 272.4500n {vdd}
+ 272.5500n 0 274.9500n 0 275.0500n {vdd} 277.4500n {vdd} 277.5500n 0 279.9500n 0
+ 280.0500n {vdd} 282.4500n {vdd} 282.5500n 0 284.9500n 0 285.0500n {vdd} 287.4500n {vdd}
+ 287.5500n 0 289.9500n 0 290.0500n {vdd} 299.9500n {vdd} 300.0500n 0 309.9500n 0
+ 310.0500n {vdd} 319.9500n {vdd} 320.0500n 0 329.9500n 0 330.0500n {vdd} 339.9500n {vdd}
+ 340.0500n 0 349.9500n 0 350.0500n {vdd} 359.9500n {vdd} 360.0500n 0
+ )
rref ref_src ref_in 50
vfb fb_src vss pwl(
+ 0.0000n 0 4.9500n 0 5.0500n {vdd} 7.4500n {vdd} 7.5500n 0 9.9500n 0
+ 10.0500n {vdd} 12.4500n {vdd} 12.5500n 0 14.9500n 0 15.0500n {vdd} 17.4500n {vdd}
+ 17.5500n 0 19.9490n 0 20.0490n {vdd} 22.4500n {vdd} 22.5500n 0 24.9510n 0
+ 25.0510n {vdd} 27.4500n {vdd} 27.5500n 0 29.9480n 0 30.0480n {vdd} 32.4500n {vdd}
+ 32.5500n 0 34.9520n 0 35.0520n {vdd} 37.4500n {vdd} 37.5500n 0 39.9470n 0
+ 40.0470n {vdd} 42.4500n {vdd} 42.5500n 0 44.9530n 0 45.0530n {vdd} 47.4500n {vdd}
+ 47.5500n 0 49.9460n 0 50.0460n {vdd} 52.4500n {vdd} 52.5500n 0 54.9540n 0
+ 55.0540n {vdd} 57.4500n {vdd} 57.5500n 0 59.9450n 0 60.0450n {vdd} 62.4500n {vdd}
+ 62.5500n 0 64.9550n 0 65.0550n {vdd} 67.4500n {vdd} 67.5500n 0 69.9440n 0
+ 70.0440n {vdd} 72.4500n {vdd} 72.5500n 0 74.9560n 0 75.0560n {vdd} 77.4500n {vdd}
+ 77.5500n 0 79.9430n 0 80.0430n {vdd} 82.4500n {vdd} 82.5500n 0 84.9570n 0
+ 85.0570n {vdd} 87.4500n {vdd} 87.5500n 0 89.9420n 0 90.0420n {vdd} 92.4500n {vdd}
+ 92.5500n 0 94.9580n 0 95.0580n {vdd} 97.4500n {vdd} 97.5500n 0 99.9410n 0
+ 100.0410n {vdd} 102.4500n {vdd} 102.5500n 0 104.9590n 0 105.0590n {vdd} 107.4500n {vdd}
+ 107.5500n 0 109.9400n 0 110.0400n {vdd} 112.4500n {vdd} 112.5500n 0 114.9600n 0
+ 115.0600n {vdd} 117.4500n {vdd} 117.5500n 0 119.9380n 0 120.0380n {vdd} 122.4500n {vdd}
+ 122.5500n 0 124.9620n 0 125.0620n {vdd} 127.4500n {vdd} 127.5500n 0 129.9360n 0
+ 130.0360n {vdd} 132.4500n {vdd} 132.5500n 0 134.9640n 0 135.0640n {vdd} 137.4500n {vdd}
+ 137.5500n 0 139.9340n 0 140.0340n {vdd} 142.4500n {vdd} 142.5500n 0 144.9660n 0
+ 145.0660n {vdd} 147.4500n {vdd} 147.5500n 0 149.9320n 0 150.0320n {vdd} 152.4500n {vdd}
+ 152.5500n 0 154.9680n 0 155.0680n {vdd} 157.4500n {vdd} 157.5500n 0 159.9300n 0
+ 160.0300n {vdd} 162.4500n {vdd} 162.5500n 0 164.9700n 0 165.0700n {vdd} 167.4500n {vdd}
+ 167.5500n 0 169.9280n 0 170.0280n {vdd} 172.4500n {vdd} 172.5500n 0 174.9720n 0
+ 175.0720n {vdd} 177.4500n {vdd} 177.5500n 0 179.9260n 0 180.0260n {vdd} 182.4500n {vdd}
+ 182.5500n 0 184.9740n 0 185.0740n {vdd} 187.4500n {vdd} 187.5500n 0 189.9240n 0
+ 190.0240n {vdd} 192.4500n {vdd} 192.5500n 0 194.9760n 0 195.0760n {vdd} 197.4500n {vdd}
+ 197.5500n 0 199.9220n 0 200.0220n {vdd} 202.4500n {vdd} 202.5500n 0 204.9780n 0
+ 205.0780n {vdd} 207.4500n {vdd} 207.5500n 0 209.9200n 0 210.0200n {vdd} 212.4500n {vdd}
+ 212.5500n 0 214.9800n 0 215.0800n {vdd} 217.4500n {vdd} 217.5500n 0 219.8300n 0
+ 219.9300n {vdd} 222.4500n {vdd} 222.5500n 0 225.0700n 0 225.1700n {vdd} 227.4500n {vdd}
+ 227.5500n 0 229.8200n 0 229.9200n {vdd} 232.4500n {vdd} 232.5500n 0 235.0800n 0
+ 235.1800n {vdd} 237.4500n {vdd} 237.5500n 0 239.8100n 0 239.9100n {vdd} 242.4500n {vdd}
+ 242.5500n 0 245.0900n 0 245.1900n {vdd} 247.4500n {vdd} 247.5500n 0 249.8000n 0
+ 249.9000n {vdd} 252.4500n {vdd} 252.5500n 0 255.1000n 0 255.2000n {vdd} 257.4500n {vdd}
+ 257.5500n 0 259.7900n 0 259.8900n {vdd} 262.4500n {vdd} 262.5500n 0 265.1100n 0
+ 265.2100n {vdd} 267.4500n {vdd} 267.5500n 0 269.7800n 0 269.8800n {vdd} 272.4500n {vdd}
+ 272.5500n 0 275.1200n 0 275.2200n {vdd} 277.4500n {vdd} 277.5500n 0 279.7700n 0
+ 279.8700n {vdd} 282.4500n {vdd} 282.5500n 0 285.1300n 0 285.2300n {vdd} 287.4500n {vdd}
+ 287.5500n 0 289.9500n 0 290.0500n {vdd} 299.9500n {vdd} 300.0500n 0 309.9500n 0
+ 310.0500n {vdd} 319.9500n {vdd} 320.0500n 0
+ )
rfb fb_src fb_in 50

* drivers
* In the loop ref comes from the DTC's restoring inverter and fb from the MMD's output inverter. A buf_4
* stands in for either, and the two are equal so that any offset measured is the detector's own.
xref_drive ref_in vss vss vdd vdd ref sky130_fd_sc_hd__buf_4
xfb_drive fb_in vss vss vdd vdd fb sky130_fd_sc_hd__buf_4
cw_ref ref vss 5f
cw_fb fb vss 5f

* enable from the logic
ven en_src vss {vdd}
ren en_src en_in 50
xen_drive en_in vss vss vdd vdd en sky130_fd_sc_hd__buf_2

xdut ref fb en up upb dn dnb early inwin nbias vdd_pfd vss pfd

* bias, as in the core
xbias vss vss vss vss vss vss vpre_bias nbias vdd vss bias

* charge pump into a held vctrl
* Because Kvco is negative, up drives the pump's dn. Trim 8, the nominal 50 uA, is tied to the rails.
* The 10 ohm resistors damp trapezoidal ringing of the holding currents and move vctrl by under 1 mV.
xcp dn dnb up upb vss vss vss vdd cp_en vss vpre vctrl vc1 nbias vdd vss cp
vhold hold_src vss {0.45 * vdd}
rhold hold_src vctrl 10
vhold1 hold1_src vss {0.45 * vdd}
rhold1 hold1_src vc1 10
vpre pre_src vss {0.45 * vdd}
rpre pre_src vpre 50
vcp_en cp_en_src vss {vdd}
rcp_en cp_en_src cp_en_in 50
xcp_en_drive cp_en_in vss vss vdd vdd cp_en sky130_fd_sc_hd__buf_2

* logic input buffers
xload_early early vss vss vdd vdd early_logic sky130_fd_sc_hd__buf_2
xload_inwin inwin vss vss vdd vdd inwin_logic sky130_fd_sc_hd__buf_2

* The arbiter resolves picoseconds and the dead zone needs the pump's charge to about 10 aC, so the
* truncation error and the relative tolerance are held tighter than the defaults. At the default reltol
* the charge of neighbouring 1 ps trials scattered by twice the step it should show. trtol=2 takes a
* fifth fewer steps than trtol=1 and gave the same figures at tt.
.option trtol=2 reltol=1e-4 klu
.tran 1p 370n 0 200p

.control
run
set wr_singlescale
set wr_vecnames
wrdata pfd.txt v(ref_src) v(fb_src) v(en) v(up) v(dn) v(early) v(inwin) v(vdd_pfd) i(vpfd) i(vhold)
.endc

.end
