* Behavioural reference buffer

.subckt refbuf_behavioural ref_in ref_clk vdd vss
bout out_drive vss v = v(vdd, vss) * 0.5 * (1 + tanh((v(ref_in, vss) - 0.5 * v(vdd, vss)) / 0.05))
rout out_drive ref_clk 1k
cout ref_clk vss 50f
.ends refbuf_behavioural
