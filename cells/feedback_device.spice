* CSA feedback device, also the PZ copy unit and the VG_F replica
.subckt feedback_device S D G
* 0.84/60 lvt in three segments, about 25 Mohm at 2.4 nA replica current
* Four times the area of a 0.42/30 device at the same W/L halves the threshold mismatch between the feedback
* device and the mean of its 20 PZ copies, which set the baseline's tail over mismatch.
XM1 S G m1 S sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the kit's models stop at L = 20 um
XM2 m1 G m2 S sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second segment, as XM1
XM3 m2 G D S sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ third segment, as XM1
.ends feedback_device
