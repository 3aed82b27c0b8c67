cadfrac charge pump, loop filter and bias

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/cp.spice
.include ../spice/loop_filter.spice
.include ../spice/bias.spice

.param trim=8 level=45 pulsed=1

* supplies
vdig vdig 0 {vdd}
vdd_cp vdd_cp 0 {vdd}
vdd_bias vdd_bias 0 {vdd}

* detector stand-ins
* Lock-like pulses, 250 ps wide at half swing, every 20 ns from 5 ns, on up and dn together.
* vupheld and vdnheld hold an input high for the operating points.
vupheld up_held 0 0
vdnheld dn_held 0 0
vup up_src up_held pulse(0 {vdd * pulsed} 4.95n 100p 100p 150p 20n)
vdn dn_src dn_held pulse(0 {vdd * pulsed} 4.95n 100p 100p 150p 20n)
rup up_src up_in 50
rdn dn_src dn_in 50
xbup up_in 0 0 vdig vdig up sky130_fd_sc_hd__buf_2
xbdn dn_in 0 0 vdig vdig dn sky130_fd_sc_hd__buf_2
xiup up 0 0 vdig vdig upb sky130_fd_sc_hd__inv_1
xidn dn 0 0 vdig vdig dnb sky130_fd_sc_hd__inv_1

* control words
* The trim code and the control level are voltages, so that the operating points and pulse runs can step
* them with alter.
vcode code 0 {trim}
vlevel level 0 {level}
btrim0 trim0_src 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((floor(v(code) + 0.5)) / 2))
btrim1 trim1_src 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 2) - 2 * floor((floor(v(code) + 0.5)) / 4))
btrim2 trim2_src 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 4) - 2 * floor((floor(v(code) + 0.5)) / 8))
btrim3 trim3_src 0 v = {vdd} * floor((floor(v(code) + 0.5)) / 8)
ven en_src 0 {vdd}
rtrim0 trim0_src trim0_in 50
rtrim1 trim1_src trim1_in 50
rtrim2 trim2_src trim2_in 50
rtrim3 trim3_src trim3_in 50
ren en_src en_in 50
xbtrim0 trim0_in 0 0 vdig vdig trim0 sky130_fd_sc_hd__buf_2
xbtrim1 trim1_in 0 0 vdig vdig trim1 sky130_fd_sc_hd__buf_2
xbtrim2 trim2_in 0 0 vdig vdig trim2 sky130_fd_sc_hd__buf_2
xbtrim3 trim3_in 0 0 vdig vdig trim3 sky130_fd_sc_hd__buf_2
xben en_in 0 0 vdig vdig cp_en sky130_fd_sc_hd__buf_2

* preset and ladder held off
vpre pre_src 0 0
vladder ladder_src 0 0
vtap03 tap03_src 0 0
vtap4 tap4_src 0 0
rpre pre_src pre_in 50
rladder ladder_src ladder_in 50
rtap03 tap03_src tap03_in 50
rtap4 tap4_src tap4_in 50
xbpre pre_in 0 0 vdig vdig preset sky130_fd_sc_hd__buf_2
xbladder ladder_in 0 0 vdig vdig ladder_en sky130_fd_sc_hd__buf_2
xbtap03 tap03_in 0 0 vdig vdig tap03 sky130_fd_sc_hd__buf_2
xbtap4 tap4_in 0 0 vdig vdig tap4 sky130_fd_sc_hd__buf_2

* held control voltage
* The 10 ohm resistors damp trapezoidal ringing of the holding currents and move vctrl by under 1 mV.
bhold hold_src 0 v = v(level) / 100 * {vdd}
vhold hold hold_src 0
vhold1 hold1 hold_src 0
rhold hold vctrl 10
rhold1 hold1 vc1 10

xcp up upb dn dnb trim0 trim1 trim2 trim3 cp_en preset vpre vctrl vc1 nbias vdd_cp 0 cp
xfilter vctrl vc1 0 vdig 0 loop_filter
xbias ladder_en tap03 tap03 tap03 tap03 tap4 vpre nbias vdd_bias 0 bias

.control
set wr_singlescale
set wr_vecnames

* operating points: up, dn and both held at trims 0, 8 and 15, in the middle of the window and at its ends
* Sources are stepped with alter, which needs no reset between points.
alterparam pulsed=0
reset
op
set high = "$&v(vdig)"
echo "kind trim level ivctrl ivc1 isupply ibias" > points.txt
echo "idle 8 45 $&i(vhold) $&i(vhold1) $&i(vdd_cp) $&i(vdd_bias)" >> points.txt
foreach level 45 20 70
  alter vlevel dc = $level
  foreach trim 0 8 15
    alter vcode dc = $trim
    alter vupheld dc = $high
    alter vdnheld dc = 0
    op
    echo "up $trim $level $&i(vhold) $&i(vhold1) $&i(vdd_cp) $&i(vdd_bias)" >> points.txt
    alter vupheld dc = 0
    alter vdnheld dc = $high
    op
    echo "dn $trim $level $&i(vhold) $&i(vhold1) $&i(vdd_cp) $&i(vdd_bias)" >> points.txt
    alter vupheld dc = $high
    alter vdnheld dc = $high
    op
    echo "both $trim $level $&i(vhold) $&i(vhold1) $&i(vdd_cp) $&i(vdd_bias)" >> points.txt
  end
end

* leakage onto the filter with the pump tristated, at both ends of the window
alter vupheld dc = 0
alter vdnheld dc = 0
alter vcode dc = 8
alter ven dc = 0
foreach level 20 70
  alter vlevel dc = $level
  op
  echo "off 8 $level $&i(vhold) $&i(vhold1) $&i(vdd_cp) $&i(vdd_bias)" >> points.txt
end

* lock-like pulses at both ends and the middle of the window, trims 0, 8 and 15
* The measured cycle ends at 40 ns. A run stopped there took another last step and moved one offset at tt
* in its fourth digit, so each run goes on to 40.1 ns, and its steps up to 40 ns are those of a longer run.
* The runs step their sources with alter in place of a reset, which gives the same waveforms without
* loading the circuit again.
alterparam pulsed=1
reset
foreach level 20 45 70
  foreach trim 0 8 15
    alter vlevel dc = $level
    alter vcode dc = $trim
    tran 10p 40.1n 0 20p
    wrdata pump_{$trim}_{$level}.txt i(vhold) i(vhold1) v(vdd_cp)
  end
end
.endc
.end
