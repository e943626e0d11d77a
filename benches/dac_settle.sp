Sopulse DAC settling: the hold node 45 ns after each of the upper plates switches, against its settled level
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

* Detector holds the node at 0.75 V, then is isolated before the first step
VIN IN_SRC 0 0.75
RIN IN_SRC IN 1k
VEN EN_SRC 0 PWL(0 {vdd} 0.5u {vdd} 0.502u 0)
XbufEnable EN_SRC EN VDD VSS ctrl_buffer
XbufBleed EN_SRC BLEED VDD VSS ctrl_buffer
VRST RST_SRC 0 0
XbufReset RST_SRC RST VDD VSS ctrl_buffer
Xpd IN HOLD EN BLEED RST IB_PD VDD VSS peak_detector

* Each of B9 to B4 switches and returns, 1 us apart, through the control buffers
VD9 D9_SRC 0 PWL(0 0 1u 0 1.0005u {vdd} 2u {vdd} 2.0005u 0)
VD8 D8_SRC 0 PWL(0 {vdd} 3u {vdd} 3.0005u 0 4u 0 4.0005u {vdd})
VD7 D7_SRC 0 PWL(0 {vdd} 5u {vdd} 5.0005u 0 6u 0 6.0005u {vdd})
VD6 D6_SRC 0 PWL(0 {vdd} 7u {vdd} 7.0005u 0 8u 0 8.0005u {vdd})
VD5 D5_SRC 0 PWL(0 {vdd} 9u {vdd} 9.0005u 0 10u 0 10.0005u {vdd})
VD4 D4_SRC 0 PWL(0 {vdd} 11u {vdd} 11.0005u 0 12u 0 12.0005u {vdd})
VD3 D3_SRC 0 {vdd}
VD2 D2_SRC 0 {vdd}
VD1 D1_SRC 0 {vdd}
VD0 D0_SRC 0 {vdd}
XbufD9 D9_SRC D9 VDD VSS ctrl_buffer
XbufD8 D8_SRC D8 VDD VSS ctrl_buffer
XbufD7 D7_SRC D7 VDD VSS ctrl_buffer
XbufD6 D6_SRC D6 VDD VSS ctrl_buffer
XbufD5 D5_SRC D5 VDD VSS ctrl_buffer
XbufD4 D4_SRC D4 VDD VSS ctrl_buffer
XbufD3 D3_SRC D3 VDD VSS ctrl_buffer
XbufD2 D2_SRC D2 VDD VSS ctrl_buffer
XbufD1 D1_SRC D1 VDD VSS ctrl_buffer
XbufD0 D0_SRC D0 VDD VSS ctrl_buffer
VSEL SEL_SRC 0 0
XbufRamp SEL_SRC RAMP_SEL VDD VSS ctrl_buffer
VRAMP RAMP 0 0
Xswitches D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 RAMP_SEL HOLD B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 RAMP VREF VDD VSS dac_switches
Xdac HOLD B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 VSS VSS sar_dac
Xpreamp HOLD VCMP PRE_P PRE_N IB_PRE VDD VSS preamp
CHOLD_WIRE HOLD VSS 60f
CD_WIRE9 D9 VSS 30f
CD_WIRE8 D8 VSS 30f
CD_WIRE7 D7 VSS 30f
CD_WIRE6 D6 VSS 30f
CD_WIRE5 D5 VSS 30f
CD_WIRE4 D4 VSS 30f

.control
set num_threads=1
save v(hold)
tran 1n 13.5u 0 1n
meas tran early0_v find v(hold) at=1.045u
meas tran late0_v find v(hold) at=1.9u
meas tran early1_v find v(hold) at=2.045u
meas tran late1_v find v(hold) at=2.9u
meas tran early2_v find v(hold) at=3.045u
meas tran late2_v find v(hold) at=3.9u
meas tran early3_v find v(hold) at=4.045u
meas tran late3_v find v(hold) at=4.9u
meas tran early4_v find v(hold) at=5.045u
meas tran late4_v find v(hold) at=5.9u
meas tran early5_v find v(hold) at=6.045u
meas tran late5_v find v(hold) at=6.9u
meas tran early6_v find v(hold) at=7.045u
meas tran late6_v find v(hold) at=7.9u
meas tran early7_v find v(hold) at=8.045u
meas tran late7_v find v(hold) at=8.9u
meas tran early8_v find v(hold) at=9.045u
meas tran late8_v find v(hold) at=9.9u
meas tran early9_v find v(hold) at=10.045u
meas tran late9_v find v(hold) at=10.9u
meas tran early10_v find v(hold) at=11.045u
meas tran late10_v find v(hold) at=11.9u
meas tran early11_v find v(hold) at=12.045u
meas tran late11_v find v(hold) at=12.9u
let residual_v = vector(12)
let residual_v[0] = abs(early0_v - late0_v)
let residual_v[1] = abs(early1_v - late1_v)
let residual_v[2] = abs(early2_v - late2_v)
let residual_v[3] = abs(early3_v - late3_v)
let residual_v[4] = abs(early4_v - late4_v)
let residual_v[5] = abs(early5_v - late5_v)
let residual_v[6] = abs(early6_v - late6_v)
let residual_v[7] = abs(early7_v - late7_v)
let residual_v[8] = abs(early8_v - late8_v)
let residual_v[9] = abs(early9_v - late9_v)
let residual_v[10] = abs(early10_v - late10_v)
let residual_v[11] = abs(early11_v - late11_v)
let settle_error_mv = maximum(residual_v) * 1e3
print settle_error_mv
.endc
.end
