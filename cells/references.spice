* Reference ladder on VREF with filtered taps
.subckt references VREF VSS VCM_FE VREF2 VCMP VCM_REPLICA BYPASS

* Ladder of 120 identical 2 kohm units (5 uA), tap ratios independent of the contact heads
* Taps at 83, 80 and 73.5 units from VSS; a half unit is two units in parallel

* VREF to VCMP tap, 37 units
XRL1 VREF lt1 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL2 lt1 lt2 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL3 lt2 lt3 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL4 lt3 lt4 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL5 lt4 lt5 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL6 lt5 lt6 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL7 lt6 lt7 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL8 lt7 lt8 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL9 lt8 lt9 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL10 lt9 lt10 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL11 lt10 lt11 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL12 lt11 lt12 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL13 lt12 lt13 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL14 lt13 lt14 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL15 lt14 lt15 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL16 lt15 lt16 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL17 lt16 lt17 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL18 lt17 lt18 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL19 lt18 lt19 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL20 lt19 lt20 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL21 lt20 lt21 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL22 lt21 lt22 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL23 lt22 lt23 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL24 lt23 lt24 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL25 lt24 lt25 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL26 lt25 lt26 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL27 lt26 lt27 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL28 lt27 lt28 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL29 lt28 lt29 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL30 lt29 lt30 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL31 lt30 lt31 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL32 lt31 lt32 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL33 lt32 lt33 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL34 lt33 lt34 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL35 lt34 lt35 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL36 lt35 lt36 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL37 lt36 VCMP VSS sky130_fd_pr__res_high_po w=1.41 l=7.48

* VCMP to VCM_FE tap, 3 units
* VCMP sits 30 mV above VCM_FE, which puts 80 fC at ff_hot 3 sigma of offset under code 985.
XRL38 VCMP lc1 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL39 lc1 lc2 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL40 lc2 tap_cm VSS sky130_fd_pr__res_high_po w=1.41 l=7.48

* VCM_FE to VREF2 tap, 6.5 units
XRL41 tap_cm lm1 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL42 lm1 lm2 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL43 lm2 lm3 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL44 lm3 lm4 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL45 lm4 lm5 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL46 lm5 lm6 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL47 lm6 tap_ref2 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL48 lm6 tap_ref2 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48

* VREF2 tap to VSS, 73.5 units
XRL49 tap_ref2 lb0 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL50 tap_ref2 lb0 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL51 lb0 lb1 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL52 lb1 lb2 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL53 lb2 lb3 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL54 lb3 lb4 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL55 lb4 lb5 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL56 lb5 lb6 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL57 lb6 lb7 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL58 lb7 lb8 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL59 lb8 lb9 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL60 lb9 lb10 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL61 lb10 lb11 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL62 lb11 lb12 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL63 lb12 lb13 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL64 lb13 lb14 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL65 lb14 lb15 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL66 lb15 lb16 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL67 lb16 lb17 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL68 lb17 lb18 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL69 lb18 lb19 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL70 lb19 lb20 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL71 lb20 lb21 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL72 lb21 lb22 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL73 lb22 lb23 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL74 lb23 lb24 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL75 lb24 lb25 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL76 lb25 lb26 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL77 lb26 lb27 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL78 lb27 lb28 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL79 lb28 lb29 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL80 lb29 lb30 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL81 lb30 lb31 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL82 lb31 lb32 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL83 lb32 lb33 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL84 lb33 lb34 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL85 lb34 lb35 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL86 lb35 lb36 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL87 lb36 lb37 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL88 lb37 lb38 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL89 lb38 lb39 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL90 lb39 lb40 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL91 lb40 lb41 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL92 lb41 lb42 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL93 lb42 lb43 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL94 lb43 lb44 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL95 lb44 lb45 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL96 lb45 lb46 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL97 lb46 lb47 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL98 lb47 lb48 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL99 lb48 lb49 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL100 lb49 lb50 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL101 lb50 lb51 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL102 lb51 lb52 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL103 lb52 lb53 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL104 lb53 lb54 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL105 lb54 lb55 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL106 lb55 lb56 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL107 lb56 lb57 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL108 lb57 lb58 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL109 lb58 lb59 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL110 lb59 lb60 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL111 lb60 lb61 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL112 lb61 lb62 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL113 lb62 lb63 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL114 lb63 lb64 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL115 lb64 lb65 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL116 lb65 lb66 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL117 lb66 lb67 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL118 lb67 lb68 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL119 lb68 lb69 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL120 lb69 lb70 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL121 lb70 lb71 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL122 lb71 lb72 VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XRL123 lb72 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=7.48

* VREF decoupling, 41 pF
XCR1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=72 l=72
XCR2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=72 l=72
XCR3 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=72 l=72
XCR4 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=72 l=72

* VCM_FE filter, 3.7 Mohm and 74 pF
* Six 79 um squares keep the filter's resistors at 17.2 e- at tt, under their 20 e- share of the ENC (noise bench).
XRF1 tap_cm fc1 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF2 fc1 fc2 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF3 fc2 fc3 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF4 fc3 fc4 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF5 fc4 fc5 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF6 fc5 fc6 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF7 fc6 fc7 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF8 fc7 fc8 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF9 fc8 fc9 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF10 fc9 fc10 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF11 fc10 fc11 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF12 fc11 fc12 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF13 fc12 fc13 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF14 fc13 fc14 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF15 fc14 fc15 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF16 fc15 fc16 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF17 fc16 fc17 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF18 fc17 fc18 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF19 fc18 fc19 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRF20 fc19 VCM_FE VSS sky130_fd_pr__res_high_po w=0.35 l=200
XCF1 VCM_FE VSS sky130_fd_pr__cap_mim_m3_1 w=79 l=79
XCF2 VCM_FE VSS sky130_fd_pr__cap_mim_m3_1 w=79 l=79
XCF3 VCM_FE VSS sky130_fd_pr__cap_mim_m3_1 w=79 l=79
XCF4 VCM_FE VSS sky130_fd_pr__cap_mim_m3_1 w=79 l=79
XCF5 VCM_FE VSS sky130_fd_pr__cap_mim_m3_1 w=79 l=79
XCF6 VCM_FE VSS sky130_fd_pr__cap_mim_m3_1 w=79 l=79

* VREF2 filter, 3.7 Mohm and 50 pF
* OTA 2 passes VREF2 to V_BL with its noise gain of 9 down to DC, so this pole sits near 1 kHz.
XRG1 tap_ref2 f2_1 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRG2 f2_1 f2_2 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRG3 f2_2 f2_3 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRG4 f2_3 f2_4 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRG5 f2_4 f2_5 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRG6 f2_5 f2_6 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRG7 f2_6 f2_7 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRG8 f2_7 f2_8 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRG9 f2_8 f2_9 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRG10 f2_9 f2_10 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRG11 f2_10 f2_11 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRG12 f2_11 f2_12 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRG13 f2_12 f2_13 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRG14 f2_13 f2_14 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRG15 f2_14 f2_15 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRG16 f2_15 f2_16 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRG17 f2_16 f2_17 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRG18 f2_17 f2_18 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRG19 f2_18 f2_19 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRG20 f2_19 VREF2 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XCG1 VREF2 VSS sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
XCG2 VREF2 VSS sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
XCG3 VREF2 VSS sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
XCG4 VREF2 VSS sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
XCG5 VREF2 VSS sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5

* Filter bypass at power-up
* Both filters take about 2 ms to settle to 1 LSB at V_BL from an empty supply. BYPASS, high while the logic is
* held in reset, shorts their resistors so that they follow the ladder within a few microseconds.
XSWF tap_cm BYPASS VCM_FE VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kohm at ss_cold, and about 0.4 fC of channel charge against 74 pF
XSWG tap_ref2 BYPASS VREF2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XSWF, against 50 pF

* Source of the VG_F replica, 0.8 V from a divider of its own
* The replica's charging current after power-up would move a tap of the main ladder and V_BL with it. Here it
* moves only VG_F, which the PZ copy follows. 3.9 uA at tt keeps the replicas' 12 nA drop under 1 mV.
XRR1 VREF rr1 VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ one of six equal units, 51 kohm at tt, so 1.2 V over six gives 3.9 uA; 0.35 um, the narrowest characterised width, for the least area
XRR2 rr1 VCM_REPLICA VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ second unit above the tap, which sits four units of six above VSS, at 0.8 V as VCM_FE
XRR3 VCM_REPLICA rr3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRR4 rr3 rr4 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRR5 rr4 rr5 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRR6 rr5 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50

* VCMP decoupling, 20 pF against comparator kickback
XCM1 VCMP VSS sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
XCM2 VCMP VSS sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5

.ends references
