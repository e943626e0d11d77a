Sopulse comparator decision: 0.28 mV either side of VCMP, preamp as schematic into the StrongARM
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
CVCMP_WIRE VCMP VSS 20f

* Hold node 0.28 mV (a quarter LSB) above VCMP, then below, above and below. Each step comes 1 ns
* after the latch resets, where the converter's plates switch.
VIN HOLD_SRC VCMP PWL(0 0.28m 151.5n 0.28m 152n -0.28m 251.5n -0.28m 252n 0.28m 351.5n 0.28m 352n -0.28m)
RHOLD HOLD_SRC HOLD 50
CHOLD_WIRE HOLD VSS 60f

* StrongARM clocked at 10 MHz: it resets for 50 ns and decides while its clock is high
VCLK CLK_SRC 0 PULSE(0 {vdd} 100n 0.5n 0.5n 49.5n 100n)
XbufClock CLK_SRC CLK VDD VSS ctrl_buffer
Xpreamp HOLD VCMP PRE_P PRE_N IB_PRE VDD VSS preamp
Xcomparator PRE_P PRE_N CLK CMP VDD VSS strongarm
CPRE_P_WIRE PRE_P VSS 5f
CPRE_N_WIRE PRE_N VSS 5f
CCMP_WIRE CMP VSS 10f
CCLK_WIRE CLK VSS 30f
.nodeset v(xcomparator.q)=0 v(xcomparator.qb)={vdd}
.options reltol=1e-4

.control
set num_threads=1
tran 0.1n 500n
let half = v(vdd)[0] / 2

* Each decision as the output's level at the end of the clock's high half, then the delay to it
meas tran out_1 FIND v(cmp) AT=149n
meas tran out_2 FIND v(cmp) AT=249n
meas tran out_3 FIND v(cmp) AT=349n
meas tran out_4 FIND v(cmp) AT=449n
let wrong_decisions = (out_1 lt half) + (out_2 gt half) + (out_3 lt half) + (out_4 gt half)
print wrong_decisions

* A wrong decision leaves the output without its edge, so the delays are only measured after four right ones
if wrong_decisions eq 0
  meas tran delay_1 TRIG v(clk) VAL=$&half RISE=1 TARG v(cmp) VAL=$&half RISE=1
  meas tran delay_2 TRIG v(clk) VAL=$&half RISE=2 TARG v(cmp) VAL=$&half FALL=1
  meas tran delay_3 TRIG v(clk) VAL=$&half RISE=3 TARG v(cmp) VAL=$&half RISE=2
  meas tran delay_4 TRIG v(clk) VAL=$&half RISE=4 TARG v(cmp) VAL=$&half FALL=2
  let decision_ns = max(max(delay_1, delay_2), max(delay_3, delay_4)) * 1e9
  print decision_ns
end
.endc
.end
