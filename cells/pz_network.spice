* Pole-zero network: the CSA's feedback pair, its PZ copies with C_d, the VG_F replicas and C_inj

* One string of the feedback device, also each PZ copy, VG_F replica and dummy
.subckt feedback_device S D G
* 0.84/60 lvt in three segments, about 25 Mohm at 2.4 nA replica current
* Four times the area of a 0.42/30 device at the same W/L halves the threshold mismatch between the feedback
* device and the mean of its 20 PZ copies, which set the baseline's tail over mismatch.
XM1 S G m1 S sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the kit's models stop at L = 20 um
XM2 m1 G m2 S sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second segment, as XM1
XM3 m2 G D S sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ third segment, as XM1
.ends feedback_device

.subckt pz_network IN INJ CSA_OUT SUM1 VG_F VCM_REPLICA VSS

* Feedback
XRF CSA_OUT IN VG_F feedback_device $ about 25 Mohm from the replica-set VG_F
XCF IN CSA_OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ Cf, 0.15 pF at tt

* PZ copies, 20 strings, so that they carry 20 times the feedback device's current into OTA 1's sum node
XPZ0 CSA_OUT SUM1 VG_F feedback_device
XPZ1 CSA_OUT SUM1 VG_F feedback_device
XPZ2 CSA_OUT SUM1 VG_F feedback_device
XPZ3 CSA_OUT SUM1 VG_F feedback_device
XPZ4 CSA_OUT SUM1 VG_F feedback_device
XPZ5 CSA_OUT SUM1 VG_F feedback_device
XPZ6 CSA_OUT SUM1 VG_F feedback_device
XPZ7 CSA_OUT SUM1 VG_F feedback_device
XPZ8 CSA_OUT SUM1 VG_F feedback_device
XPZ9 CSA_OUT SUM1 VG_F feedback_device
XPZ10 CSA_OUT SUM1 VG_F feedback_device
XPZ11 CSA_OUT SUM1 VG_F feedback_device
XPZ12 CSA_OUT SUM1 VG_F feedback_device
XPZ13 CSA_OUT SUM1 VG_F feedback_device
XPZ14 CSA_OUT SUM1 VG_F feedback_device
XPZ15 CSA_OUT SUM1 VG_F feedback_device
XPZ16 CSA_OUT SUM1 VG_F feedback_device
XPZ17 CSA_OUT SUM1 VG_F feedback_device
XPZ18 CSA_OUT SUM1 VG_F feedback_device
XPZ19 CSA_OUT SUM1 VG_F feedback_device

* C_d, 20 units of Cf and a trim
XCD0 SUM1 CSA_OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD1 SUM1 CSA_OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD2 SUM1 CSA_OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD3 SUM1 CSA_OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD4 SUM1 CSA_OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD5 SUM1 CSA_OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD6 SUM1 CSA_OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD7 SUM1 CSA_OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD8 SUM1 CSA_OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD9 SUM1 CSA_OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD10 SUM1 CSA_OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD11 SUM1 CSA_OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD12 SUM1 CSA_OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD13 SUM1 CSA_OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD14 SUM1 CSA_OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD15 SUM1 CSA_OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD16 SUM1 CSA_OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD17 SUM1 CSA_OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD18 SUM1 CSA_OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD19 SUM1 CSA_OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCDT SUM1 CSA_OUT sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 $ 22 fF, 0.75% of C_d: centres the tail at ss_hot over mismatch, where the copies' ratio acts most

* VG_F replicas, five strings at 2.4 nA each from the sinks in the bias block
* Five settle VG_F in tens of microseconds after the CSA output knocks it at power-up, where one would take milliseconds.
XFR0 VCM_REPLICA VG_F VG_F feedback_device
XFR1 VCM_REPLICA VG_F VG_F feedback_device
XFR2 VCM_REPLICA VG_F VG_F feedback_device
XFR3 VCM_REPLICA VG_F VG_F feedback_device
XFR4 VCM_REPLICA VG_F VG_F feedback_device

* Injection
XCINJ INJ IN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ C_inj, 0.10 pF at tt, so 0.8 V injects 80 fC; its bottom plate on IN keeps its substrate load off INJ

* Dummies at the ends of each device row, off with every terminal on their well
XDC0 CSA_OUT CSA_OUT CSA_OUT feedback_device
XDC1 CSA_OUT CSA_OUT CSA_OUT feedback_device
XDR0 VCM_REPLICA VCM_REPLICA VCM_REPLICA feedback_device
XDR1 VCM_REPLICA VCM_REPLICA VCM_REPLICA feedback_device

* Dummy ring of the MIM array, both plates on VSS
XCX0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCX1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCX2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCX3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCX4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCX5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCX6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCX7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCX8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCX9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCX10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCX11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCX12 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCX13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCX14 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCX15 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCX16 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCX17 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCX18 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCX19 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCX20 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCX21 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCX22 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

.ends pz_network
