Sopulse stability bench: loop gains of the CSA, both shaper stages and the peak detector
.param vdd=1.8 vref=1.2
.include $ROOT/cells/bias.spice
.include $ROOT/cells/references.spice
.include $ROOT/cells/csa.spice
.include $ROOT/cells/pz_network.spice
.include $ROOT/cells/miller_ota.spice
.include $ROOT/cells/shaper.spice
.include $ROOT/cells/peak_detector.spice
.include $ROOT/cells/sar_dac.spice
.include $ROOT/cells/preamp.spice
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

* Standard shaping time
VSHORT SHORT_SRC 0 0
XbufShort SHORT_SRC SHORT VDD VSS ctrl_buffer

* Sensor and CSA
CSENSOR SENSOR VSS 2p
ILEAK SENSOR VSS 1n
RSENSOR SENSOR IN 20
VINJ INJ_SRC 0 1.0
RINJ INJ_SRC INJ 50
* CSA loop broken at its input pin by double injection, as for the shaper stages: every way back from CSA_OUT to
* the amplifier (Cf, the feedback device, VG_F through the copies' gates) ends on this one pin, so the break sees
* them all, and the loop keeps the channel's own operating point, sensor and loads
VPROBE0 IN_AMP IN DC 0 AC 0
IPROBE0 0 IN DC 0 AC 0
Xcsa IN_AMP CSA_OUT VCM_FE IB_CSA VDD VSS csa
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

* Peak detector loop, on its own supply, driven by a second OTA 2 stage whose input sets the level
Vp_DD p_VDD 0 {vdd}
Vp_REFS p_VREF_SRC 0 {vref}
Rp_REF p_VREF_SRC p_VREF 50
Xp_REF p_VREF 0 p_VCM_FE p_VREF2 p_VCMP p_VCM_REPLICA 0 references
Xp_BIAS p_VDD 0 p_VG_F p_IB_CSA p_IB_OTA1 p_IB_OTA2 p_IBPD p_IBPRE bias
Xp_LD1 p_IB_CSA p_IB_CSA 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp_LD2 p_IB_OTA1 p_IB_OTA1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OTA 2 and the output filter as in the shaper; a DC level at its input sets the detector's input
* (OUT = 7.5 VREF2 - 6.5 IN)
Vp_IN p_IN_SRC 0 0.8
Rp_IN p_IN_SRC p_LP_IN 50
Xp_LOWPASS p_LP_IN p_SUM2 p_OUT2 0 p_VDD 0 shaper_lowpass
Xp_OTA2 p_VREF2 p_SUM2 p_OUT2 p_IB_OTA2 p_VDD 0 miller_ota output_scale=1.4
Xp_ROUT p_OUT2 p_IN 0 sky130_fd_pr__res_high_po w=0.69 l=5.25
Xp_CFILT p_IN 0 sky130_fd_pr__cap_mim_m3_1 w=80 l=80
Cp_OUT2_WIRE p_OUT2 0 10f
Cp_IN_WIRE p_IN 0 30f

* tracking with the bleed on, every control through a control buffer
Vp_EN p_EN_SRC 0 {vdd}
Xp_BUF_EN p_EN_SRC p_EN p_VDD 0 ctrl_buffer
Xp_BUF_BLEED p_EN_SRC p_BLEED p_VDD 0 ctrl_buffer
Vp_RST p_RST_SRC 0 0
Xp_BUF_RST p_RST_SRC p_RST p_VDD 0 ctrl_buffer

* Middlebrook voltage injection between the detector's HOLD pin and the rest of the hold node; the 0 V source keeps the DC point
Xp_PD p_IN p_PIN p_EN p_BLEED p_RST p_IBPD p_VDD 0 peak_detector
Vp_INJ p_HOLD p_PIN DC 0 AC 1

* hold node load: the DAC with its plates in their sampling state through their drivers, ramp gate off
Xp_BUF_HIGH p_EN_SRC p_D_HIGH p_VDD 0 ctrl_buffer
Xp_BUF_LOW p_RST_SRC p_D_LOW p_VDD 0 ctrl_buffer
Xp_BUF_RAMP p_RST_SRC p_RAMP_SEL p_VDD 0 ctrl_buffer
Vp_RAMP p_RAMP_SRC 0 0
Rp_RAMP p_RAMP_SRC p_RAMP 50
Xp_SW p_D_LOW p_D_HIGH p_D_HIGH p_D_HIGH p_D_HIGH p_D_HIGH p_D_HIGH p_D_HIGH p_D_HIGH p_D_HIGH p_RAMP_SEL p_HOLD p_B9 p_B8 p_B7 p_B6 p_B5 p_B4 p_B3 p_B2 p_B1 p_B0 p_RAMP p_VREF p_VDD 0 dac_switches
Xp_DAC p_HOLD p_B9 p_B8 p_B7 p_B6 p_B5 p_B4 p_B3 p_B2 p_B1 p_B0 0 0 sar_dac
Xp_PRE p_HOLD p_VCMP p_PRE_P p_PRE_N p_IBPRE p_VDD 0 preamp
Cp_HOLD_WIRE p_HOLD 0 60f
Cp_PRE_P p_PRE_P 0 10f
Cp_PRE_N p_PRE_N 0 10f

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

* Peak detector with its input at 0.3, 0.8 and 1.35 V at tt

alter vp_in dc=0.8001
ac dec 40 1k 1g
let loop_db = db(-v(p_hold)/v(p_pin))
let loop_deg = 180/pi*cph(-v(p_hold)/v(p_pin))
meas ac fc_low when loop_db=0 fall=1
meas ac ph_low find loop_deg when loop_db=0 fall=1
let wrapped_low = ph_low - 360 * floor((ph_low + 180) / 360)
let pm_low = 180 + wrapped_low - 360 * (wrapped_low gt 0)
set pm_low = "$&pm_low"

alter vp_in dc=0.7229
ac dec 40 1k 1g
let loop_db = db(-v(p_hold)/v(p_pin))
let loop_deg = 180/pi*cph(-v(p_hold)/v(p_pin))
meas ac fc_mid when loop_db=0 fall=1
meas ac ph_mid find loop_deg when loop_db=0 fall=1
meas ac gain_mid find loop_db at=1e3
let wrapped_mid = ph_mid - 360 * floor((ph_mid + 180) / 360)
let pm_mid = 180 + wrapped_mid - 360 * (wrapped_mid gt 0)
set pm_mid = "$&pm_mid"
set gain_mid = "$&gain_mid"
let fc_mid_mhz = fc_mid/1e6
set fc_mid = "$&fc_mid_mhz"

alter vp_in dc=0.6381
ac dec 40 1k 1g
let loop_db = db(-v(p_hold)/v(p_pin))
let loop_deg = 180/pi*cph(-v(p_hold)/v(p_pin))
meas ac fc_high when loop_db=0 fall=1
meas ac ph_high find loop_deg when loop_db=0 fall=1
let wrapped_high = ph_high - 360 * floor((ph_high + 180) / 360)
let pm_high = 180 + wrapped_high - 360 * (wrapped_high gt 0)
set pm_high = "$&pm_high"

compose pm_all values $pm_low $pm_mid $pm_high
let pm_worst = vecmin(pm_all)
echo "pd_pm_low_deg = $pm_low"
echo "pd_pm_mid_deg = $pm_mid"
echo "pd_pm_high_deg = $pm_high"
echo "pd_fc_mhz = $fc_mid"
echo "pd_loop_gain_db = $gain_mid"
echo "pd_pm_deg = $&pm_worst"

* CSA
alter vprobe0 acmag=1
ac dec 40 1k 1g
let tv = -v(in) / v(in_amp)
alter vprobe0 acmag=0
alter iprobe0 acmag=1
ac dec 40 1k 1g
let ti = (1 + i(vprobe0)) / (-i(vprobe0))
let lg = (ac8.tv * ti - 1) / (ac8.tv + ti + 2)
let lg_db = db(lg)
let lg_ph = 180/pi*cph(lg)
meas ac csa_f_unity when lg_db=0 fall=last
meas ac csa_ph_unity find lg_ph when lg_db=0 fall=last
let csa_wrapped = csa_ph_unity - 360 * floor((csa_ph_unity + 180) / 360)
let csa_pm_deg = 180 + csa_wrapped - 360 * (csa_wrapped gt 0)
let csa_ugf_mhz = csa_f_unity/1e6
print csa_pm_deg csa_ugf_mhz
.endc
.end
