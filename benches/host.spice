* Host side of the whole-channel benches: supplies, reference, clock, reset, sensor and the test inputs' impedances
.param vdd=1.8 vref=1.2

VDD VDD_SRC 0 {vdd}
RVDD VDD_SRC VDD 0.5
VSS VSS 0 0
VREF VREF_SRC 0 {vref}
RVREF VREF_SRC VREF 50

* Sensor: 2 pF and 1 nA of leakage out of IN; each bench adds its charge pulses on SENSOR
CSENSOR SENSOR VSS 2p
ILEAK SENSOR VSS 1n
RSENSOR SENSOR IN 20
* Operating-point hint. With some mismatch draws the solver can settle IN near -1000 V, where gmin carries the
* leakage and the feedback device is off, a state that no transient from power-up reaches.
.nodeset v(IN)=0.8

RINJ INJ_SRC INJ 50
RRAMP RAMP_SRC RAMP 50
RTEST TEST_SRC TEST_RAMP 50
RSHORT SHORT_SRC SHORT_SHAPING 50

VCLK CLK_SRC 0 PULSE(0 {vdd} 0 1n 1n 49n 100n)
RCLK CLK_SRC CLK 50
VRST RST_SRC 0 PWL(0 0 1u 0 1.002u {vdd})
RRST RST_SRC RST_N 50
RTRIG TRIG_SRC TRIG 50

Xchannel VDD VSS VREF IN INJ RAMP CLK RST_N TRIG TEST_RAMP SHORT_SHAPING
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID PILEUP BUSY sopulse_harness
