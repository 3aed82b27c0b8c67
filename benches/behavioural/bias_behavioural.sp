* Behavioural bias: vpre from the ladder tap, nbias fixed

.subckt bias_behavioural ladder_en vtap0 vtap1 vtap2 vtap3 vtap4 vpre nbias vdd vss
* tap bits read as fractions of vdd
btap tap vss v = v(vdd, vss) * (0.2 + 0.5 / 31 * (
+ 1 * (v(vtap0, vss) / v(vdd, vss))
+ + 2 * (v(vtap1, vss) / v(vdd, vss))
+ + 4 * (v(vtap2, vss) / v(vdd, vss))
+ + 8 * (v(vtap3, vss) / v(vdd, vss))
+ + 16 * (v(vtap4, vss) / v(vdd, vss))))
+ * 0.5 * (1 + tanh((v(ladder_en, vss) - 0.5 * v(vdd, vss)) / 0.05))
* tap resistance of the ladder
rtap tap vpre 500
bnbias nbias_drive vss v = 0.6
rnbias nbias_drive nbias 10k
.ends bias_behavioural
