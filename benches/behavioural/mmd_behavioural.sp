* Behavioural MMD: an analog master-slave counter with no digital events

* XSPICE gates here would set breakpoints at every VCO edge and double the run time, so the count
* is held on integrator nodes: the master takes the next count while clk is low and the slave
* copies it while clk is high. The word is taken in the first clock period of each division, and fb
* is the clock's high half period after the last count, so its rising edge is the clock's own.
.subckt mmd_behavioural clk p0 p1 p2 p3 ext div_en fb div_toggle vdd vss

* input levels, 0 to 1
bclk_level clk_level vss v = 0.5 * (1 + tanh((v(clk, vss) - 0.5 * v(vdd, vss)) / 0.05))
ben_level en_level vss v = 0.5 * (1 + tanh((v(div_en, vss) - 0.5 * v(vdd, vss)) / 0.05))
* ratio of the word on the pins, bits read as fractions of vdd
bpins pins vss v = (v(ext, vss) / v(vdd, vss)) * (8
+ + 4 * (v(p2, vss) / v(vdd, vss))
+ + 2 * (v(p1, vss) / v(vdd, vss))
+ + (v(p0, vss) / v(vdd, vss)))
+ + (1 - v(ext, vss) / v(vdd, vss)) * (16
+ + 8 * (v(p3, vss) / v(vdd, vss))
+ + 4 * (v(p2, vss) / v(vdd, vss))
+ + 2 * (v(p1, vss) / v(vdd, vss))
+ + (v(p0, vss) / v(vdd, vss)))

* word, followed while the count is 0 or the divider is stopped; 100 ps time constant
bword vss word i = 0.01 * (v(pins, vss) - v(word, vss))
+ * (1 - (0.5 - 0.5 * tanh((0.5 - v(count, vss)) / 0.05)) * v(en_level, vss))
cword word vss 1p
rword word vss 1g

* master: next count, wrapping to 0 after word - 1; parked at 1 while stopped
* Count and master settle with 150 ps time constants, slow enough to add few time steps at each
* VCO edge and fast enough to settle in half a period.
bnext vss next i = 0.0067 * (1 - v(clk_level, vss)) * (v(en_level, vss) * (v(count, vss) + 1
+ - v(word, vss) * (0.5 + 0.5 * tanh((v(count, vss) + 1.5 - v(word, vss)) / 0.05)))
+ + 1 - v(en_level, vss) - v(next, vss))
cnext next vss 1p
rnext next vss 1g

* slave: the count
bcount vss count i = 0.0067 * v(clk_level, vss) * (v(next, vss) - v(count, vss))
+ + 0.01 * (1 - v(en_level, vss)) * (1 - v(count, vss))
ccount count vss 1p
rcount count vss 1g

* last count, held while clk is high
blast vss last i = 0.05 * (1 - v(clk_level, vss))
+ * (0.5 + 0.5 * tanh((v(count, vss) + 1.5 - v(word, vss)) / 0.05) - v(last, vss))
clast last vss 1p
rlast last vss 1g

* fb
bfb fb_drive vss v = v(vdd, vss) * v(en_level, vss) * v(clk_level, vss)
+ * 0.5 * (1 + tanh((v(last, vss) - 0.5) / 0.05))
rfb fb_drive fb 1k
cfb fb vss 50f

* toggle, a master-slave pair clocked by fb
btoggle_next vss toggle_next i = 0.01 * (1 - v(fb_drive, vss) / v(vdd, vss))
+ * (1 - v(toggle, vss) - v(toggle_next, vss))
ctoggle_next toggle_next vss 1p
rtoggle_next toggle_next vss 1g
btoggle vss toggle i = 0.01 * v(fb_drive, vss) / v(vdd, vss) * (v(toggle_next, vss) - v(toggle, vss))
ctoggle toggle vss 1p
rtoggle toggle vss 1g
bdiv_toggle div_toggle_drive vss v = v(vdd, vss) * 0.5 * (1 + tanh((v(toggle, vss) - 0.5) / 0.05))
rdiv_toggle div_toggle_drive div_toggle 1k
cdiv_toggle div_toggle vss 20f

.ends mmd_behavioural
