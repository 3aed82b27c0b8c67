* cadfrac charge pump: current steering with a replica-held dummy branch
.subckt cp up upb dn dnb trim0 trim1 trim2 trim3 cp_en preset vpre vctrl vc1 nbias vdd vss

* control inverters
xinven cp_en en_b vdd vss cp_inv
xinvpre preset preset_b vdd vss cp_inv
xinvtrim0 trim0 trimb0 vdd vss cp_inv
xinvtrim1 trim1 trimb1 vdd vss cp_inv
xinvtrim2 trim2 trimb2 vdd vss cp_inv
xinvtrim3 trim3 trimb3 vdd vss cp_inv

* steering gates
* Each switch phase comes from one gate on its own input, so up and its complement see equal delay.
xgupb up cp_en up_offb vdd vss cp_nand2
xgup upb en_b up_on vdd vss cp_nor2
xgdnb dn cp_en dn_offb vdd vss cp_nand2
xgdn dnb en_b dn_on vdd vss cp_nor2

* steering switches
xsup source vctrl up_on up_offb vdd vss cp_switch
xsupd source dummy up_offb up_on vdd vss cp_switch
xsdn sink vctrl dn_on dn_offb vdd vss cp_switch
xsdnd sink dummy dn_offb dn_on vdd vss cp_switch

* source, 8 fixed units and 4 trim groups
xpu0 source pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3.125 uA unit at gm/ID 13, Vdsat 0.15 V (pfet l=1 table)
xpu1 source pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpu2 source pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpu3 source pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpu4 source pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpu5 source pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpu6 source pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpu7 source pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpt0_0 sourcet0 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpsw0 source trimb0 sourcet0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpt1_0 sourcet1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpt1_1 sourcet1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpsw1 source trimb1 sourcet1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt2_0 sourcet2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpt2_1 sourcet2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpt2_2 sourcet2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpt2_3 sourcet2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpsw2 source trimb2 sourcet2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpt3_0 sourcet3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpt3_1 sourcet3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpt3_2 sourcet3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpt3_3 sourcet3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpt3_4 sourcet3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpt3_5 sourcet3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpt3_6 sourcet3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpt3_7 sourcet3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpsw3 source trimb3 sourcet3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* sink, 8 fixed units and 4 trim groups
xnu0 sink ngate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18  $ 3.125 uA unit at gm/ID 16, Vdsat 0.12 V, so it holds at 0.2 VDD (nfet l=1 table, l doubled for output resistance)
xnu1 sink ngate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xnu2 sink ngate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xnu3 sink ngate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xnu4 sink ngate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xnu5 sink ngate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xnu6 sink ngate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xnu7 sink ngate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xnt0_0 sinkt0 ngate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xnsw0 sink trim0 sinkt0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt1_0 sinkt1 ngate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xnt1_1 sinkt1 ngate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xnsw1 sink trim1 sinkt1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnt2_0 sinkt2 ngate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xnt2_1 sinkt2 ngate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xnt2_2 sinkt2 ngate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xnt2_3 sinkt2 ngate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xnsw2 sink trim2 sinkt2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt3_0 sinkt3 ngate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xnt3_1 sinkt3 ngate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xnt3_2 sinkt3 ngate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xnt3_3 sinkt3 ngate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xnt3_4 sinkt3 ngate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xnt3_5 sinkt3 ngate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xnt3_6 sinkt3 ngate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xnt3_7 sinkt3 ngate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xnsw3 sink trim3 sinkt3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference, Iref = VDD / (2 Rref) = 12.5 uA
* Rref is the same res_high_po as R1, so Icp R1 follows a resistor ratio and the supply.
xrtop0 vdd top1 vss sky130_fd_pr__res_high_po_0p35 l=49.4
xrtop1 top1 top2 vss sky130_fd_pr__res_high_po_0p35 l=49.4
xrtop2 top2 top3 vss sky130_fd_pr__res_high_po_0p35 l=49.4
xrtop3 top3 half vss sky130_fd_pr__res_high_po_0p35 l=49.4
xrbot0 half bottom1 vss sky130_fd_pr__res_high_po_0p35 l=49.4
xrbot1 bottom1 bottom2 vss sky130_fd_pr__res_high_po_0p35 l=49.4
xrbot2 bottom2 bottom3 vss sky130_fd_pr__res_high_po_0p35 l=49.4
xrbot3 bottom3 vss vss sky130_fd_pr__res_high_po_0p35 l=49.4
xref_tail ref_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA from the bias mirror
xref_in1 ref_mirror ref_sense ref_tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ strong inversion keeps gm low for a slow loop
xref_in2 ref_gate half ref_tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_load1 ref_mirror ref_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_load2 ref_gate ref_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_pass0 ref_sense ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xref_pass1 ref_sense ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xref_pass2 ref_sense ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xref_pass3 ref_sense ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrref0 ref_sense ref_r1 vss sky130_fd_pr__res_high_po_1p41 l=54.1
xrref1 ref_r1 ref_r2 vss sky130_fd_pr__res_high_po_1p41 l=54.1
xrref2 ref_r2 ref_r3 vss sky130_fd_pr__res_high_po_1p41 l=54.1
xrref3 ref_r3 ref_r4 vss sky130_fd_pr__res_high_po_1p41 l=54.1
xrref4 ref_r4 ref_r5 vss sky130_fd_pr__res_high_po_1p41 l=54.1
xrref5 ref_r5 vss vss sky130_fd_pr__res_high_po_1p41 l=54.1
xcref ref_gate vdd sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57  $ dominant pole of the reference loop
xref_copy0 ngate ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xref_copy1 ngate ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xref_copy2 ngate ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xref_copy3 ngate ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xref_diode0 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xref_diode1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xref_diode2 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xref_diode3 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18

* source bias, trimmed by the replica amplifier
* The amplifier adds or removes current at the pgate diode until the dummy branch sits at vctrl.
* Iup then equals Idn at the very drain voltage that the switches will steer to.
xpg_diode0 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 2 units, so the amplifier's 5 uA can move Iup by 40 %
xpg_diode1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpg_pull0 pgate ngate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
xpg_pull1 pgate ngate vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18

* replica amplifier
* Native inputs keep the tails out of triode at 0.2 VDD. The source resistor slows the matching loop
* so that it recovers from a lone 4 ns pulse in about 40 ns without ringing.
xrep_tail1 rep_s1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 5 uA a side from the bias mirror
xrep_tail2 rep_s2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_deg rep_s1 rep_s2 vss sky130_fd_pr__res_high_po_0p35 l=5
xrep_in1 rep_d1 dummy rep_s1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ longest native bin, Vgs near 0.1 V at 5 uA
xrep_in2 rep_d2 vctrl rep_s2 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_load1 rep_d1 rep_d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ low Vsg keeps the native pair saturated at 0.7 VDD
xrep_load2 rep_d2 rep_d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrep_up pgate rep_d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrep_fold rep_n rep_d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrep_nd rep_n rep_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_dn pgate rep_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcdummy0 dummy vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57  $ holds the dummy within 25 mV through a lone 4 ns pulse
xcdummy1 dummy vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* preset
xpre_n1 vpre preset vc1 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ about 110 ohm at mid-supply, for 60 pF in 0.5 us
xpre_p1 vpre preset_b vc1 vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58
xpre_n2 vpre preset vctrl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpre_p2 vpre preset_b vctrl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads
cw_source source vss 10f
cw_sink sink vss 10f
* The MIM bottom plates sit on vss (dummy) and vdd (ref_gate), so their substrate capacitance lands on a supply.
cw_dummy dummy vss 20f
cw_pgate pgate vss 20f
cw_ngate ngate vss 20f
cw_vctrl vctrl vss 20f
cw_vc1 vc1 vss 10f
cw_ref_gate ref_gate vss 10f
cw_ref_sense ref_sense vss 10f
cw_half half vss 5f
.ends cp

.subckt cp_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cp_inv

.subckt cp_nand2 a b y vdd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cp_nand2

.subckt cp_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpa y a mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cp_nor2

* Low-threshold NMOS so the switch conducts across the whole window. Kept small: its channel charge is the offset.
.subckt cp_switch a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp a onb b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cp_switch
