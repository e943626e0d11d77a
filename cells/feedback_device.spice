* CSA feedback device, also the PZ copy unit and the VG_F replica
.subckt feedback_device S D G
* 0.42/30 lvt in two segments, about 25 Mohm at 2.3 nA replica current
XM1 S G mid S sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ first of two 0.42/15 lvt segments, about 25 Mohm at the replica current
XM2 mid G D S sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second segment
.ends feedback_device
