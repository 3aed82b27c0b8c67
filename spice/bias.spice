* cadfrac bias: constant-gm reference, preset ladder and tap selector
.subckt bias ladder_en vtap0 vtap1 vtap2 vtap3 vtap4 vpre nbias vdd vss

* beta multiplier, K = 4
xm1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the mirror the pump copies, 10 uA at gm/ID 10 (l=1 table)
xm2_0 pgate nbias src vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_1 pgate nbias src vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_2 pgate nbias src vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_3 pgate nbias src vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs src vss vss sky130_fd_pr__res_high_po_1p41 l=38  $ sets gm = 1/Rs
xm3 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ gm/ID 10 at 10 uA (l=1 table)
xm4 nbias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* The long PMOS keeps kick high until nbias rises, and then leaks about 0.3 uA.
xms1a weak vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1b kick vss weak vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2 kick nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms3 pgate kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ladder power switches
xmen ladder_enb ladder_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmenp ladder_enb ladder_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmhead top ladder_enb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ about 20 ohm, inside the top end resistor's budget
xmfoot bottom ladder_en vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ about 15 ohm

* ladder, 3 kohm so that the worst tap drives 60 pF in 0.5 us at the slow corner
xrtop top tap31 vss sky130_fd_pr__res_high_po_5p73 l=13.13
xrseg31_0 tap31 tap30 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg31_1 tap31 tap30 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg31_2 tap31 tap30 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg30_0 tap30 tap29 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg30_1 tap30 tap29 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg30_2 tap30 tap29 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg29_0 tap29 tap28 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg29_1 tap29 tap28 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg29_2 tap29 tap28 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg28_0 tap28 tap27 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg28_1 tap28 tap27 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg28_2 tap28 tap27 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg27_0 tap27 tap26 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg27_1 tap27 tap26 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg27_2 tap27 tap26 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg26_0 tap26 tap25 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg26_1 tap26 tap25 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg26_2 tap26 tap25 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg25_0 tap25 tap24 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg25_1 tap25 tap24 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg25_2 tap25 tap24 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg24_0 tap24 tap23 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg24_1 tap24 tap23 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg24_2 tap24 tap23 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg23_0 tap23 tap22 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg23_1 tap23 tap22 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg23_2 tap23 tap22 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg22_0 tap22 tap21 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg22_1 tap22 tap21 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg22_2 tap22 tap21 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg21_0 tap21 tap20 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg21_1 tap21 tap20 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg21_2 tap21 tap20 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg20_0 tap20 tap19 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg20_1 tap20 tap19 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg20_2 tap20 tap19 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg19_0 tap19 tap18 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg19_1 tap19 tap18 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg19_2 tap19 tap18 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg18_0 tap18 tap17 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg18_1 tap18 tap17 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg18_2 tap18 tap17 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg17_0 tap17 tap16 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg17_1 tap17 tap16 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg17_2 tap17 tap16 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg16_0 tap16 tap15 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg16_1 tap16 tap15 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg16_2 tap16 tap15 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg15_0 tap15 tap14 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg15_1 tap15 tap14 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg15_2 tap15 tap14 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg14_0 tap14 tap13 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg14_1 tap14 tap13 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg14_2 tap14 tap13 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg13_0 tap13 tap12 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg13_1 tap13 tap12 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg13_2 tap13 tap12 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg12_0 tap12 tap11 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg12_1 tap12 tap11 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg12_2 tap12 tap11 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg11_0 tap11 tap10 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg11_1 tap11 tap10 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg11_2 tap11 tap10 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg10_0 tap10 tap9 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg10_1 tap10 tap9 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg10_2 tap10 tap9 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg9_0 tap9 tap8 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg9_1 tap9 tap8 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg9_2 tap9 tap8 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg8_0 tap8 tap7 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg8_1 tap8 tap7 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg8_2 tap8 tap7 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg7_0 tap7 tap6 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg7_1 tap7 tap6 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg7_2 tap7 tap6 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg6_0 tap6 tap5 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg6_1 tap6 tap5 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg6_2 tap6 tap5 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg5_0 tap5 tap4 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg5_1 tap5 tap4 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg5_2 tap5 tap4 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg4_0 tap4 tap3 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg4_1 tap4 tap3 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg4_2 tap4 tap3 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg3_0 tap3 tap2 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg3_1 tap3 tap2 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg3_2 tap3 tap2 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg2_0 tap2 tap1 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg2_1 tap2 tap1 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg2_2 tap2 tap1 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg1_0 tap1 tap0 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg1_1 tap1 tap0 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrseg1_2 tap1 tap0 vss sky130_fd_pr__res_high_po_5p73 l=1.277
xrbot tap0 bottom vss sky130_fd_pr__res_high_po_5p73 l=8.63

* tap code decode
xinv0 vtap0 vtapb0 vdd vss bias_inv
xinv1 vtap1 vtapb1 vdd vss bias_inv
xinv2 vtap2 vtapb2 vdd vss bias_inv
xinv3 vtap3 vtapb3 vdd vss bias_inv
xinv4 vtap4 vtapb4 vdd vss bias_inv
xlow0 vtap0 vtap1 vtap2 low0 vdd vss bias_nor3
xlowb0 low0 lowb0 vdd vss bias_inv
xlow1 vtapb0 vtap1 vtap2 low1 vdd vss bias_nor3
xlowb1 low1 lowb1 vdd vss bias_inv
xlow2 vtap0 vtapb1 vtap2 low2 vdd vss bias_nor3
xlowb2 low2 lowb2 vdd vss bias_inv
xlow3 vtapb0 vtapb1 vtap2 low3 vdd vss bias_nor3
xlowb3 low3 lowb3 vdd vss bias_inv
xlow4 vtap0 vtap1 vtapb2 low4 vdd vss bias_nor3
xlowb4 low4 lowb4 vdd vss bias_inv
xlow5 vtapb0 vtap1 vtapb2 low5 vdd vss bias_nor3
xlowb5 low5 lowb5 vdd vss bias_inv
xlow6 vtap0 vtapb1 vtapb2 low6 vdd vss bias_nor3
xlowb6 low6 lowb6 vdd vss bias_inv
xlow7 vtapb0 vtapb1 vtapb2 low7 vdd vss bias_nor3
xlowb7 low7 lowb7 vdd vss bias_inv
xhigh0 vtap3 vtap4 high0 vdd vss bias_nor2
xhighb0 high0 highb0 vdd vss bias_inv
xhigh1 vtapb3 vtap4 high1 vdd vss bias_nor2
xhighb1 high1 highb1 vdd vss bias_inv
xhigh2 vtap3 vtapb4 high2 vdd vss bias_nor2
xhighb2 high2 highb2 vdd vss bias_inv
xhigh3 vtapb3 vtapb4 high3 vdd vss bias_nor2
xhighb3 high3 highb3 vdd vss bias_inv

* tap selector, two switches in series
xsel0 tap0 group0 low0 lowb0 vdd vss bias_switch
xsel1 tap1 group0 low1 lowb1 vdd vss bias_switch
xsel2 tap2 group0 low2 lowb2 vdd vss bias_switch
xsel3 tap3 group0 low3 lowb3 vdd vss bias_switch
xsel4 tap4 group0 low4 lowb4 vdd vss bias_switch
xsel5 tap5 group0 low5 lowb5 vdd vss bias_switch
xsel6 tap6 group0 low6 lowb6 vdd vss bias_switch
xsel7 tap7 group0 low7 lowb7 vdd vss bias_switch
xsel8 tap8 group1 low0 lowb0 vdd vss bias_switch
xsel9 tap9 group1 low1 lowb1 vdd vss bias_switch
xsel10 tap10 group1 low2 lowb2 vdd vss bias_switch
xsel11 tap11 group1 low3 lowb3 vdd vss bias_switch
xsel12 tap12 group1 low4 lowb4 vdd vss bias_switch
xsel13 tap13 group1 low5 lowb5 vdd vss bias_switch
xsel14 tap14 group1 low6 lowb6 vdd vss bias_switch
xsel15 tap15 group1 low7 lowb7 vdd vss bias_switch
xsel16 tap16 group2 low0 lowb0 vdd vss bias_switch
xsel17 tap17 group2 low1 lowb1 vdd vss bias_switch
xsel18 tap18 group2 low2 lowb2 vdd vss bias_switch
xsel19 tap19 group2 low3 lowb3 vdd vss bias_switch
xsel20 tap20 group2 low4 lowb4 vdd vss bias_switch
xsel21 tap21 group2 low5 lowb5 vdd vss bias_switch
xsel22 tap22 group2 low6 lowb6 vdd vss bias_switch
xsel23 tap23 group2 low7 lowb7 vdd vss bias_switch
xsel24 tap24 group3 low0 lowb0 vdd vss bias_switch
xsel25 tap25 group3 low1 lowb1 vdd vss bias_switch
xsel26 tap26 group3 low2 lowb2 vdd vss bias_switch
xsel27 tap27 group3 low3 lowb3 vdd vss bias_switch
xsel28 tap28 group3 low4 lowb4 vdd vss bias_switch
xsel29 tap29 group3 low5 lowb5 vdd vss bias_switch
xsel30 tap30 group3 low6 lowb6 vdd vss bias_switch
xsel31 tap31 group3 low7 lowb7 vdd vss bias_switch
xgroup0 group0 vpre high0 highb0 vdd vss bias_switch
xgroup1 group1 vpre high1 highb1 vdd vss bias_switch
xgroup2 group2 vpre high2 highb2 vdd vss bias_switch
xgroup3 group3 vpre high3 highb3 vdd vss bias_switch

* wire loads
cw_tap0 tap0 vss 3f
cw_tap1 tap1 vss 3f
cw_tap2 tap2 vss 3f
cw_tap3 tap3 vss 3f
cw_tap4 tap4 vss 3f
cw_tap5 tap5 vss 3f
cw_tap6 tap6 vss 3f
cw_tap7 tap7 vss 3f
cw_tap8 tap8 vss 3f
cw_tap9 tap9 vss 3f
cw_tap10 tap10 vss 3f
cw_tap11 tap11 vss 3f
cw_tap12 tap12 vss 3f
cw_tap13 tap13 vss 3f
cw_tap14 tap14 vss 3f
cw_tap15 tap15 vss 3f
cw_tap16 tap16 vss 3f
cw_tap17 tap17 vss 3f
cw_tap18 tap18 vss 3f
cw_tap19 tap19 vss 3f
cw_tap20 tap20 vss 3f
cw_tap21 tap21 vss 3f
cw_tap22 tap22 vss 3f
cw_tap23 tap23 vss 3f
cw_tap24 tap24 vss 3f
cw_tap25 tap25 vss 3f
cw_tap26 tap26 vss 3f
cw_tap27 tap27 vss 3f
cw_tap28 tap28 vss 3f
cw_tap29 tap29 vss 3f
cw_tap30 tap30 vss 3f
cw_tap31 tap31 vss 3f
cw_group0 group0 vss 15f
cw_group1 group1 vss 15f
cw_group2 group2 vss 15f
cw_group3 group3 vss 15f
cw_vpre vpre vss 30f
cw_nbias nbias vss 10f
cw_pgate pgate vss 5f
.ends bias

.subckt bias_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends bias_inv

.subckt bias_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_nor2

.subckt bias_nor3 a b c y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa mid1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpb mid2 b mid1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpc y c mid2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends bias_nor3

* Low-threshold NMOS keeps the switch near 75 ohm at mid-supply.
.subckt bias_switch a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp a onb b vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
.ends bias_switch
