* cadfrac ring VCO: four dual-delay-path cells, 3-bit MIM band bank, PMOS header
.subckt vco vctrl band0 band1 band2 vco_en ph0 ph0b ph1 ph1b ph2 ph2b ph3 ph3b vdd vss

* enable and start-up control
* 4/2 inverter for the header's 96 um gate, on in about 100 ps
xen_inv en_b vco_en vdd vss vco_inv_drive
* four l=1 stages keep force high for about 2 ns after vco_en rises
xdly1 dly1 en_b vdd vss vco_inv_slow
xdly2 dly2 dly1 vdd vss vco_inv_slow
xdly3 dly3 dly2 vdd vss vco_inv_slow
xdly4 force dly3 vdd vss vco_inv_slow

* header: 0.17 V drop at the fastest point (8 mW), a light starve
xmhead vring en_b vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=16 ad=14.8 as=15.8 pd=113 ps=121
cw_vring vring vss 60f

* Start-up. While force is high (vco_en low, and about 2 ns after it rises) ph0 is held low and ph0b high,
* so the ring always wakes in a differential state. Without a tail each cell inverts common-mode signals
* too, and four of them in a loop can latch or oscillate with both outputs of every cell equal.
* w=4 l=0.15 outdrives the input pair (w=4 l=0.3) by 1.5x in the l=0.15 and l=0.3 tables
xmforce_n ph0 force vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xforce_b force_b force vdd vss vco_inv_small
xmforce_p ph0b force_b vring vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ring: the crossing closes the loop at cell 0
xcell0 ph3b ph3 ph2b ph2 ph0 ph0b vctrl vring vdd vss vco_cell
xcell1 ph0 ph0b ph3b ph3 ph1 ph1b vctrl vring vdd vss vco_cell
xcell2 ph1 ph1b ph0 ph0b ph2 ph2b vctrl vring vdd vss vco_cell
xcell3 ph2 ph2b ph1 ph1b ph3 ph3b vctrl vring vdd vss vco_cell

* band bank switch drive, a bank is in while its bit is low (band 7 fastest)
xband0_inv sel0 band0 vdd vss vco_inv_small
xband1_inv sel1 band1 vdd vss vco_inv_small
xband2_inv sel2 band2 vdd vss vco_inv_small
cw_sel0 sel0 vss 12f
cw_sel1 sel1 vss 15f
cw_sel2 sel2 vss 20f

xbank0 ph0 sel0 sel1 sel2 vss vco_bank
xbank1 ph0b sel0 sel1 sel2 vss vco_bank
xbank2 ph1 sel0 sel1 sel2 vss vco_bank
xbank3 ph1b sel0 sel1 sel2 vss vco_bank
xbank4 ph2 sel0 sel1 sel2 vss vco_bank
xbank5 ph2b sel0 sel1 sel2 vss vco_bank
xbank6 ph3 sel0 sel1 sel2 vss vco_bank
xbank7 ph3b sel0 sel1 sel2 vss vco_bank

* estimated wiring, ph0/ph0b run to divbuf and outbuf
cw_ph0 ph0 vss 10f
cw_ph0b ph0b vss 10f
cw_ph1 ph1 vss 8f
cw_ph1b ph1b vss 8f
cw_ph2 ph2 vss 8f
cw_ph2b ph2b vss 8f
cw_ph3 ph3 vss 8f
cw_ph3b ph3b vss 8f
cw_vctrl vctrl vss 10f
.ends vco

* delay cell: inp/inm from the cell before, skp/skm from two cells before
* After N. Kumar and M. Kumar, "Design of CMOS-based low-power high-frequency differential ring VCO",
* International Journal of Electronics Letters, 2018, section 2.3.
.subckt vco_cell inp inm skp skm outp outm vctrl vring vdd vss
* input pair: 295 uA/um at full drive in the l=0.3 table gives 1.2 mA to pull down about 200 fF;
* twice the minimum length for flicker
xm1 outm inp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 outp inm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* loads on vctrl: lvt because the standard pfet is off at the window's top (0.3 nA/um at vsg 0.54);
* 94 to 4.9 uA/um over the window in the lvt l=0.35 table
xm3 outm vctrl vring vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.6 ps=20.6
xm4 outp vctrl vring vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.6 ps=20.6
* negative-skewed pair: 150 uA/um at full drive (l=0.15 table), half the loads' strongest current,
* which keeps each band's span near a third of its centre
xm5 outm skp vring vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm6 outp skm vring vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* pre-discharge pair, half the input pair
xm7 outm skp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 outp skm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* series varactors, gate on each output and well on vctrl; w=2 l=0.5 is about 4 fF of the node's
* 200 fF, so they trim the gain rather than set it
xm9 vctrl outp vctrl vctrl sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm10 vctrl outm vctrl vctrl sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupling against the common mode, half the input pair: at w=0.42 l=0.5 the ring fell into
* an in-phase oscillation of each pair in band 7
xm11 outm outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm12 outp outm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_outp outp vss 6f
cw_outm outm vss 6f
.ends vco_cell

* band bank at one output: 1, 2 and 4 units of 22 fF, plus 18 fF fixed
* switches sized 2 um a unit, about 0.5 kohm x 22 fF = 11 ps against a 150 ps stage delay
.subckt vco_bank out sel0 sel1 sel2 vss
xc0 out bot0 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xc1 out bot1 sky130_fd_pr__cap_mim_m3_1 w=6.6 l=3.3
xc2 out bot2 sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
xcfix out vss sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
xs0 bot0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1 bot1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2 bot2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
* bottom plates to substrate, about 12 % of each plate
cw_bot0 bot0 vss 2.6f
cw_bot1 bot1 vss 5.2f
cw_bot2 bot2 vss 10.5f
.ends vco_bank

.subckt vco_inv_small y a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends vco_inv_small

.subckt vco_inv_drive y a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vco_inv_drive

.subckt vco_inv_slow y a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends vco_inv_slow
