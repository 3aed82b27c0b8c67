* Behavioural charge pump with trim, tristate and preset

* Icp = (trim + 8) x 3.125 uA, cut off within 0.1 V of either rail. nbias is not used.
.subckt cp_behavioural up upb dn dnb trim0 trim1 trim2 trim3 cp_en preset vpre vctrl vc1 nbias vdd vss

* trim bits read as fractions of vdd
bcurrent current vss v = 3.125e-6 * (8
+ + 1 * (v(trim0, vss) / v(vdd, vss))
+ + 2 * (v(trim1, vss) / v(vdd, vss))
+ + 4 * (v(trim2, vss) / v(vdd, vss))
+ + 8 * (v(trim3, vss) / v(vdd, vss)))
+ * 0.5 * (1 + tanh((v(cp_en, vss) - 0.5 * v(vdd, vss)) / 0.05))

* up sources into vctrl, dn sinks
bpump vss vctrl i = v(current, vss) * (
+ 0.5 * (1 + tanh((v(up, vss) - 0.5 * v(vdd, vss)) / 0.05)) * 0.5 * (1 + tanh((v(vdd, vss) - 0.1 - v(vctrl, vss)) / 0.02))
+ - 0.5 * (1 + tanh((v(dn, vss) - 0.5 * v(vdd, vss)) / 0.05)) * 0.5 * (1 + tanh((v(vctrl, vss) - 0.1) / 0.02)))

* preset switches, 500 ohm each
bpreset_vctrl vpre vctrl i = 2e-3 * (v(vpre, vss) - v(vctrl, vss)) * 0.5 * (1 + tanh((v(preset, vss) - 0.5 * v(vdd, vss)) / 0.05))
bpreset_vc1 vpre vc1 i = 2e-3 * (v(vpre, vss) - v(vc1, vss)) * 0.5 * (1 + tanh((v(preset, vss) - 0.5 * v(vdd, vss)) / 0.05))

.ends cp_behavioural
