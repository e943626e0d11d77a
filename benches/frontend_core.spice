* Front end with its real bias, references and detector load; the including deck adds supplies and controls
.include $ROOT/cells/bias.spice
.include $ROOT/cells/references.spice
.include $ROOT/cells/csa.spice
.include $ROOT/cells/pz_network.spice
.include $ROOT/cells/miller_ota.spice
.include $ROOT/cells/shaper.spice
.include $ROOT/cells/peak_detector.spice
.include $ROOT/cells/sar_dac.spice
.include $ROOT/cells/dac_switches.spice
.include $ROOT/cells/ctrl_buffer.spice

* Bias, references and the preamp's bias load
Xbias VDD VSS VG_F IB_CSA IB_OTA1 IB_OTA2 IB_PD IB_PRE bias
Xreferences VREF VSS VCM_FE VREF2 VCMP VCM_REPLICA BYPASS references
XbufBypass BYPASS_SRC BYPASS VDD VSS ctrl_buffer
XPRE_LOAD IB_PRE IB_PRE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Sensor; each bench adds its pulse on SENSOR
CSENSOR SENSOR VSS 2p
ILEAK SENSOR VSS 1n
RSENSOR SENSOR IN 20
* Operating-point hint. With some mismatch draws the solver can settle IN near -1000 V, where gmin carries the
* leakage and the feedback device is off, a state that no transient from power-up reaches.
.nodeset v(IN)=0.8
VINJ INJ_SRC 0 1.0
RINJ INJ_SRC INJ 50

* Front end
Xcsa IN CSA_OUT VCM_FE IB_CSA VDD VSS csa
Xpz_network IN INJ CSA_OUT SUM1 VG_F VCM_REPLICA VSS pz_network
XbufShort SHORT_SRC SHORT VDD VSS ctrl_buffer
Xshaper SUM1 SHAPER_OUT VCM_FE VREF2 IB_OTA1 IB_OTA2 SHORT VDD VSS shaper

* Detector with its controls through control buffers from EN_SRC, BLEED_SRC and RST_SRC
* DAC plates in their sampling state (MSB at VSS, the others at VREF) through their drivers, from PLATES_SRC and LOW_SRC
XbufEnable EN_SRC EN VDD VSS ctrl_buffer
XbufBleed BLEED_SRC BLEED VDD VSS ctrl_buffer
XbufReset RST_SRC RST VDD VSS ctrl_buffer
Xpd SHAPER_OUT HOLD EN BLEED RST IB_PD VDD VSS peak_detector
XbufPlates PLATES_SRC D_HIGH VDD VSS ctrl_buffer
XbufMsb LOW_SRC D_LOW VDD VSS ctrl_buffer
XbufRamp LOW_SRC RAMP_SEL VDD VSS ctrl_buffer
VRAMP RAMP_SRC 0 0
RRAMP RAMP_SRC RAMP 50
Xswitches D_LOW D_HIGH D_HIGH D_HIGH D_HIGH D_HIGH D_HIGH D_HIGH D_HIGH D_HIGH RAMP_SEL HOLD B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 RAMP VREF VDD VSS dac_switches
Xdac HOLD B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 VSS VSS sar_dac

* Wire estimates
CW_CSA_OUT CSA_OUT VSS 20f
CW_SHAPER_OUT SHAPER_OUT VSS 30f
CW_HOLD HOLD VSS 60f
CW_VCM_FE VCM_FE VSS 40f
CW_VG_F VG_F VSS 30f
CW_VREF2 VREF2 VSS 20f
CW_VCM_REPLICA VCM_REPLICA VSS 20f
CW_BYPASS BYPASS VSS 30f
CW_SHORT SHORT VSS 30f

