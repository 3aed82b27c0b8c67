* Behavioural DTC: a ramp from the rising input against a threshold set by the code

* The delay is 100 ps plus code x lsb. The ramp runs at 1 V/ns, so the threshold moves 1 mV a
* picosecond of delay. span is not modelled: lsb stands for the calibrated step.
.subckt dtc_behavioural in code0 code1 code2 code3 code4 code5 code6 code7 span0 span1 span2 out
+ vdd vss lsb=7p

* code and threshold; the kit buffers give full levels, so bits are read as fractions of vdd
bthreshold threshold vss v = 0.1 + {lsb} * 1e9 * (
+ 1 * (v(code0, vss) / v(vdd, vss))
+ + 2 * (v(code1, vss) / v(vdd, vss))
+ + 4 * (v(code2, vss) / v(vdd, vss))
+ + 8 * (v(code3, vss) / v(vdd, vss))
+ + 16 * (v(code4, vss) / v(vdd, vss))
+ + 32 * (v(code5, vss) / v(vdd, vss))
+ + 64 * (v(code6, vss) / v(vdd, vss))
+ + 128 * (v(code7, vss) / v(vdd, vss)))

* ramp, 1 mA into 1 pF while the input is high and below 4 V, reset through 100 ohm while it is low
bramp vss ramp i = 1e-3 * 0.5 * (1 + tanh((v(in, vss) - 0.5 * v(vdd, vss)) / 0.05))
+ * 0.5 * (1 + tanh((4 - v(ramp, vss)) / 0.1))
+ - 0.01 * v(ramp, vss) * 0.5 * (1 - tanh((v(in, vss) - 0.5 * v(vdd, vss)) / 0.05))
cramp ramp vss 1p
rramp ramp vss 1g

* output
bout out_drive vss v = v(vdd, vss) * 0.5 * (1 + tanh((v(ramp, vss) - v(threshold, vss)) / 0.03))
rout out_drive out 1k
cout out vss 50f
.ends dtc_behavioural
