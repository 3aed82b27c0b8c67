* cadfrac DTC range on the drawn block: codes 0 and 255 at span trim 0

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

* reference at 50 MHz through 50 ohm; in rises at 20 ns and every 20 ns after
vref ref_src vss pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rref ref_src ref_in 50
xref ref_in in vdd vss refbuf
xclock in vss vss vdd vdd clk_logic sky130_fd_sc_hd__inv_2

* code 0 at 40 and 80 ns, 255 at 60 and 100 ns, each set 0.3 ns after in falls; span trim 0
vcode code_src vss pwl(0 0 50.3n 0 50.4n {vdd} 70.3n {vdd} 70.4n 0 90.3n 0 90.4n {vdd})
rcode0 code_src code0 50
rcode1 code_src code1 50
rcode2 code_src code2 50
rcode3 code_src code3 50
rcode4 code_src code4 50
rcode5 code_src code5 50
rcode6 code_src code6 50
rcode7 code_src code7 50
vspan span_src vss 0
rspan0 span_src span0 50
rspan1 span_src span1 50
rspan2 span_src span2 50
rspan3 span_src span3 50

xdut in code0 code1 code2 code3 code4 code5 code6 code7 span0 span1 span2 span3 out nbias vdd vss dtc
xflop out vdd vdd vss vss vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1

.save v(in) v(out)
.control
set wr_singlescale
tran 1n 108n
let half = @vsupply[dc] / 2
meas tran low_first trig v(in) val=half rise=2 targ v(out) val=half rise=2
meas tran high_first trig v(in) val=half rise=3 targ v(out) val=half rise=3
meas tran low_second trig v(in) val=half rise=4 targ v(out) val=half rise=4
meas tran high_second trig v(in) val=half rise=5 targ v(out) val=half rise=5
let range = (high_first - low_first + high_second - low_second) / 2 * 1e9
let code0 = low_second * 1e9
let code255 = high_second * 1e9
echo "range_ns = $&range"
echo "delay_code0_ns = $&code0"
echo "delay_code255_ns = $&code255"
.endc
.end
