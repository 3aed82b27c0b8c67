* cadfrac DTC: starved inverter into a binary MIM bank, span-trimmed starve current
.subckt dtc in code0 code1 code2 code3 code4 code5 code6 code7 span0 span1 span2 out vdd vss

* starve reference
* The resistor from vdd sets the current, so MIM and resistor corners partly cancel in the span.
xrtop vdd vpark vss sky130_fd_pr__res_high_po_0p35 l=40 $ 83 kohm in all, 12 uA at tt
xrpark vpark vcas vss sky130_fd_pr__res_high_po_0p35 l=25 $ vpark 0.3 V above vcas
xrcas vcas nref vss sky130_fd_pr__res_high_po_0p35 l=18 $ vcas 0.2 V above nref
xnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a leg unit
xcref nref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, see the legs
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF
xcpark vpark vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF

* starve legs, 23 uA a unit: 6 units always on, span adds 1, 2 and 4
* The legs stop once a cycle, and their drains jump at every rising edge, which kicks nref through Cgd. The
* cascode holds the jump to about 0.2 V, and the span switches sit on the drain side so an open leg never
* moves. nref's 0.2 pF is chosen so that the decay of this kick and the recovery from the last cycle's stop
* cancel along the ramp (1.6 pF left a 9 ps bow, mostly the recovery).
xnbase drain_base nref vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=6.96 pd=27.48 as=6.96 ps=35.48 $ gm/ID 9 at 5.7 uA/um, l=1 table
xnbasesw mid vdd drain_base vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 pd=7.16 as=1.74 ps=13.16
xnspan0 drain_span0 nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnspan0sw mid span0 drain_span0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnspan1 drain_span1 nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 pd=9.16 as=2.32 ps=17.16
xnspan1sw mid span1 drain_span1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnspan2 drain_span2 nref vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 pd=18.32 as=4.64 ps=26.32
xnspan2sw mid span2 drain_span2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 pd=5.16 as=1.16 ps=9.16
xncas tail vcas mid vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.28 pd=36.64 as=9.28 ps=44.64 $ 9 uA/um at the top trim

* plate reset drive, a buffered copy of in
xppre1 pre_bar in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnpre1 pre_bar in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xppre2 pre pre_bar vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 pd=7.16 as=1.74 ps=13.16 $ 0.15 pF of reset gates in about 100 ps
xnpre2 pre pre_bar vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* starved inverter, fast pull-up
xpin ramp in vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 pd=18.32 as=4.64 ps=26.32 $ ramp back at vdd before the code changes
xnin ramp in tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 pd=9.16 as=2.32 ps=17.16 $ leaves the cascode 0.5 V at 300 uA

* parking path
* Once out is high, vdd feeds the legs through xnpark, which holds tail near 0.45 V, until in falls. The legs
* then stop at the same point of every cycle. Were they left to stop when ramp runs out, at a time that grows
* with the code, their drains' kick into nref would carry the last code's delay into the next edge.
xpparken park_en drive vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnparken park_en drive vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnparksw feed park_en vdd vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 pd=18.32 as=4.64 ps=26.32
xnpark tail vpark feed vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 pd=18.32 as=4.64 ps=26.32 $ 0.85 V of gate drive at 300 uA

* restoring inverter and output driver
xprest rest ramp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout 1/2: its lag under the slow ramp bent the delay by 4 ps at fanout 4
xnrest rest ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdrv1 drive rest vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndrv1 drive rest vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdrv2 out drive vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 pd=5.16 as=1.16 ps=9.16
xndrv2 out drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switched bank
* A unit that is on has its bottom plate tied to vdd. An open plate floats during the ramp, in series with its
* parasitics. Left alone it would keep the charge of the switch's turn-off and then leak, so the delay would
* depend on earlier codes. Every plate is therefore reset to vdd while in is low, which also covers the code
* change half a period after the edge.
xcb0 ramp bot0 vss dtc_bank1
xcb1 ramp bot1 vss dtc_bank2
xcb2 ramp bot2 vss dtc_bank4
xcb3 ramp bot3 vss dtc_bank8
xcb4 ramp bot4 vss dtc_bank16
xcb5 ramp bot5 vss dtc_bank32
xcb6 ramp bot6 vss dtc_bank64
xcb7 ramp bot7 vss dtc_bank128
* switches to vdd, 1 um a unit, so every bit has the same 10 ps RC
* Every unit cell has its own switch finger and drain. The junctions are given per unit, so the bit weights stay
* binary, while one device a bit keeps the model inside its width bin.
xps0 bot0 gate0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xps1 bot1 gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xps2 bot2 gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=10.32 ps=10.32
xps3 bot3 gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=20.64 ps=20.64
xps4 bot4 gate4 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=41.28 ps=41.28
xps5 bot5 gate5 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=82.56 ps=82.56
xps6 bot6 gate6 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=165.12 ps=165.12
xps7 bot7 gate7 vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=0.15 ad=37.12 as=37.12 pd=330.24 ps=330.24
* plate reset to vdd while in is low
xpr0 bot0 pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr1 bot1 pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xpr2 bot2 pre vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=5.68 ps=5.68
xpr3 bot3 pre vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
xpr4 bot4 pre vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
xpr5 bot5 pre vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=45.44 ps=45.44
xpr6 bot6 pre vdd vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 ad=7.7952 as=7.7952 pd=90.88 ps=90.88
xpr7 bot7 pre vdd vdd sky130_fd_pr__pfet_01v8 w=53.76 l=0.15 ad=15.5904 as=15.5904 pd=181.76 ps=181.76

* switch drivers, code high ties the plates to vdd
xg0 code0 gate0 vdd vss dtc_gate_small
xg1 code1 gate1 vdd vss dtc_gate_small
xg2 code2 gate2 vdd vss dtc_gate_small
xg3 code3 gate3 vdd vss dtc_gate_small
xg4 code4 gate4 vdd vss dtc_gate_small
xg5 code5 gate5 vdd vss dtc_gate_large
xg6 code6 gate6 vdd vss dtc_gate_large
xg7 code7 gate7 vdd vss dtc_gate_large

* estimated wire loads
cw_ramp ramp vss 12f $ top-plate net across the 255-unit array
cw_tail tail vss 3f
cw_rest rest vss 1f
cw_drive drive vss 1f
cw_out out vss 2f
cw_nref nref vss 3f
cw_mid mid vss 2f
cw_feed feed vss 1f
cw_pre pre vss 10f $ reset line along the array
.ends

* one unit, 1 um x 1 um (2.65 fF)
.subckt dtc_unit top bot vss
xc top bot sky130_fd_pr__cap_mim_m3_1 w=1 l=1
cw_bot bot vss 0.35f $ bottom plate to substrate, 13 % of the plate
cw_route bot vss 0.15f $ bottom-plate strap to the bit's switch
.ends

.subckt dtc_bank1 top bot vss
xu top bot vss dtc_unit
.ends
.subckt dtc_bank2 top bot vss
xa top bot vss dtc_bank1
xb top bot vss dtc_bank1
.ends
.subckt dtc_bank4 top bot vss
xa top bot vss dtc_bank2
xb top bot vss dtc_bank2
.ends
.subckt dtc_bank8 top bot vss
xa top bot vss dtc_bank4
xb top bot vss dtc_bank4
.ends
.subckt dtc_bank16 top bot vss
xa top bot vss dtc_bank8
xb top bot vss dtc_bank8
.ends
.subckt dtc_bank32 top bot vss
xa top bot vss dtc_bank16
xb top bot vss dtc_bank16
.ends
.subckt dtc_bank64 top bot vss
xa top bot vss dtc_bank32
xb top bot vss dtc_bank32
.ends
.subckt dtc_bank128 top bot vss
xa top bot vss dtc_bank64
xb top bot vss dtc_bank64
.ends

.subckt dtc_gate_small code gate vdd vss
xp gate code vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ settles well inside the half period
xn gate code vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt dtc_gate_large code gate vdd vss
xp gate code vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.3 pF of switch gate in about 1 ns
xn gate code vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
