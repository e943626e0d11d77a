* CR-(RC)^2 shaper on two Miller OTAs

* CR network around OTA 1
.subckt shaper_differentiator IN SUM OUT VG_F VSS

* C_d, 20 units of Cf
XCD0 SUM IN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD1 SUM IN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD2 SUM IN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD3 SUM IN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD4 SUM IN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD5 SUM IN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD6 SUM IN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD7 SUM IN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD8 SUM IN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD9 SUM IN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD10 SUM IN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD11 SUM IN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD12 SUM IN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD13 SUM IN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD14 SUM IN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD15 SUM IN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD16 SUM IN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD17 SUM IN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD18 SUM IN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCD19 SUM IN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* pole-zero copy
XPZ0 IN SUM VG_F feedback_device
XPZ1 IN SUM VG_F feedback_device
XPZ2 IN SUM VG_F feedback_device
XPZ3 IN SUM VG_F feedback_device
XPZ4 IN SUM VG_F feedback_device
XPZ5 IN SUM VG_F feedback_device
XPZ6 IN SUM VG_F feedback_device
XPZ7 IN SUM VG_F feedback_device
XPZ8 IN SUM VG_F feedback_device
XPZ9 IN SUM VG_F feedback_device
XPZ10 IN SUM VG_F feedback_device
XPZ11 IN SUM VG_F feedback_device
XPZ12 IN SUM VG_F feedback_device
XPZ13 IN SUM VG_F feedback_device
XPZ14 IN SUM VG_F feedback_device
XPZ15 IN SUM VG_F feedback_device
XPZ16 IN SUM VG_F feedback_device
XPZ17 IN SUM VG_F feedback_device
XPZ18 IN SUM VG_F feedback_device
XPZ19 IN SUM VG_F feedback_device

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

* wire estimates
CW_SUM SUM VSS 60f
CW_IN IN VSS 30f
.ends shaper_differentiator

* RC-RC network around OTA 2, DC gain R2 / (RA + RB) = 6.5
* Every resistor is the same 8.1 kohm unit, so the gain holds over process.
.subckt shaper_lowpass IN SUM OUT VSS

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

* wire estimates
CW_TEE TEE VSS 20f
CW_SUM SUM VSS 20f
.ends shaper_lowpass

.subckt shaper IN OUT VCM_FE VREF2 VG_F IB_OTA1 IB_OTA2 VDD VSS
Xdifferentiator IN SUM1 OUT1 VG_F VSS shaper_differentiator
XOTA1 VCM_FE SUM1 OUT1 IB_OTA1 VDD VSS miller_ota
Xlowpass OUT1 SUM2 OUT2 VSS shaper_lowpass
XOTA2 VREF2 SUM2 OUT2 IB_OTA2 VDD VSS miller_ota

* output filter, pole near 4 MHz
* Above its loop bandwidth OTA 2 passes its own noise times the noise gain, up to tens of MHz. A passive
* pole after the loop removes it and leaves the 0.38 us shape nearly as it is.
XROUT OUT2 OUT VSS sky130_fd_pr__res_high_po w=0.69 l=5.25 $ 3 kohm
XCFILT OUT VSS sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF, also takes the detector's kickback

* wire estimates
CW_OUT1 OUT1 VSS 30f
CW_OUT2 OUT2 VSS 10f
.ends shaper
