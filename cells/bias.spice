* Constant-gm bias, cascoded current outputs and the VG_F replicas' sinks
.subckt bias VDD VSS VG_F IB_CSA IB_OTA1 IB_OTA2 IB_PD IB_PRE

* Constant-gm master, 5 uA a side
* 5 uA at Vov near 0.2 V, L=2 for output resistance
XMN1 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA diode, Vov near 0.2 V; L=2 for output resistance
* four units beside MN1 give gm1 = 1/RS
XMN2A pb nb ns VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four units beside MN1, so gm1 = 1/RS
XMN2B pb nb ns VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMN2A
XMN2C pb nb ns VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMN2A
XMN2D pb nb ns VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMN2A
* PMOS unit, 5 uA at Vov near 0.2 V
XMP1 nb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ PMOS unit, 5 uA at Vov near 0.2 V; L=4 for matching and output resistance
XMP2 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to XMP1
XRS ns VSS VSS sky130_fd_pr__res_high_po w=1.41 l=61.09 $ gm1 = 1/RS, which sets the 5 uA with the 4:1 pair

* Start-up
* The pull-up stays on and draws about 0.2 uA. MS2 holds su low once the master runs.
XMSUA sua VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ start-up pull-up, three long devices in series keep it near 0.2 uA
XMSUB sub VSS sua VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMSUA
XMSUC su VSS sub VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMSUA
XMS2 su nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds su low once the master runs, against the 0.2 uA pull-up
XMS1 pb su VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up kick into pb, off once su is low

* Cascode gate
* half of MN1, 2.5 uA
XMNC pc nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of MN1, 2.5 uA for the cascode gate
* W/L 1/24 of the unit at half its current leaves the output units about 0.45 V of Vds
XMPC pc pc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 1/24 of the unit at half its current, about 0.45 V of Vds for the output units

* Outputs, unit and cascode per 5 uA, 10 uA for the CSA
XMO1 o1 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ two units, 10 uA for the CSA
XMC1 IB_CSA pc o1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode for the CSA copy, L=1 for a low Vgs
XMO2 o2 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one unit, 5 uA for OTA 1
XMC2 IB_OTA1 pc o2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, L=1 for a low Vgs
XMO3 o3 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one unit, 5 uA for OTA 2
XMC3 IB_OTA2 pc o3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, L=1 for a low Vgs
XMO4 o4 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one unit, 5 uA for the peak detector
XMC4 IB_PD pc o4 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, L=1 for a low Vgs
XMO5 o5 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one unit, 5 uA for the preamp
XMC5 IB_PRE pc o5 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, L=1 for a low Vgs

* Sinks of the five VG_F replicas in the pole-zero network, 2.4 nA each
* V_BL follows VG_F through the small offset between the CSA's and OTA 1's inputs, so VG_F must settle fast
* after power-up; five replicas at the same current density do it in tens of microseconds.
XMPR nr pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L a twentieth of the unit, about 0.3 uA
XMNRD nr nr VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode for the replica sink, 0.3 uA
* Five 0.5/40 sinks of 2.4 nA each, repeated rather than widened so that each replica device keeps its current
* density. 0.5/40 stays saturated with VG_F near 0.1 V at ss_cold, and W = 0.42 at L = 20 fails to converge in
* the ss models.
XMNRS0A VG_F nr rs0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNRS0B rs0 nr VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNRS1A VG_F nr rs1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNRS1B rs1 nr VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNRS2A VG_F nr rs2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNRS2B rs2 nr VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNRS3A VG_F nr rs3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNRS3B rs3 nr VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNRS4A VG_F nr rs4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNRS4B rs4 nr VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* The PZ copies couple part of the CSA output step into VG_F through their gate capacitance. The lift holds the
* devices' conduction down while IN is away from VCM_FE, which cuts the front end's bow at ss, 1.7 V, -40 C with
* fast passives, but it also makes the tail after a pulse more sensitive to the feedback device's mismatch
* against its copies. 10 pF is the balance: the bow stays under its bar and the tail's spread falls by a fifth.
XCG1 VG_F VSS sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7 $ 10 pF, besides about 12 pF of device gates

* Wire estimates
CW1 pb VSS 20f
CW2 pc VSS 20f
CW3 nb VSS 5f
CW4 VG_F VSS 10f

.ends bias
