Sopulse ramp gate: the hold node against RAMP at the end of the 2 us wait, over the detector's range
.param vdd=1.8 vref=1.2
.include $ROOT/cells/bias.spice
.include $ROOT/cells/references.spice
.include $ROOT/cells/peak_detector.spice
.include $ROOT/cells/sar_dac.spice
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

* Detector tracking the baseline until 1 us, then isolated with the bleed off as the wait begins
VIN IN_SRC 0 0.33
RIN IN_SRC IN 1k
VEN EN_SRC 0 PWL(0 {vdd} 1u {vdd} 1.002u 0)
XbufEnable EN_SRC EN VDD VSS ctrl_buffer
XbufBleed EN_SRC BLEED VDD VSS ctrl_buffer
VRST RST_SRC 0 0
XbufReset RST_SRC RST VDD VSS ctrl_buffer
Xpd IN HOLD EN BLEED RST IB_PD VDD VSS peak_detector

* Ramp gate closed for the 2 us wait, plates in their sampling state
VSEL SEL_SRC 0 PWL(0 0 1u 0 1.002u {vdd})
XbufRamp SEL_SRC RAMP_SEL VDD VSS ctrl_buffer
VRAMP RAMP_SRC 0 0.8
RRAMP RAMP_SRC RAMP 50
VPLATES PLATES_SRC 0 {vdd}
XbufPlates PLATES_SRC D_HIGH VDD VSS ctrl_buffer
XbufMsb RST_SRC D_LOW VDD VSS ctrl_buffer
Xswitches D_LOW D_HIGH D_HIGH D_HIGH D_HIGH D_HIGH D_HIGH D_HIGH D_HIGH D_HIGH RAMP_SEL HOLD B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 RAMP VREF VDD VSS dac_switches
Xdac HOLD B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 VSS VSS sar_dac
Xpreamp HOLD VCMP PRE_P PRE_N IB_PRE VDD VSS preamp
CHOLD_WIRE HOLD VSS 60f

.control
set num_threads=1
save v(hold) v(ramp)
let worst_mv = 0
let worst_level_v = 0
foreach level 0.30 0.40 0.50 0.60 0.70 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35
  alter vramp dc = $level
  tran 5n 3.002u 0 5n
  let gap = v(hold) - v(ramp)
  meas tran gap_v find gap at=3.002u
  let gap_mv = abs(gap_v) * 1e3
  if gap_mv > const.worst_mv
    let const.worst_mv = gap_mv
    let const.worst_level_v = $level
  end
  destroy
end
let settle_error_mv = const.worst_mv
let settle_worst_level_v = const.worst_level_v
print settle_error_mv settle_worst_level_v
.endc
.end
