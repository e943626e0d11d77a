* Sopulse analog top
.subckt sopulse VDD VSS VREF IN INJ RAMP D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 RAMP_SEL PD_EN BLEED PD_RST CMP_CLK BYPASS SHORT CMP

* Bias and references
Xbias VDD VSS VG_F IB_CSA IB_OTA1 IB_OTA2 IB_PD IB_PRE bias
Xreferences VREF VSS VCM_FE VREF2 VCMP VCM_REPLICA BYPASS_B references

* Front end
Xcsa IN CSA_OUT VCM_FE IB_CSA VDD VSS csa
Xpz_network IN INJ CSA_OUT SUM1 VG_F VCM_REPLICA VSS pz_network
Xshaper SUM1 SHAPER_OUT VCM_FE VREF2 IB_OTA1 IB_OTA2 SHORT_B VDD VSS shaper
Xpd SHAPER_OUT HOLD PD_EN_B BLEED_B PD_RST_B IB_PD VDD VSS peak_detector

* Converter
Xdac HOLD B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 VSS VSS sar_dac
Xswitches D9_B D8_B D7_B D6_B D5_B D4_B D3_B D2_B D1_B D0_B RAMP_SEL_B HOLD B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 RAMP VREF VDD VSS dac_switches
Xpreamp HOLD VCMP PRE_P PRE_N IB_PRE VDD VSS preamp
Xcomparator PRE_P PRE_N CMP_CLK_B CMP VDD VSS strongarm

* Logic inputs
XbufD9 D9 D9_B VDD VSS ctrl_buffer
XbufD8 D8 D8_B VDD VSS ctrl_buffer
XbufD7 D7 D7_B VDD VSS ctrl_buffer
XbufD6 D6 D6_B VDD VSS ctrl_buffer
XbufD5 D5 D5_B VDD VSS ctrl_buffer
XbufD4 D4 D4_B VDD VSS ctrl_buffer
XbufD3 D3 D3_B VDD VSS ctrl_buffer
XbufD2 D2 D2_B VDD VSS ctrl_buffer
XbufD1 D1 D1_B VDD VSS ctrl_buffer
XbufD0 D0 D0_B VDD VSS ctrl_buffer
XbufRamp RAMP_SEL RAMP_SEL_B VDD VSS ctrl_buffer
XbufEnable PD_EN PD_EN_B VDD VSS ctrl_buffer
XbufBleed BLEED BLEED_B VDD VSS ctrl_buffer
XbufReset PD_RST PD_RST_B VDD VSS ctrl_buffer
XbufClock CMP_CLK CMP_CLK_B VDD VSS ctrl_buffer
XbufBypass BYPASS BYPASS_B VDD VSS ctrl_buffer
XbufShort SHORT SHORT_B VDD VSS ctrl_buffer

* Wire estimates
CHOLD_WIRE HOLD VSS 60f
CCSA_OUT_WIRE CSA_OUT VSS 20f
CSHAPER_OUT_WIRE SHAPER_OUT VSS 30f
CVCM_FE_WIRE VCM_FE VSS 40f
CVG_F_WIRE VG_F VSS 30f
CVCMP_WIRE VCMP VSS 20f
CVREF2_WIRE VREF2 VSS 20f
CPRE_P_WIRE PRE_P VSS 5f
CPRE_N_WIRE PRE_N VSS 5f
CCMP_WIRE CMP VSS 10f
CD9_WIRE D9_B VSS 30f
CD8_WIRE D8_B VSS 30f
CD7_WIRE D7_B VSS 30f
CD6_WIRE D6_B VSS 30f
CD5_WIRE D5_B VSS 30f
CD4_WIRE D4_B VSS 30f
CD3_WIRE D3_B VSS 30f
CD2_WIRE D2_B VSS 30f
CD1_WIRE D1_B VSS 30f
CD0_WIRE D0_B VSS 30f
CRAMP_SEL_WIRE RAMP_SEL_B VSS 30f
CPD_EN_WIRE PD_EN_B VSS 30f
CBLEED_WIRE BLEED_B VSS 30f
CPD_RST_WIRE PD_RST_B VSS 30f
CCMP_CLK_WIRE CMP_CLK_B VSS 30f
CBYPASS_WIRE BYPASS_B VSS 30f
CSHORT_WIRE SHORT_B VSS 30f
CVCM_REPLICA_WIRE VCM_REPLICA VSS 20f
.ends sopulse
