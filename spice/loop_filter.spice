* cadfrac loop filter: R1 in series with C1, C2 across, half of R1 shorted by the wake gear
.subckt loop_filter vctrl vc1 gear vdd vss

* R1 11.5 kohm as two 5.75 kohm halves, each 278 ohm of heads plus 230 ohm/um of body
xr1a vctrl mid vss sky130_fd_pr__res_high_po_1p41 l=23.74
xr1b mid vc1 vss sky130_fd_pr__res_high_po_1p41 l=23.74

* gear switch across the half next to C1
* The switch's channel charge leaves mostly into C1 because the switch sits on that side and its gates
* turn off over about 10 ns. On the vctrl side it would land on C2 and kick the ring.
* w=20 and w=60 at l=0.15 keep it under 340 ohm from 0.2 to 0.7 VDD at every corner (worst at ss near
* 0.5 VDD, where neither device has much overdrive), so the geared R1 is at most 0.53 of the whole.
xmgear_n mid gear_n vc1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=20.58 ps=30.87
xmgear_p mid gear_b vc1 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=61.74 ps=72.03

* gate drivers
* Minimum width and l=2 slow the gate edges on purpose, see above. gear_n follows gear one inverter
* later, so the PMOS turns off first.
xmdrive_bp gear_b gear vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2
xmdrive_bn gear_b gear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
xmdrive_np gear_n gear_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2
xmdrive_nn gear_n gear_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2

* C1 60 pF, twelve 5 pF plates
xc1_0 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_1 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_2 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_3 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_4 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_5 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_6 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_7 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_8 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_9 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_10 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_11 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* C2 2.4 pF, two 1.2 pF plates
xc2_0 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
xc2_1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34

* wire loads
* Bottom plates sit on vss, so their substrate capacitance (about 12 % of the plate) is shorted.
* The top-plate routing over the 0.035 mm2 array is what loads vc1 and vctrl.
cw_vc1 vc1 vss 60f
cw_vctrl vctrl vss 20f
cw_mid mid vss 10f
.ends loop_filter
