Sopulse power-up bench: front end, bias and references from all-zero supplies
.param vdd=1.8 vref=1.2 release=109u
.include $ROOT/benches/frontend_core.spice

* Supplies ramped from zero over 10 us
VDD VDD_SRC 0 DC {vdd} PWL(0 0 10u {vdd})
RVDD VDD_SRC VDD 0.5
VSS VSS 0 0
VREF VREF_SRC 0 DC {vref} PWL(0 0 10u {vref})
RVREF VREF_SRC VREF 50

* Logic outputs during and after reset
* They follow VDD while the host holds RST_N low. The logic releases BYPASS two clocks after RST_N rises,
* and the hold reset ends 8 clocks later with the bleed on.
VLOW LOW_SRC 0 0
VSHORT SHORT_SRC 0 0
VPLATES PLATES_SRC 0 DC {vdd} PWL(0 0 10u {vdd})
VEN EN_SRC 0 DC {vdd} PWL(0 0 10u {vdd})
VBYPASS BYPASS_SRC 0 DC 0 PWL(0 0 10u {vdd} {release+0.2u} {vdd} {release+0.202u} 0)
VRST RST_SRC 0 DC 0 PWL(0 0 10u {vdd} {release+1u} {vdd} {release+1.002u} 0)
VBLEED BLEED_SRC 0 DC {vdd} PWL(0 0 {release+1u} 0 {release+1.002u} {vdd})

.control
set num_threads=1

* settled level, bypass off
op
set settled = "$&v(SHAPER_OUT)"

* from zero, every node at zero
save v(VDD) v(SHAPER_OUT) v(VCM_FE) v(VREF2) v(VG_F) v(VREF) v(VCM_REPLICA) v(BYPASS) v(CSA_OUT)
tran 50n 1.5m 0 1u uic
let settled_v = $settled
let lsb = 1.12e-3
print settled_v
let miss = abs(v(SHAPER_OUT) - settled_v) - lsb
let v90 = 0.9*vecmax(v(VDD))
meas tran t90 when v(VDD)=v90 rise=1
meas tran end_miss find miss at=1.5m
meas tran end_v find v(SHAPER_OUT) at=1.5m

* last exit from the 1 LSB band; still outside at the end reads as the run's length
let ready_time_us = 1500
meas tran t_in when miss=0 cross=last
if end_miss < 0
  let ready_time_us = (t_in - t90)*1e6
end
print ready_time_us
wrdata power_up.txt v(SHAPER_OUT) v(VCM_FE) v(VREF2) v(VG_F) v(VREF) v(VCM_REPLICA) v(BYPASS) v(CSA_OUT)
.endc
.end
