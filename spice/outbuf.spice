* cadfrac output buffer: ring phase pair to the fabric clock, glitch-free gate
.subckt outbuf in inb en out vdd vss

* self-biased amplifier
* p:n of 2:1 puts the trip point near the ring's 0.9 V common mode (150 and 450 uA/um at l=0.15)
xmptail ptop nbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa nbias in ptop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb amp inb ptop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmna nbias in nbot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb amp inb nbot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmntail nbot nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* restoring inverters
xinv1 clkb amp vdd vss outbuf_inv_small
xinv2 clk clkb vdd vss outbuf_inv_small

* the latch opens only while clk and its delayed copy are both low, and the gate takes the delayed copy,
* so a change of en reaches the gate inside the low phase on both edges
xinv4 clkd1 clk vdd vss outbuf_inv_small
xinv5 clkd2 clkd1 vdd vss outbuf_inv_small
xinv6 clkd3 clkd2 vdd vss outbuf_inv_small
xinv7 clkd clkd3 vdd vss outbuf_inv_small
xnor open clk clkd vdd vss outbuf_nor
xinv8 openb open vdd vss outbuf_inv_small

* enable latch, minimum devices with the feedback side weaker than the input side
xmlp1 lp1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
xmlp2 hold openb lp1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
xmln2 hold open ln1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmln1 ln1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqinv gate hold vdd vss outbuf_inv_small
xmfp1 fp1 gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfp2 hold open fp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfn2 hold openb fn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfn1 fn1 gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clock gate and output driver: 6/3 drives 50 fF and a buf_8 with about 60 ps edges
xnand gated clkd gate vdd vss outbuf_nand
xinv3 out gated vdd vss outbuf_inv_out

* wiring
cw_ptop ptop vss 2f
cw_nbot nbot vss 2f
cw_nbias nbias vss 2f
cw_amp amp vss 2f
cw_clkb clkb vss 2f
cw_clk clk vss 2f
cw_clkd clkd vss 2f
cw_open open vss 1f
cw_hold hold vss 1f
cw_gate gate vss 1f
cw_gated gated vss 2f
cw_out out vss 5f
.ends outbuf

.subckt outbuf_inv_small y a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends outbuf_inv_small

.subckt outbuf_inv_out y a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xn y a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends outbuf_inv_out

.subckt outbuf_nand y a b vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna y a mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends outbuf_nand
.subckt outbuf_nor y a b vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends outbuf_nor
