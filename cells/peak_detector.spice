* Peak detector on the hold node
.subckt peak_detector IN HOLD EN BLEED RST IBIAS VDD VSS

* control inverters
XMIE1 EN_B EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMIE2 EN_B EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMIB1 BLEED_B BLEED VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMIB2 BLEED_B BLEED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMIR1 RST_B RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMIR2 RST_B RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic

* bias, 1 uA per um of NMOS width at L = 2
XMB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 uA reference diode
XMB1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 uA into the PMOS diode
XMB2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same density as the fold sources
XMB3 VCP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5 uA
XMB4 VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, leaves about 0.3 V across the fold sources

* enable
XMS1 VGT EN IBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMS2 VGT EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XMS11 VCPS EN VCP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMS12 VCPS EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch
XMS6 OUT EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the charging gate at VDD
* Isolated, the tail is held at VDD and the fold sources stay on, so the pair is cut off with every terminal but
* its gates at VDD. A floating tail kept what the last peak left on it, which moved the hold node's capacitance.
XMS13 TAIL EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch

* native input pair, one type over 0.3 to 1.35 V
XMT TAIL VGT VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 12 uA tail, low Vdsat for 0.3 V inputs
XM1 F1 IN TAIL VSS sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 36 um2 for offset, weak inversion
XM2 F2 HOLD TAIL VSS sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 36 um2 for offset, weak inversion

* folded cascode
XMT1 F1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 15 uA, large for matching
XMT2 F2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 15 uA, large for matching
XMC1 OUT VCPS F1 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode
XMC2 G2 VCPS F2 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode
XMN2 G2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror, low Vdsat for the output low swing
XMN1 OUT G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror, low Vdsat for the output low swing

* charging mirror, 1:3
XMD OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sets the loop gain to 3 Gm / C_hold
XMCH1 HOLD OUT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 uA peak together
XMCH2 HOLD OUT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 uA peak together
XMCH3 HOLD OUT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 uA peak together

* bleed and reset sinks
XMS7 VGB BLEED IBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMS8 VGB BLEED_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XMBL1 HOLD VGB BL1 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 1 uA as a stack of two L = 2 segments
XMBL2 BL1 VGB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 1 uA as a stack of two L = 2 segments
XMS9 VGR RST IBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMS10 VGR RST_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XMRS HOLD VGR VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA

* wire estimates
CW_IN IN VSS 5f
CW_HOLD HOLD VSS 10f
CW_OUT OUT VSS 5f
CW_F1 F1 VSS 3f
CW_F2 F2 VSS 3f
CW_G2 G2 VSS 2f
CW_TAIL TAIL VSS 3f
CW_VBP VBP VSS 5f
CW_VCP VCPS VSS 5f
CW_VGT VGT VSS 3f
CW_VGB VGB VSS 3f
CW_VGR VGR VSS 3f
.ends peak_detector
