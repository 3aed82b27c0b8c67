* Behavioural differential-to-CMOS buffer

* No output RC here: the MMD takes fb from this clock through its own RC, and an RC on every
* VCO edge would cost a quarter of the run's time steps.
.subckt divbuf_behavioural in inb en out vdd vss
bout out vss v = v(vdd, vss) * 0.5 * (1 + tanh((v(in, vss) - v(inb, vss)) / 0.05))
+ * 0.5 * (1 + tanh((v(en, vss) - 0.5 * v(vdd, vss)) / 0.05))
.ends divbuf_behavioural
