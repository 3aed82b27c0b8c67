pulse into an rc
v1 a 0 pulse(0 1.8 1n 100p 100p 2n 5n)
r1 a b 1k
c1 b 0 1p
.tran 100p 12n 0 100p
.control
run
set wr_singlescale
set wr_vecnames
wrdata wrdata_rc.txt v(a) v(b)
.endc
.end
