* Behavioural loop filter: ideal R1, C1 and C2

.subckt loop_filter_behavioural vctrl vc1 vss
r1 vctrl vc1 11.5k
c1 vc1 vss 60p
c2 vctrl vss 2.4p
.ends loop_filter_behavioural
