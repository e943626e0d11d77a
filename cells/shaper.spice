* CR-(RC)^2 shaper on two Miller OTAs

* OTA 1's feedback; C_d and the PZ copies that drive SUM are in the pole-zero network
.subckt shaper_differentiator SUM OUT SHORT VDD VSS

* R1 || C1, C1 of 22 Cf units for a stage gain of 0.91
XR1 SUM OUT VSS sky130_fd_pr__res_high_po w=0.69 l=244.1 $ 115.5 kohm, tau 0.38 us with C1
XC1_0 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC1_1 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC1_2 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC1_3 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC1_4 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC1_5 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC1_6 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC1_7 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC1_8 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC1_9 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC1_10 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC1_11 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC1_12 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC1_13 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC1_14 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC1_15 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC1_16 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC1_17 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC1_18 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC1_19 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC1_20 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC1_21 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* short mode, 2 R1 beside R1 for tau 0.25 us
* The switch sits at SUM, a virtual ground, so its resistance stays fixed and the signal does not reach it.
XR1S_0 OUT R1S_1 VSS sky130_fd_pr__res_high_po w=0.69 l=244.1 $ two R1 segments, matched to R1
XR1S_1 R1S_1 R1S_SWITCH VSS sky130_fd_pr__res_high_po w=0.69 l=244.1
XS1N R1S_SWITCH SHORT SUM VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 530 ohm with its PMOS at ss_cold, 0.2% of 2 R1
XS1P R1S_SWITCH SHORT_B SUM VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ takes over from the NMOS above about 0.85 V at ss_cold

* complement of SHORT for the PMOS halves
XMINV_P SHORT_B SHORT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static load of a few gates
XMINV_N SHORT_B SHORT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS width

* wire estimates
CW_SUM SUM VSS 60f
CW_SHORT SHORT VSS 10f
CW_SHORT_B SHORT_B VSS 10f
.ends shaper_differentiator

* RC-RC network around OTA 2, DC gain R2 / (RA + RB) = 6.5
* Every resistor is the same 8.1 kohm unit, so the gain holds over process.
.subckt shaper_lowpass IN SUM OUT SHORT VDD VSS

* T network, RB three times RA to keep the noise gain of OTA 2 down
XRA IN TEE VSS sky130_fd_pr__res_high_po w=0.69 l=16.13 $ 8.1 kohm unit
XRB0 TEE RB_1 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XRB1 RB_1 RB_2 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XRB2 RB_2 SUM VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
* C_T, 62 pF, tau 0.38 us with RA || RB
XCT0 TEE VSS sky130_fd_pr__cap_mim_m3_1 w=48.8 l=48.8
XCT1 TEE VSS sky130_fd_pr__cap_mim_m3_1 w=48.8 l=48.8
XCT2 TEE VSS sky130_fd_pr__cap_mim_m3_1 w=48.8 l=48.8
XCT3 TEE VSS sky130_fd_pr__cap_mim_m3_1 w=48.8 l=48.8
XCT4 TEE VSS sky130_fd_pr__cap_mim_m3_1 w=48.8 l=48.8
XCT5 TEE VSS sky130_fd_pr__cap_mim_m3_1 w=48.8 l=48.8
XCT6 TEE VSS sky130_fd_pr__cap_mim_m3_1 w=48.8 l=48.8
XCT7 TEE VSS sky130_fd_pr__cap_mim_m3_1 w=48.8 l=48.8
XCT8 TEE VSS sky130_fd_pr__cap_mim_m3_1 w=48.8 l=48.8
XCT9 TEE VSS sky130_fd_pr__cap_mim_m3_1 w=48.8 l=48.8
XCT10 TEE VSS sky130_fd_pr__cap_mim_m3_1 w=48.8 l=48.8
XCT11 TEE VSS sky130_fd_pr__cap_mim_m3_1 w=48.8 l=48.8
XCT12 TEE VSS sky130_fd_pr__cap_mim_m3_1 w=48.8 l=48.8

* R2 || C2, 26 units and 12 Cf units
XR2_0 SUM R2_1 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2_1 R2_1 R2_2 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2_2 R2_2 R2_3 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2_3 R2_3 R2_4 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2_4 R2_4 R2_5 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2_5 R2_5 R2_6 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2_6 R2_6 R2_7 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2_7 R2_7 R2_8 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2_8 R2_8 R2_9 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2_9 R2_9 R2_10 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2_10 R2_10 R2_11 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2_11 R2_11 R2_12 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2_12 R2_12 R2_13 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2_13 R2_13 R2_14 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2_14 R2_14 R2_15 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2_15 R2_15 R2_16 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2_16 R2_16 R2_17 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2_17 R2_17 R2_18 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2_18 R2_18 R2_19 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2_19 R2_19 R2_20 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2_20 R2_20 R2_21 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2_21 R2_21 R2_22 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2_22 R2_22 R2_23 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2_23 R2_23 R2_24 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2_24 R2_24 R2_25 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2_25 R2_25 OUT VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XC2_0 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC2_1 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC2_2 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC2_3 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC2_4 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC2_5 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC2_6 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC2_7 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC2_8 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC2_9 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC2_10 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC2_11 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* short mode, 2 RA, 2 RB and 2 R2 beside RA, RB and R2 from the same unit
* Scaling the resistors by 2/3 keeps the gain and every DC level exactly and stores no charge, so
* changing mode kicks nothing. RA's switch is at TEE, which moves only a fraction of IN's swing.
* The other two are at SUM.
XRAS0 IN RAS_1 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13 $ 8.1 kohm unit, two for 2 RA
XRAS1 RAS_1 RAS_SWITCH VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XSAN RAS_SWITCH SHORT TEE VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 80 ohm with its PMOS at ss_cold, 0.5% of 2 RA, nearly flat over TEE's swing
XSAP RAS_SWITCH SHORT_B TEE VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ takes over from the NMOS above about 0.85 V at ss_cold

XRBS0 TEE RBS_1 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13 $ 8.1 kohm unit, six for 2 RB
XRBS1 RBS_1 RBS_2 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XRBS2 RBS_2 RBS_3 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XRBS3 RBS_3 RBS_4 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XRBS4 RBS_4 RBS_5 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XRBS5 RBS_5 RBS_SWITCH VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XSBN RBS_SWITCH SHORT SUM VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 170 ohm with its PMOS at ss_cold, 0.3% of 2 RB
XSBP RBS_SWITCH SHORT_B SUM VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ takes over from the NMOS above about 0.85 V at ss_cold

XR2S0 OUT R2S_1 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13 $ 8.1 kohm unit, 52 for 2 R2
XR2S1 R2S_1 R2S_2 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S2 R2S_2 R2S_3 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S3 R2S_3 R2S_4 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S4 R2S_4 R2S_5 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S5 R2S_5 R2S_6 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S6 R2S_6 R2S_7 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S7 R2S_7 R2S_8 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S8 R2S_8 R2S_9 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S9 R2S_9 R2S_10 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S10 R2S_10 R2S_11 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S11 R2S_11 R2S_12 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S12 R2S_12 R2S_13 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S13 R2S_13 R2S_14 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S14 R2S_14 R2S_15 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S15 R2S_15 R2S_16 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S16 R2S_16 R2S_17 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S17 R2S_17 R2S_18 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S18 R2S_18 R2S_19 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S19 R2S_19 R2S_20 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S20 R2S_20 R2S_21 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S21 R2S_21 R2S_22 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S22 R2S_22 R2S_23 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S23 R2S_23 R2S_24 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S24 R2S_24 R2S_25 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S25 R2S_25 R2S_26 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S26 R2S_26 R2S_27 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S27 R2S_27 R2S_28 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S28 R2S_28 R2S_29 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S29 R2S_29 R2S_30 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S30 R2S_30 R2S_31 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S31 R2S_31 R2S_32 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S32 R2S_32 R2S_33 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S33 R2S_33 R2S_34 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S34 R2S_34 R2S_35 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S35 R2S_35 R2S_36 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S36 R2S_36 R2S_37 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S37 R2S_37 R2S_38 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S38 R2S_38 R2S_39 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S39 R2S_39 R2S_40 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S40 R2S_40 R2S_41 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S41 R2S_41 R2S_42 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S42 R2S_42 R2S_43 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S43 R2S_43 R2S_44 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S44 R2S_44 R2S_45 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S45 R2S_45 R2S_46 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S46 R2S_46 R2S_47 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S47 R2S_47 R2S_48 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S48 R2S_48 R2S_49 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S49 R2S_49 R2S_50 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S50 R2S_50 R2S_51 VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XR2S51 R2S_51 R2S_SWITCH VSS sky130_fd_pr__res_high_po w=0.69 l=16.13
XS2N R2S_SWITCH SHORT SUM VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 940 ohm with its PMOS at ss_cold, 0.2% of 2 R2
XS2P R2S_SWITCH SHORT_B SUM VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ takes over from the NMOS above about 0.85 V at ss_cold

* complement of SHORT for the PMOS halves
XMINV_P SHORT_B SHORT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static load of a few gates
XMINV_N SHORT_B SHORT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS width

* wire estimates
CW_TEE TEE VSS 20f
CW_SUM SUM VSS 20f
CW_SHORT SHORT VSS 10f
CW_SHORT_B SHORT_B VSS 10f
.ends shaper_lowpass

.subckt shaper SUM1 OUT VCM_FE VREF2 IB_OTA1 IB_OTA2 SHORT VDD VSS
Xdifferentiator SUM1 OUT1 SHORT VDD VSS shaper_differentiator
XOTA1 VCM_FE SUM1 OUT1 IB_OTA1 VDD VSS miller_ota
Xlowpass OUT1 SUM2 OUT2 SHORT VDD VSS shaper_lowpass
* OTA 2's output stage runs at 1.4 times OTA 1's, about 75 uA. The short mode's rise at ss_cold with fast
* passives takes about 55 uA into the output filter, C2 and Cc, and at 50 uA M6 was cut off.
XOTA2 VREF2 SUM2 OUT2 IB_OTA2 VDD VSS miller_ota output_scale=1.4 $ about 70 uA of output source, so the short mode's rise never starves M6

* output filter, pole near 4 MHz
* Above its loop bandwidth OTA 2 passes its own noise times the noise gain, up to tens of MHz. A passive
* pole after the loop removes it and leaves the 0.38 us shape nearly as it is.
XROUT OUT2 OUT VSS sky130_fd_pr__res_high_po w=0.69 l=5.25 $ 3 kohm
XCFILT OUT VSS sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF, also takes the detector's kickback

* wire estimates
CW_OUT1 OUT1 VSS 30f
CW_OUT2 OUT2 VSS 10f
.ends shaper
