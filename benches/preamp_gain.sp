Sopulse preamp gain: low-frequency differential gain with both inputs at VCMP
.param vdd=1.8 vref=1.2
.include $ROOT/cells/bias.spice
.include $ROOT/cells/references.spice
.include $ROOT/cells/preamp.spice
.include $ROOT/cells/ctrl_buffer.spice
.include $ROOT/cells/strongarm.spice

* Supplies, reference and bias
VDD VDD_SRC 0 {vdd}
RVDD VDD_SRC VDD 0.5
VSS VSS 0 0
VREF VREF_SRC 0 {vref}
RVREF VREF_SRC VREF 50
Xbias VDD VSS VG_F IB_CSA IB_OTA1 IB_OTA2 IB_PD IB_PRE bias
Xreferences VREF VSS VCM_FE VREF2 VCMP VCM_REPLICA BYPASS references
VBYPASS BYPASS_SRC 0 0
XbufBypass BYPASS_SRC BYPASS VDD VSS ctrl_buffer
XCSA_LOAD IB_CSA IB_CSA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOTA1_LOAD IB_OTA1 IB_OTA1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOTA2_LOAD IB_OTA2 IB_OTA2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD_LOAD IB_PD IB_PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Hold node on VCMP itself, the small signal between them
VIN HOLD VCMP DC 0 AC 1

* StrongARM in reset as the load
VCLK CLK_SRC 0 0
XbufClock CLK_SRC CLK VDD VSS ctrl_buffer
Xpreamp HOLD VCMP PRE_P PRE_N IB_PRE VDD VSS preamp
Xcomparator PRE_P PRE_N CLK CMP VDD VSS strongarm
CPRE_P_WIRE PRE_P VSS 5f
CPRE_N_WIRE PRE_N VSS 5f

.control
set num_threads=1
op
let output_cm_v = (v(pre_p) + v(pre_n)) / 2
let vcmp_v = v(vcmp)
print output_cm_v vcmp_v
ac lin 1 1k 1k
let preamp_gain = mag(v(pre_p) - v(pre_n))
print preamp_gain
.endc
.end
