* cadfrac DTC static delay on the drawn block: 14 codes about the carries at span trim 0

* For a run by hand from benches/ (signoff supplies models and the DTC itself)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/dtc.spice
.param vdd=1.8

* The bias generator and the reference buffer are not part of this configuration, so the deck reads
* their schematics itself.
.include $ROOT/spice/bias.spice
.include $ROOT/spice/refbuf.spice

.option trtol=1 reltol=5e-4 klu

vsupply vdd vss {vdd}
vground vss 0 0

* bias generator, ladder off
xbias vss vss vss vss vss vss vpre nbias vdd vss bias

* reference at 50 MHz through 50 ohm, in rises every 20 ns from 20 ns
vref ref_src vss pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rref ref_src ref_in 50
xref ref_in in vdd vss refbuf
xclock in vss vss vdd vdd clk_logic sky130_fd_sc_hd__inv_2

* code words
* Each code holds for two cycles. The second gives the static curve, and its difference from the first
* shows what a change of code leaves behind. The first code starts at cycle 4, after the bias has settled.
* Every bit changes 0.3 ns after in falls. Codes in order: 0 1 15 16 31 32 63 64 127 128 191 192 254 255
vcode0 code0_src vss pwl(0 0 110.3n 0 110.4n {vdd} 190.3n {vdd} 190.4n 0 230.3n 0 230.4n {vdd} 270.3n {vdd}
+ 270.4n 0 310.3n 0 310.4n {vdd} 350.3n {vdd} 350.4n 0 390.3n 0 390.4n {vdd} 430.3n {vdd} 430.4n 0 470.3n 0
+ 470.4n {vdd} 510.3n {vdd} 510.4n 0 590.3n 0 590.4n {vdd})
rcode0 code0_src code0 50
vcode1 code1_src vss pwl(0 0 150.3n 0 150.4n {vdd} 190.3n {vdd} 190.4n 0 230.3n 0 230.4n {vdd} 270.3n {vdd}
+ 270.4n 0 310.3n 0 310.4n {vdd} 350.3n {vdd} 350.4n 0 390.3n 0 390.4n {vdd} 430.3n {vdd} 430.4n 0 470.3n 0
+ 470.4n {vdd} 510.3n {vdd} 510.4n 0 550.3n 0 550.4n {vdd})
rcode1 code1_src code1 50
vcode2 code2_src vss pwl(0 0 150.3n 0 150.4n {vdd} 190.3n {vdd} 190.4n 0 230.3n 0 230.4n {vdd} 270.3n {vdd}
+ 270.4n 0 310.3n 0 310.4n {vdd} 350.3n {vdd} 350.4n 0 390.3n 0 390.4n {vdd} 430.3n {vdd} 430.4n 0 470.3n 0
+ 470.4n {vdd} 510.3n {vdd} 510.4n 0 550.3n 0 550.4n {vdd})
rcode2 code2_src code2 50
vcode3 code3_src vss pwl(0 0 150.3n 0 150.4n {vdd} 190.3n {vdd} 190.4n 0 230.3n 0 230.4n {vdd} 270.3n {vdd}
+ 270.4n 0 310.3n 0 310.4n {vdd} 350.3n {vdd} 350.4n 0 390.3n 0 390.4n {vdd} 430.3n {vdd} 430.4n 0 470.3n 0
+ 470.4n {vdd} 510.3n {vdd} 510.4n 0 550.3n 0 550.4n {vdd})
rcode3 code3_src code3 50
vcode4 code4_src vss pwl(0 0 190.3n 0 190.4n {vdd} 270.3n {vdd} 270.4n 0 310.3n 0 310.4n {vdd} 350.3n {vdd}
+ 350.4n 0 390.3n 0 390.4n {vdd} 430.3n {vdd} 430.4n 0 470.3n 0 470.4n {vdd} 510.3n {vdd} 510.4n 0 550.3n 0
+ 550.4n {vdd})
rcode4 code4_src code4 50
vcode5 code5_src vss pwl(0 0 270.3n 0 270.4n {vdd} 350.3n {vdd} 350.4n 0 390.3n 0 390.4n {vdd} 430.3n {vdd}
+ 430.4n 0 470.3n 0 470.4n {vdd} 510.3n {vdd} 510.4n 0 550.3n 0 550.4n {vdd})
rcode5 code5_src code5 50
vcode6 code6_src vss pwl(0 0 350.3n 0 350.4n {vdd} 430.3n {vdd} 430.4n 0 510.3n 0 510.4n {vdd})
rcode6 code6_src code6 50
vcode7 code7_src vss pwl(0 0 430.3n 0 430.4n {vdd})
rcode7 code7_src code7 50
vspan span_src vss 0
rspan0 span_src span0 50
rspan1 span_src span1 50
rspan2 span_src span2 50
rspan3 span_src span3 50

xdut in code0 code1 code2 code3 code4 code5 code6 code7 span0 span1 span2 span3 out nbias vdd vss dtc
xflop out vdd vdd vss vss vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1

.save v(in) v(out) v(xdut.pre) v(xdut.ramp_en) v(xdut.park_en)
.control
set wr_singlescale
tran 1n 630n
let half = @vsupply[dc] / 2
meas tran delay0 trig v(in) val=half rise=5 targ v(out) val=half rise=5
meas tran delay1 trig v(in) val=half rise=7 targ v(out) val=half rise=7
meas tran delay15 trig v(in) val=half rise=9 targ v(out) val=half rise=9
meas tran delay16 trig v(in) val=half rise=11 targ v(out) val=half rise=11
meas tran delay31 trig v(in) val=half rise=13 targ v(out) val=half rise=13
meas tran delay32 trig v(in) val=half rise=15 targ v(out) val=half rise=15
meas tran delay63 trig v(in) val=half rise=17 targ v(out) val=half rise=17
meas tran delay64 trig v(in) val=half rise=19 targ v(out) val=half rise=19
meas tran delay127 trig v(in) val=half rise=21 targ v(out) val=half rise=21
meas tran delay128 trig v(in) val=half rise=23 targ v(out) val=half rise=23
meas tran delay191 trig v(in) val=half rise=25 targ v(out) val=half rise=25
meas tran delay192 trig v(in) val=half rise=27 targ v(out) val=half rise=27
meas tran delay254 trig v(in) val=half rise=29 targ v(out) val=half rise=29
meas tran delay255 trig v(in) val=half rise=31 targ v(out) val=half rise=31

* the first cycle after each change of code
meas tran first0 trig v(in) val=half rise=4 targ v(out) val=half rise=4
meas tran first1 trig v(in) val=half rise=6 targ v(out) val=half rise=6
meas tran first15 trig v(in) val=half rise=8 targ v(out) val=half rise=8
meas tran first16 trig v(in) val=half rise=10 targ v(out) val=half rise=10
meas tran first31 trig v(in) val=half rise=12 targ v(out) val=half rise=12
meas tran first32 trig v(in) val=half rise=14 targ v(out) val=half rise=14
meas tran first63 trig v(in) val=half rise=16 targ v(out) val=half rise=16
meas tran first64 trig v(in) val=half rise=18 targ v(out) val=half rise=18
meas tran first127 trig v(in) val=half rise=20 targ v(out) val=half rise=20
meas tran first128 trig v(in) val=half rise=22 targ v(out) val=half rise=22
meas tran first191 trig v(in) val=half rise=24 targ v(out) val=half rise=24
meas tran first192 trig v(in) val=half rise=26 targ v(out) val=half rise=26
meas tran first254 trig v(in) val=half rise=28 targ v(out) val=half rise=28
meas tran first255 trig v(in) val=half rise=30 targ v(out) val=half rise=30

* reset and steering edges in the code-0 cycle, whose in edge comes just after 100 ns
meas tran pre_rise trig v(in) val=half rise=5 targ v(xdut.pre) val=half td=100n rise=1
meas tran ramp_en_rise trig v(in) val=half rise=5 targ v(xdut.ramp_en) val=half td=100n rise=1
meas tran park_en_fall trig v(in) val=half rise=5 targ v(xdut.park_en) val=half td=100n fall=1

* INL against the line through codes 0 and 255
compose codes values 0 1 15 16 31 32 63 64 127 128 191 192 254 255
compose delays values $&delay0 $&delay1 $&delay15 $&delay16 $&delay31 $&delay32 $&delay63 $&delay64 $&delay127 $&delay128 $&delay191 $&delay192 $&delay254 $&delay255
let lsb = (delays[13] - delays[0]) / 255
let inl = (delays - delays[0] - lsb * codes) * 1e12
let peak = vecmax(abs(inl))
compose firsts values $&first0 $&first1 $&first15 $&first16 $&first31 $&first32 $&first63 $&first64 $&first127 $&first128 $&first191 $&first192 $&first254 $&first255
let change = vecmax(abs(firsts - delays)) * 1e12
let range = (delays[13] - delays[0]) * 1e9
let lsb_ps = lsb * 1e12
let code0 = delays[0] * 1e9
let code255 = delays[13] * 1e9
let pre_ns = pre_rise * 1e9
let ramp_en_ns = ramp_en_rise * 1e9
let park_en_ns = park_en_fall * 1e9
echo "range_ns = $&range"
echo "delay_code0_ns = $&code0"
echo "delay_code255_ns = $&code255"
echo "lsb_ps = $&lsb_ps"
echo "inl_ps = $&peak"
echo "code_change_ps = $&change"
let inl0 = inl[0]
echo "inl_code0_ps = $&inl0"
let inl1 = inl[1]
echo "inl_code1_ps = $&inl1"
let inl15 = inl[2]
echo "inl_code15_ps = $&inl15"
let inl16 = inl[3]
echo "inl_code16_ps = $&inl16"
let inl31 = inl[4]
echo "inl_code31_ps = $&inl31"
let inl32 = inl[5]
echo "inl_code32_ps = $&inl32"
let inl63 = inl[6]
echo "inl_code63_ps = $&inl63"
let inl64 = inl[7]
echo "inl_code64_ps = $&inl64"
let inl127 = inl[8]
echo "inl_code127_ps = $&inl127"
let inl128 = inl[9]
echo "inl_code128_ps = $&inl128"
let inl191 = inl[10]
echo "inl_code191_ps = $&inl191"
let inl192 = inl[11]
echo "inl_code192_ps = $&inl192"
let inl254 = inl[12]
echo "inl_code254_ps = $&inl254"
let inl255 = inl[13]
echo "inl_code255_ps = $&inl255"
echo "pre_rise_ns = $&pre_ns"
echo "ramp_en_rise_ns = $&ramp_en_ns"
echo "park_en_fall_ns = $&park_en_ns"
.endc
.end
