Sopulse hold leakage: every device on the hold node with the detector isolated and the bleed off
.param vdd=1.8 vref=1.2
.include $ROOT/cells/bias.spice
.include $ROOT/cells/references.spice
.include $ROOT/cells/peak_detector.spice
.include $ROOT/cells/dac_switches.spice
.include $ROOT/cells/preamp.spice
.include $ROOT/cells/ctrl_buffer.spice

* Supplies, reference and bias
VDD VDD_SRC 0 {vdd}
RVDD VDD_SRC VDD 0.5
VSS VSS 0 0
VREF VREF_SRC 0 {vref}
RVREF VREF_SRC VREF 50
Xbias VDD VSS VG_F IB_CSA IB_OTA1 IB_OTA2 IB_PD IB_PRE bias
Xreferences VREF VSS VCM_FE VREF2 VCMP VCM_REPLICA BYPASS references
* Filter bypass off, as the logic leaves it once out of reset
VBYPASS BYPASS_SRC 0 0
XbufBypass BYPASS_SRC BYPASS VDD VSS ctrl_buffer
XCSA_LOAD IB_CSA IB_CSA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOTA1_LOAD IB_OTA1 IB_OTA1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOTA2_LOAD IB_OTA2 IB_OTA2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Hold node forced by the sweep source
VHOLD HOLD 0 0.8

* Shaper output back at its baseline while the peak is held
VIN IN_SRC 0 0.3
RIN IN_SRC IN 1k

* Detector isolated, bleed and reset off
VCTRL CTRL_SRC 0 0
XbufControl CTRL_SRC CTRL VDD VSS ctrl_buffer
Xpd IN HOLD CTRL CTRL CTRL IB_PD VDD VSS peak_detector

* Ramp gate off with RAMP at rest, plates in their sampling state
VRAMP RAMP 0 0
VPLATES PLATES_SRC 0 {vdd}
XbufPlates PLATES_SRC D_HIGH VDD VSS ctrl_buffer
XbufMsb CTRL_SRC D_LOW VDD VSS ctrl_buffer
Xswitches D_LOW D_HIGH D_HIGH D_HIGH D_HIGH D_HIGH D_HIGH D_HIGH D_HIGH D_HIGH CTRL HOLD B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 RAMP VREF VDD VSS dac_switches

* Preamp input
Xpreamp HOLD VCMP PRE_P PRE_N IB_PRE VDD VSS preamp

.control
set num_threads=1
dc VHOLD 0.3 1.35 0.05
let leak_na = abs(i(vhold)) * 1e9
meas dc hold_leakage_na max leak_na
meas dc leakage_at_low_na find leak_na at=0.3
meas dc leakage_at_high_na find leak_na at=1.35
.endc
.end
