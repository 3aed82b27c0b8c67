* Behavioural VCO: phase integrator with eight sine phases

* f = fcentre + fband (band - 3.5) + kvco (vctrl - 0.45 vdd), about -200 MHz/V around 742 MHz.
* The phase node counts cycles: 1 nF charged by f x 1 nA.
.subckt vco_behavioural vctrl band0 band1 band2 vco_en ph0 ph0b ph1 ph1b ph2 ph2b ph3 ph3b vdd vss
+ fcentre=742meg fband=30meg kvco=-200meg fmin=100meg

* frequency
bfrequency frequency vss v = 0.5 * (1 + tanh((v(vco_en, vss) - 0.5 * v(vdd, vss)) / 0.05))
+ * max({fmin}, {fcentre} + {fband} * (v(band0, vss) / v(vdd, vss) + 2 * v(band1, vss) / v(vdd, vss)
+ + 4 * v(band2, vss) / v(vdd, vss) - 3.5) + {kvco} * (v(vctrl, vss) - 0.45 * v(vdd, vss))) * 1e-9

* phase in cycles
bphase vss phase i = v(frequency, vss)
cphase phase vss 1n
* DC path for the operating point, 1 s time constant
rphase phase vss 1g

* outputs, a quarter of the supply either side of mid-rail
bph0 ph0 vss v = 0.5 * v(vdd, vss) * (1 + 0.5 * sin(6.283185307179586 * v(phase, vss)))
bph0b ph0b vss v = 0.5 * v(vdd, vss) * (1 - 0.5 * sin(6.283185307179586 * v(phase, vss)))
bph1 ph1 vss v = 0.5 * v(vdd, vss) * (1 + 0.5 * sin(6.283185307179586 * (v(phase, vss) - 0.125)))
bph1b ph1b vss v = 0.5 * v(vdd, vss) * (1 - 0.5 * sin(6.283185307179586 * (v(phase, vss) - 0.125)))
bph2 ph2 vss v = 0.5 * v(vdd, vss) * (1 + 0.5 * sin(6.283185307179586 * (v(phase, vss) - 0.25)))
bph2b ph2b vss v = 0.5 * v(vdd, vss) * (1 - 0.5 * sin(6.283185307179586 * (v(phase, vss) - 0.25)))
bph3 ph3 vss v = 0.5 * v(vdd, vss) * (1 + 0.5 * sin(6.283185307179586 * (v(phase, vss) - 0.375)))
bph3b ph3b vss v = 0.5 * v(vdd, vss) * (1 - 0.5 * sin(6.283185307179586 * (v(phase, vss) - 0.375)))

.ends vco_behavioural
