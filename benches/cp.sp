cadfrac charge pump, loop filter and bias
* Copy a holds vctrl and vc1 with sources, copy b ramps its own supply and runs the preset.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/cp.spice
.include ../spice/loop_filter.spice
.include ../spice/bias.spice

.param trim=8 level=45 enable=1 powered=0

* supplies
vdig vdig 0 {vdd}
vdd_a vdd_a 0 {vdd}
vbias_a vbias_a 0 {vdd}
vdd_b vdd_b 0 pwl(0 0 100n {vdd * powered})

* PFD stand-ins: kit buffers where the flops' Q pins would be, and kit inverters for the complements
vup up_src 0 pwl(0 0 25n 0 25.1n {vdd} 29.1n {vdd} 29.2n 0 65n 0 65.1n {vdd} 69.1n {vdd} 69.2n 0)
vdn dn_src 0 pwl(0 0 25n 0 25.1n {vdd} 29.1n {vdd} 29.2n 0 105n 0 105.1n {vdd} 109.1n {vdd} 109.2n 0)
rup up_src up_in 50
rdn dn_src dn_in 50
xbup up_in 0 0 vdig vdig up_a sky130_fd_sc_hd__buf_2
xbdn dn_in 0 0 vdig vdig dn_a sky130_fd_sc_hd__buf_2
xiup up_a 0 0 vdig vdig upb_a sky130_fd_sc_hd__inv_1
xidn dn_a 0 0 vdig vdig dnb_a sky130_fd_sc_hd__inv_1

* control words of copy a
vtrim0 trim0_src 0 {vdd * (trim - 2 * floor(trim / 2))}
vtrim1 trim1_src 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
vtrim2 trim2_src 0 {vdd * (floor(trim / 4) - 2 * floor(trim / 8))}
vtrim3 trim3_src 0 {vdd * floor(trim / 8)}
ven en_src 0 {vdd * enable}
rtrim0 trim0_src trim0_in 50
rtrim1 trim1_src trim1_in 50
rtrim2 trim2_src trim2_in 50
rtrim3 trim3_src trim3_in 50
ren en_src en_in 50
xbtrim0 trim0_in 0 0 vdig vdig trim0_a sky130_fd_sc_hd__buf_2
xbtrim1 trim1_in 0 0 vdig vdig trim1_a sky130_fd_sc_hd__buf_2
xbtrim2 trim2_in 0 0 vdig vdig trim2_a sky130_fd_sc_hd__buf_2
xbtrim3 trim3_in 0 0 vdig vdig trim3_a sky130_fd_sc_hd__buf_2
xben en_in 0 0 vdig vdig en_a sky130_fd_sc_hd__buf_2
xbquiet 0 0 0 vdig vdig quiet sky130_fd_sc_hd__buf_2
xiquiet quiet 0 0 vdig vdig quietb sky130_fd_sc_hd__inv_1

* copy a: held control voltage
* The 10 ohm resistors damp trapezoidal ringing of the holding currents and move vctrl by under 1 mV.
vhold hold_a 0 {level / 100 * vdd}
vhold1 hold1_a 0 {level / 100 * vdd}
rhold hold_a vctrl_a 10
rhold1 hold1_a vc1_a 10
xcp_a up_a upb_a dn_a dnb_a trim0_a trim1_a trim2_a trim3_a en_a quiet vpre_a vctrl_a vc1_a nbias_a vdd_a 0 cp
xf_a vctrl_a vc1_a 0 loop_filter
xbias_a quiet quiet quiet quiet quiet quiet vpre_a nbias_a vbias_a 0 bias

* copy b: preset through the ladder, pump tristated
vpre pre_src 0 pwl(0 0 1.5u 0 1.5001u {vdd} 2.3u {vdd} 2.3001u 0 2.8u 0 2.8001u {vdd} 3.6u {vdd} 3.6001u 0
+ 4.0u 0 4.0001u {vdd} 4.8u {vdd} 4.8001u 0)
vladder ladder_src 0 pwl(0 0 1u 0 1.0001u {vdd})
vtap03 tap03_src 0 pwl(0 {vdd} 2.4u {vdd} 2.4001u 0 3.7u 0 3.7001u {vdd})
vtap4 tap4_src 0 pwl(0 {vdd} 2.4u {vdd} 2.4001u 0)
rpre pre_src pre_in 50
rladder ladder_src ladder_in 50
rtap03 tap03_src tap03_in 50
rtap4 tap4_src tap4_in 50
xbpre pre_in 0 0 vdig vdig preset_b sky130_fd_sc_hd__buf_2
xbladder ladder_in 0 0 vdig vdig ladder_b sky130_fd_sc_hd__buf_2
xbtap03 tap03_in 0 0 vdig vdig tap03_b sky130_fd_sc_hd__buf_2
xbtap4 tap4_in 0 0 vdig vdig tap4_b sky130_fd_sc_hd__buf_2
xcp_b quiet quietb quiet quietb quiet quiet quiet quiet quiet preset_b vpre_b vctrl_b vc1_b nbias_b vdd_b 0 cp
xf_b vctrl_b vc1_b 0 loop_filter
xbias_b ladder_b tap03_b tap03_b tap03_b tap03_b tap4_b vpre_b nbias_b vdd_b 0 bias

.control
set wr_singlescale
set wr_vecnames

alterparam powered=1
reset
tran 1n 4.9u 0 4n
wrdata preset.txt v(vdd_b) v(nbias_b) v(preset_b) v(ladder_b) v(vpre_b) v(vctrl_b) v(vc1_b)

alterparam powered=0
foreach level 20 45 70
  foreach trim 0 8 15
    alterparam level=$level
    alterparam trim=$trim
    reset
    tran 10p 120n 0 100p
    wrdata pump_{$trim}_{$level}.txt i(vhold) i(vdd_a) i(vbias_a) v(vctrl_a)
  end
end

alterparam enable=0
alterparam trim=8
alterparam level=45
reset
tran 10p 120n 0 100p
wrdata tristate.txt i(vhold) i(vdd_a) i(vbias_a) v(vctrl_a)
.endc
.end
