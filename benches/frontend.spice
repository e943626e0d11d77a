* Front end with its real bias, references and detector load, for the block benches
.param vdd=1.8 vref=1.2
.include $ROOT/cells/feedback_device.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/references.spice
.include $ROOT/cells/csa.spice
.include $ROOT/cells/miller_ota.spice
.include $ROOT/cells/shaper.spice
.include $ROOT/cells/peak_detector.spice
.include $ROOT/cells/sar_dac.spice

* Supplies and reference
VDD VDD_SRC 0 {vdd}
RVDD VDD_SRC VDD 0.5
VSS VSS 0 0
VREF VREF_SRC 0 {vref}
RVREF VREF_SRC VREF 50

* Bias, references and the preamp's bias load
Xbias VDD VSS VCM_FE VG_F IB_CSA IB_OTA1 IB_OTA2 IB_PD IB_PRE bias
Xreferences VREF VSS VCM_FE VREF2 VCMP references
XPRE_LOAD IB_PRE IB_PRE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Sensor; each bench adds its pulse on SENSOR
CSENSOR SENSOR VSS 2p
ILEAK SENSOR VSS 1n
RSENSOR SENSOR IN 20
VINJ INJ_SRC 0 1.0
RINJ INJ_SRC INJ 50

* Front end
Xcsa IN INJ CSA_OUT VCM_FE VG_F IB_CSA VDD VSS csa
Xshaper CSA_OUT SHAPER_OUT VCM_FE VREF2 VG_F IB_OTA1 IB_OTA2 VDD VSS shaper

* Detector tracking with the bleed on, DAC in its sampling state
VEN EN_SRC 0 {vdd}
REN EN_SRC EN 50
VBLEED BLEED_SRC 0 {vdd}
RBLEED BLEED_SRC BLEED 50
VRST RST_SRC 0 0
RRST RST_SRC RST 50
Xpd SHAPER_OUT HOLD EN BLEED RST IB_PD VDD VSS peak_detector
Xdac HOLD VSS VREF VREF VREF VREF VREF VREF VREF VREF VREF VSS VSS sar_dac

* Wire estimates
CW_CSA_OUT CSA_OUT VSS 20f
CW_SHAPER_OUT SHAPER_OUT VSS 30f
CW_HOLD HOLD VSS 60f
CW_VCM_FE VCM_FE VSS 40f
CW_VG_F VG_F VSS 30f
CW_VREF2 VREF2 VSS 20f

