* cadfrac DTC: starved inverter into a binary MIM bank, starve current mirrored from the bias generator
.subckt dtc in code0 code1 code2 code3 code4 code5 code6 code7 span0 span1 span2 span3 out nbias vdd vss

* mirror from the bias generator
* The legs hang on a local diode rather than on nbias, which the pump and the detector share.
xnmir pgate nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the bias block's 10 uA diode
xpref pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16 $ l=2 for matching and output resistance
xpnref nref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=8 ad=18.56 as=18.56 pd=68.64 ps=84.64 $ 40 uA
xnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 40 uA, 1/gm about 2.5 kohm
xcref nref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF beside 2 pF of leg gates

* cascode bias, 0.2 V above nref
xpcas vcas pgate vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=8 ad=18.56 as=18.56 pd=68.64 ps=84.64 $ 40 uA
xrcas vcas vcas_diode vss sky130_fd_pr__res_high_po_0p35 l=5 $ 5 kohm
xncasd vcas_diode vcas_diode vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* starve legs, 42.5 uA a unit: 24 units always on, span adds 1, 2, 4 and 8
xnbase drain_base nref vss vss sky130_fd_pr__nfet_01v8 w=204 l=1 nf=24 ad=59.16 as=59.16 pd=217.92 ps=234.92 $ gm/ID 9, l=1 table
xnbasesw mid vdd drain_base vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=13.92 as=13.92 pd=54.96 ps=62.96 $ matches the span switches' drop
xnspan0 drain_span0 nref vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
xnspan0sw mid span0 drain_span0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnspan1 drain_span1 nref vss vss sky130_fd_pr__nfet_01v8 w=17 l=1 nf=2 ad=4.93 as=4.93 pd=18.16 ps=35.16
xnspan1sw mid span1 drain_span1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnspan2 drain_span2 nref vss vss sky130_fd_pr__nfet_01v8 w=34 l=1 nf=4 ad=9.86 as=9.86 pd=36.32 ps=53.32
xnspan2sw mid span2 drain_span2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16
xnspan3 drain_span3 nref vss vss sky130_fd_pr__nfet_01v8 w=68 l=1 nf=8 ad=19.72 as=19.72 pd=72.64 ps=89.64
xnspan3sw mid span3 drain_span3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32
xncas tail vcas mid vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=40 ad=46.4 as=46.4 pd=183.2 ps=191.2 $ 10 uA/um at the top trim

* reset drive, a buffered copy of in
xppre1 pre_bar in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnpre1 pre_bar in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xppre2 pre pre_bar vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=7.16 ps=13.16 $ 0.15 pF of reset gates in about 100 ps
xnpre2 pre pre_bar vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ramp precharge and current steering
* The starve current never stops. It runs into the ramp from the rising edge of in until out rises, and
* into vdd through xnpark the rest of the cycle, so the legs and the cascode see nearly the same tail
* voltage all the time and nothing kicks nref by an amount that depends on the code.
xpin ramp in vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=13.92 as=13.92 pd=54.96 ps=62.96 $ ramp back at vdd well inside the low half
xnin ramp ramp_en tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=11.6 as=11.6 pd=45.8 ps=53.8
xnpark vdd park_en tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=11.6 as=11.6 pd=45.8 ps=53.8 $ same size as xnin, so tail does not move
xpoc out_copy drive vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnoc out_copy drive vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ramp_en = in and not out, park_en = not (in and ramp high)
* park_en falls one stage after ramp_en rises, and rises one stage before it falls, so the two paths
* overlap and tail never floats.
xpen1 en_mid pre_bar vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=7.16 ps=13.16
xpen2 ramp_en out_copy en_mid vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=7.16 ps=13.16
xnen1 ramp_en pre_bar vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnen2 ramp_en out_copy vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xppk1 park_en pre vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xppk2 park_en drive vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnpk1 park_en pre pk_mid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnpk2 pk_mid drive vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ramp pulled to vss once out is high, so the restoring inverter never rests near its threshold
xnfin1 ramp out_copy fin_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnfin2 fin_mid pre vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fixed ramp load
* The restoring inverter's delay grows as the 2/3 power of the ramp time, which bows the curve. More fixed
* load narrows the range of ramp slopes, and the slow bank switches below bend the other way.
xcfix ramp vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF

* restoring inverter and output driver
xprest rest ramp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrest rest ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdrv1 drive rest vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndrv1 drive rest vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdrv2 out drive vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=9.16
xndrv2 out drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switched bank
* A unit that is on has its bottom plate tied to vdd. An open plate floats during the ramp, so every plate
* is reset to vdd while in is low, and a code's delay does not depend on the codes before it.
xcb0 ramp bot0 vss dtc_bank1
xcb1 ramp bot1 vss dtc_bank2
xcb2 ramp bot2 vss dtc_bank4
xcb3 ramp bot3 vss dtc_bank8
xcb4 ramp bot4 vss dtc_bank16
xcb5 ramp bot5 vss dtc_bank32
xcb6 ramp bot6 vss dtc_bank64
xcb7 ramp bot7 vss dtc_bank128

* switches to vdd, 0.6 um a unit
* Each unit's plate lags the ramp by about 60 ps through its switch. The lag takes a share of the on units'
* charge that falls as the load grows, which offsets the restoring inverter's bow. Junctions are given per
* unit, so the bit weights stay binary.
xps0 bot0 gate0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xps1 bot1 gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=3.56 ps=3.56
xps2 bot2 gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=7.12 ps=7.12
xps3 bot3 gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=14.24 ps=14.24
xps4 bot4 gate4 vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=28.48 ps=28.48
xps5 bot5 gate5 vdd vdd sky130_fd_pr__pfet_01v8 w=19.2 l=0.15 ad=5.568 as=5.568 pd=56.96 ps=56.96
xps6 bot6 gate6 vdd vdd sky130_fd_pr__pfet_01v8 w=38.4 l=0.15 ad=11.136 as=11.136 pd=113.92 ps=113.92
xps7 bot7 gate7 vdd vdd sky130_fd_pr__pfet_01v8 w=76.8 l=0.15 ad=22.272 as=22.272 pd=227.84 ps=227.84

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
cw_ramp ramp vss 24f $ top-plate net across the 255-unit array
cw_tail tail vss 6f
cw_mid mid vss 4f
cw_nref nref vss 5f
cw_vcas vcas vss 3f
cw_pgate pgate vss 2f
cw_rest rest vss 1f
cw_drive drive vss 2f
cw_out out vss 2f
cw_enable ramp_en vss 3f
cw_park park_en vss 3f
cw_pre pre vss 10f $ reset line along the array
.ends

* one unit, 2 um x 2 um (9.2 fF)
* At 1 um the edge term (dw) moved a unit by -25 % and +31 % over the capacitor corners; at 2 um it adds
* -9 % and +9 % to the area term's -11 % and +12 %.
.subckt dtc_unit top bot vss
xc top bot sky130_fd_pr__cap_mim_m3_1 w=2 l=2
cw_bot bot vss 0.6f $ bottom plate to substrate
cw_route bot vss 0.2f $ bottom-plate strap to the bit's switch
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
xp gate code vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 pF of switch and reset gates in about 0.5 ns
xn gate code vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
