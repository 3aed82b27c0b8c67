* cadfrac loop filter: R1 in series with C1, C2 across
.subckt loop_filter vctrl vc1 vss

* R1 11.5 kohm, head 221 ohm plus 325 ohm/sq body
xr1 vctrl vc1 vss sky130_fd_pr__res_high_po_1p41 l=48.69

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
.ends loop_filter
