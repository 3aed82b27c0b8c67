* cadfrac reference buffer: AC-coupled self-biased inverter and two inverters (ref_clk is ref_in inverted)
.subckt refbuf ref_in ref_clk vdd vss

* coupling and self-bias
xcin ref_in bias sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, 20x the inverter's gate
xrfb bias first vss sky130_fd_pr__res_high_po_0p35 l=66 $ 150 kohm, droop under 0.3 V in a half period
xp1 first bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 first bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drivers, fanout of about 3 a stage
xp2 second first vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 pd=5.16 as=1.16 ps=9.16
xn2 second first vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 ref_clk second vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 pd=11.16 as=2.9 ps=21.16 $ 30 fF of DTC, inverter and wire in 40 ps
xn3 ref_clk second vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.45 pd=6.16 as=1.45 ps=11.16

* estimated wire loads
cw_bias bias vss 1f
cw_first first vss 1f
cw_second second vss 1f
cw_ref_clk ref_clk vss 10f $ runs to the DTC and the logic's clock inverter
.ends
