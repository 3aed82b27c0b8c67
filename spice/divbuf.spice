* cadfrac divider buffer: ring phase pair to a CMOS clock for the MMD
.subckt divbuf in inb en out vdd vss

xen_inv enb en vdd vss divbuf_inv_small

* self-biased amplifier, switched off while en is low
* p:n of 2:1 puts the trip point near the ring's 0.9 V common mode (150 and 450 uA/um at l=0.15)
xmpsw ptop_s enb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xmptail ptop nbias ptop_s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa nbias in ptop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb amp inb ptop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmna nbias in nbot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb amp inb nbot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmntail nbot nbias nbot_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnsw nbot_s en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* restoring inverters and the enable gate; 2/1 at the end for the MMD's first TSPC stage
xinv1 ampb amp vdd vss divbuf_inv_small
xinv2 clk ampb vdd vss divbuf_inv_small
xnand gated clk en vdd vss divbuf_nand
xinv3 out gated vdd vss divbuf_inv_out

* wiring
cw_ptop ptop vss 2f
cw_nbot nbot vss 2f
cw_nbias nbias vss 2f
cw_amp amp vss 2f
cw_ampb ampb vss 1f
cw_clk clk vss 1f
cw_gated gated vss 1f
cw_out out vss 3f
.ends divbuf

.subckt divbuf_inv_small y a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends divbuf_inv_small

.subckt divbuf_inv_out y a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends divbuf_inv_out

.subckt divbuf_nand y a b vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends divbuf_nand
