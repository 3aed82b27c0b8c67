* Behavioural tristate PFD with arbiter and window flag

* Each side is a master-slave flip-flop with D high, built from 30 ps integrators so that its edge
* follows the analog input with no time-step jitter. The reset comes about 150 ps after both sides
* are high.
.subckt pfd_behavioural ref fb en up upb dn dnb early inwin vdd vss

* Every integrator has 1 Gohm to vss for the operating point.

* input levels
bref_level ref_level vss v = 0.5 * (1 + tanh((v(ref, vss) - 0.5 * v(vdd, vss)) / 0.05))
bfb_level fb_level vss v = 0.5 * (1 + tanh((v(fb, vss) - 0.5 * v(vdd, vss)) / 0.05))

* reset, delayed by 200 ps RC, forced while en is low
breset_drive reset_drive vss v = 0.5 * (1 + tanh((v(up_state, vss) - 0.5) / 0.05))
+ * 0.5 * (1 + tanh((v(dn_state, vss) - 0.5) / 0.05))
rreset reset_drive reset_delayed 10k
creset reset_delayed vss 20f
breset reset vss v = 1 - (1 - 0.5 * (1 + tanh((v(reset_delayed, vss) - 0.5) / 0.05)))
+ * 0.5 * (1 + tanh((v(en, vss) - 0.5 * v(vdd, vss)) / 0.05))

* reference side: master open while ref is low, slave open while ref is high
bup_master vss up_master i = 3.3e-4 * ((1 - v(ref_level, vss)) * (1 - v(reset, vss)) * (1 - v(up_master, vss))
+ - v(reset, vss) * v(up_master, vss))
cup_master up_master vss 10f
rup_master up_master vss 1g
bup_state vss up_state i = 3.3e-4 * (v(ref_level, vss) * (1 - v(reset, vss)) * (v(up_master, vss) - v(up_state, vss))
+ - v(reset, vss) * v(up_state, vss))
cup_state up_state vss 10f
rup_state up_state vss 1g

* feedback side
bdn_master vss dn_master i = 3.3e-4 * ((1 - v(fb_level, vss)) * (1 - v(reset, vss)) * (1 - v(dn_master, vss))
+ - v(reset, vss) * v(dn_master, vss))
cdn_master dn_master vss 10f
rdn_master dn_master vss 1g
bdn_state vss dn_state i = 3.3e-4 * (v(fb_level, vss) * (1 - v(reset, vss)) * (v(dn_master, vss) - v(dn_state, vss))
+ - v(reset, vss) * v(dn_state, vss))
cdn_state dn_state vss 10f
rdn_state dn_state vss 1g

* outputs
bup up_drive vss v = v(vdd, vss) * 0.5 * (1 + tanh((v(up_state, vss) - 0.5) / 0.05))
rup up_drive up 1k
cup up vss 50f
bupb upb_drive vss v = v(vdd, vss) - v(up_drive, vss)
rupb upb_drive upb 1k
cupb upb vss 50f
bdn dn_drive vss v = v(vdd, vss) * 0.5 * (1 + tanh((v(dn_state, vss) - 0.5) / 0.05))
rdn dn_drive dn 1k
cdn dn vss 50f
bdnb dnb_drive vss v = v(vdd, vss) - v(dn_drive, vss)
rdnb dnb_drive dnb 1k
cdnb dnb vss 50f

* arbiter: set while only up is high, cleared while only dn is high
barbiter vss arbiter i = 3.3e-4 * (v(up_state, vss) * (1 - v(dn_state, vss)) * (1 - v(arbiter, vss))
+ - v(dn_state, vss) * (1 - v(up_state, vss)) * v(arbiter, vss))
carbiter arbiter vss 10f
rarbiter arbiter vss 1g

* window: time with exactly one side high, 1 V/ns, cleared while both are low and ref is low
bwindow vss window i = 1e-3 * (v(up_state, vss) * (1 - v(dn_state, vss)) + v(dn_state, vss) * (1 - v(up_state, vss)))
+ - 1e-3 * v(window, vss) * (1 - v(up_state, vss)) * (1 - v(dn_state, vss)) * (1 - v(ref_level, vss))
cwindow window vss 1p
rwindow window vss 1g

* both held by latches open during the reset pulse
bearly_hold vss early_hold i = 3.3e-4 * v(reset, vss) * (v(arbiter, vss) - v(early_hold, vss))
cearly_hold early_hold vss 10f
rearly_hold early_hold vss 1g
binwin_hold vss inwin_hold i = 3.3e-4 * v(reset, vss) * (v(window, vss) - v(inwin_hold, vss))
cinwin_hold inwin_hold vss 10f
rinwin_hold inwin_hold vss 1g
bearly early_drive vss v = v(vdd, vss) * 0.5 * (1 + tanh((v(early_hold, vss) - 0.5) / 0.05))
rearly early_drive early 1k
cearly early vss 50f
binwin inwin_drive vss v = v(vdd, vss) * 0.5 * (1 + tanh((0.15 - v(inwin_hold, vss)) / 0.01))
rinwin inwin_drive inwin 1k
cinwin inwin vss 50f

.ends pfd_behavioural
