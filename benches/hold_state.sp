Sopulse hold state: the hold node's charge from a held level to the threshold, after a held peak and in ramp mode
.param vdd=1.8 vref=1.2
.include $ROOT/cells/bias.spice
.include $ROOT/cells/references.spice
.include $ROOT/cells/peak_detector.spice
.include $ROOT/cells/sar_dac.spice
.include $ROOT/cells/dac_switches.spice
.include $ROOT/cells/preamp.spice
.include $ROOT/cells/strongarm.spice
.include $ROOT/cells/ctrl_buffer.spice

* Hold node with every load that it has in the channel: detector, array and drivers, ramp gate, comparator
.subckt hold_node HOLD EN_SRC D9_SRC VREF VDD VSS

* bias and references
Xbias VDD VSS VG_F IB_CSA IB_OTA1 IB_OTA2 IB_PD IB_PRE bias
Xreferences VREF VSS VCM_FE VREF2 VCMP VCM_REPLICA BYPASS references
VBYPASS BYPASS_SRC 0 0
XbufBypass BYPASS_SRC BYPASS VDD VSS ctrl_buffer
XCSA_LOAD IB_CSA IB_CSA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOTA1_LOAD IB_OTA1 IB_OTA1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOTA2_LOAD IB_OTA2 IB_OTA2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
CVCMP_WIRE VCMP VSS 20f

* detector, its input back at the shaper's baseline, bleed and reset off
VIN IN_SRC 0 0.33
RIN IN_SRC IN 1k
VOFF OFF_SRC 0 0
XbufEnable EN_SRC EN VDD VSS ctrl_buffer
XbufBleed OFF_SRC BLEED VDD VSS ctrl_buffer
XbufReset OFF_SRC RST VDD VSS ctrl_buffer
CEN_WIRE EN VSS 30f
CBLEED_WIRE BLEED VSS 30f
CRST_WIRE RST VSS 30f
Xpd IN HOLD EN BLEED RST IB_PD VDD VSS peak_detector

* plates in their sampling state but the MSB's, which D9_SRC drives; ramp gate off
VON ON_SRC 0 {vdd}
XbufD9 D9_SRC D9 VDD VSS ctrl_buffer
XbufPlates ON_SRC D_HIGH VDD VSS ctrl_buffer
XbufRamp OFF_SRC RAMP_SEL VDD VSS ctrl_buffer
CD9_WIRE D9 VSS 30f
CD_HIGH_WIRE D_HIGH VSS 270f
CRAMP_SEL_WIRE RAMP_SEL VSS 30f
VRAMP RAMP_SRC 0 0
RRAMP RAMP_SRC RAMP 50
Xswitches D9 D_HIGH D_HIGH D_HIGH D_HIGH D_HIGH D_HIGH D_HIGH D_HIGH D_HIGH RAMP_SEL HOLD B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 RAMP VREF VDD VSS dac_switches
Xdac HOLD B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 VSS VSS sar_dac
CHOLD_WIRE HOLD VSS 60f

* comparator in reset
VCLK CLK_SRC 0 0
XbufClock CLK_SRC CLK VDD VSS ctrl_buffer
Xpreamp HOLD VCMP PRE_P PRE_N IB_PRE VDD VSS preamp
Xcomparator PRE_P PRE_N CLK CMP VDD VSS strongarm
CPRE_P_WIRE PRE_P VSS 5f
CPRE_N_WIRE PRE_N VSS 5f
CCMP_WIRE CMP VSS 10f
CCLK_WIRE CLK VSS 30f
.ends hold_node

* Supplies and reference
VDD VDD_SRC 0 {vdd}
RVDD VDD_SRC VDD 0.5
VSS VSS 0 0
VREF VREF_SRC 0 {vref}
RVREF VREF_SRC VREF 50

* Detector states
* After a peak, the detector tracks with its input under the held level until it is isolated at 0.5 us. In ramp
* mode it is isolated from the start.
VPEAK PEAK_SRC 0 PWL(0 {vdd} 0.5u {vdd} 0.5001u 0)
VRAMP_MODE RAMP_MODE_SRC 0 0
VLOW LOW_SRC 0 0
VMSB MSB_SRC 0 PWL(0 0 1.7u 0 1.7005u {vdd})

* Measuring sources: each hold node from its held level to the threshold in 1 us, as the SAR moves it
VHIGH_PEAK HIGH_PEAK 0 PWL(0 1.3 0.6u 1.3 1.6u {vref*83/120})
VHIGH_RAMP HIGH_RAMP 0 PWL(0 1.3 0.6u 1.3 1.6u {vref*83/120})
VLOW_PEAK LOW_PEAK 0 PWL(0 0.35 0.6u 0.35 1.6u {vref*83/120})
VLOW_RAMP LOW_RAMP 0 PWL(0 0.35 0.6u 0.35 1.6u {vref*83/120})

XhighPeak HIGH_PEAK PEAK_SRC LOW_SRC VREF VDD VSS hold_node
XhighRamp HIGH_RAMP RAMP_MODE_SRC MSB_SRC VREF VDD VSS hold_node
XlowPeak LOW_PEAK PEAK_SRC LOW_SRC VREF VDD VSS hold_node
XlowRamp LOW_RAMP RAMP_MODE_SRC LOW_SRC VREF VDD VSS hold_node

* Gear's rule, because the trapezoidal rule leaves a measuring source's current ringing after the isolation's
* kick, which put 0.1 LSB into the charge.
.options reltol=1e-4 method=gear
.control
set num_threads=1
save i(vhigh_peak) i(vhigh_ramp) i(vlow_peak) i(vlow_ramp)
tran 1n 1.9u 0 1n

* Charge into each hold node over the swing, and one LSB as the MSB plate's charge over 512
meas tran q_high_peak integ i(vhigh_peak) from=0.6u to=1.6u
meas tran q_high_ramp integ i(vhigh_ramp) from=0.6u to=1.6u
meas tran q_low_peak integ i(vlow_peak) from=0.6u to=1.6u
meas tran q_low_ramp integ i(vlow_ramp) from=0.6u to=1.6u
meas tran q_msb integ i(vhigh_ramp) from=1.65u to=1.9u
let q_lsb = abs(q_msb) / 512

* Positive where a held peak converts higher than the same level in ramp mode
let high_error_lsb = (abs(q_high_peak) - abs(q_high_ramp)) / q_lsb
let low_error_lsb = (abs(q_low_peak) - abs(q_low_ramp)) / q_lsb
let hold_state_error_lsb = abs(high_error_lsb)
if abs(low_error_lsb) > hold_state_error_lsb
  let hold_state_error_lsb = abs(low_error_lsb)
end
print q_lsb
print high_error_lsb
print low_error_lsb
print hold_state_error_lsb
.endc
.end
