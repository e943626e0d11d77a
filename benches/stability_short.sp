Sopulse stability bench: loop gains of both shaper stages in the short mode
.param vdd=1.8 vref=1.2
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

* Shaper stages in the whole front end
* Middlebrook double injection at each OTA's inverting input: a 0 V source in series and a 0 A
* source into the node keep the DC operating point, and T = (Tv*Ti - 1)/(Tv + Ti + 2).
* Supplies and reference
VDD VDD_SRC 0 {vdd}
RVDD VDD_SRC VDD 0.5
VSS VSS 0 0
VREF VREF_SRC 0 {vref}
RVREF VREF_SRC VREF 50

* Bias, references and the preamp's bias load
Xbias VDD VSS VG_F IB_CSA IB_OTA1 IB_OTA2 IB_PD IB_PRE bias
Xreferences VREF VSS VCM_FE VREF2 VCMP VCM_REPLICA BYPASS references
* Filter bypass off, as the logic leaves it once out of reset
VBYPASS BYPASS_SRC 0 0
XbufBypass BYPASS_SRC BYPASS VDD VSS ctrl_buffer
XPRE_LOAD IB_PRE IB_PRE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Short shaping time
VSHORT SHORT_SRC 0 {vdd}
XbufShort SHORT_SRC SHORT VDD VSS ctrl_buffer

* Sensor and CSA
CSENSOR SENSOR VSS 2p
ILEAK SENSOR VSS 1n
RSENSOR SENSOR IN 20
VINJ INJ_SRC 0 1.0
RINJ INJ_SRC INJ 50
Xcsa IN CSA_OUT VCM_FE IB_CSA VDD VSS csa
Xpz_network IN INJ CSA_OUT SUM1 VG_F VCM_REPLICA VSS pz_network

* Shaper as in its cell, with both OTA inputs brought out
Xdifferentiator SUM1 OUT1 SHORT VDD VSS shaper_differentiator
VPROBE1 GATE1 SUM1 DC 0 AC 0
IPROBE1 0 SUM1 DC 0 AC 0
XOTA1 VCM_FE GATE1 OUT1 IB_OTA1 VDD VSS miller_ota
Xlowpass OUT1 SUM2 OUT2 SHORT VDD VSS shaper_lowpass
VPROBE2 GATE2 SUM2 DC 0 AC 0
IPROBE2 0 SUM2 DC 0 AC 0
XOTA2 VREF2 GATE2 OUT2 IB_OTA2 VDD VSS miller_ota output_scale=1.4
XROUT OUT2 SHAPER_OUT VSS sky130_fd_pr__res_high_po w=0.69 l=5.25
XCFILT SHAPER_OUT VSS sky130_fd_pr__cap_mim_m3_1 w=80 l=80
CW_OUT1 OUT1 VSS 30f
CW_OUT2 OUT2 VSS 10f

* Detector tracking with the bleed on, DAC plates in their sampling state (MSB at VSS, the others at VREF)
* through their drivers; every control through a control buffer
VEN EN_SRC 0 {vdd}
XbufEnable EN_SRC EN VDD VSS ctrl_buffer
VBLEED BLEED_SRC 0 {vdd}
XbufBleed BLEED_SRC BLEED VDD VSS ctrl_buffer
VRST RST_SRC 0 0
XbufReset RST_SRC RST VDD VSS ctrl_buffer
Xpd SHAPER_OUT HOLD EN BLEED RST IB_PD VDD VSS peak_detector
XbufPlates EN_SRC D_HIGH VDD VSS ctrl_buffer
XbufMsb RST_SRC D_LOW VDD VSS ctrl_buffer
XbufRamp RST_SRC RAMP_SEL VDD VSS ctrl_buffer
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

.control
set num_threads=1

* Margins use the loop phase at crossover wrapped into (-180, 180]. A phase of -x deg gives a margin of 180 - x,
* and a positive phase counts as a lag beyond 180 deg, so that an unstable loop never reads as a stable one.

* Shaper stages

* stage 1
alter vprobe1 acmag=1
ac dec 40 1k 1g
let tv = -v(sum1) / v(gate1)
alter vprobe1 acmag=0
alter iprobe1 acmag=1
ac dec 40 1k 1g
let ti = (1 + i(vprobe1)) / (-i(vprobe1))
let loop1 = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop1_db = db(loop1)
let loop1_deg = 180 / pi * cph(loop1)
meas ac shaper1_ugf_hz when loop1_db=0
meas ac shaper1_phase find loop1_deg when loop1_db=0
meas ac shaper1_lf_db find loop1_db at=400k
alter iprobe1 acmag=0

* stage 2
alter vprobe2 acmag=1
ac dec 40 1k 1g
let tv = -v(sum2) / v(gate2)
alter vprobe2 acmag=0
alter iprobe2 acmag=1
ac dec 40 1k 1g
let ti = (1 + i(vprobe2)) / (-i(vprobe2))
let loop2 = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let loop2_db = db(loop2)
let loop2_deg = 180 / pi * cph(loop2)
meas ac shaper2_ugf_hz when loop2_db=0
meas ac shaper2_phase find loop2_deg when loop2_db=0
meas ac shaper2_lf_db find loop2_db at=400k
let shaper1_wrapped = ac2.shaper1_phase - 360 * floor((ac2.shaper1_phase + 180) / 360)
let shaper2_wrapped = shaper2_phase - 360 * floor((shaper2_phase + 180) / 360)
let shaper1_pm_deg = 180 + shaper1_wrapped - 360 * (shaper1_wrapped gt 0)
let shaper2_pm_deg = 180 + shaper2_wrapped - 360 * (shaper2_wrapped gt 0)

print shaper1_pm_deg shaper2_pm_deg
.endc
.end
