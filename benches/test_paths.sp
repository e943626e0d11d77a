Sopulse test-path bench: injection between two sensor charges, ramp conversions, a small injection after a high ramp, then INJ back to rest
.include $ROOT/benches/harness.spice
.include $ROOT/benches/host.spice

* 1.6 fC at 4 us, 32 fC at 10 us and 48 fC at 16 us from the sensor, so that every corner's injection lies between two
IPULSE SENSOR VSS PWL(0 0 4u 0 4.005u 0.128u 4.025u 0 10u 0 10.005u 2.56u 10.025u 0 16u 0 16.005u 3.84u 16.025u 0
+ 112.6u 0 112.605u 0.128u 112.625u 0)

* INJ falls 0.4 V at 22 us (40 fC), then 16 mV at 48 us (1.6 fC), with 50 ns edges like the sensor's slowest pulse
* It returns to rest at 10 mV/us once the last conversion is over, then 18 us pass before the next charge.
VINJ INJ_SRC 0 PWL(0 1.0 22u 1.0 22.05u 0.6 48u 0.6 48.05u 0.584 53u 0.584 94.6u 1.0)

* Ramp mode from 27 to 46 us, with RAMP at 0.35, 0.85 and 1.30 V for its three conversions
VTEST TEST_SRC 0 PWL(0 0 27u 0 27.002u {vdd} 46u {vdd} 46.002u 0)
VRAMP RAMP_SRC 0 PWL(0 0.35 34u 0.35 34.01u 0.85 40u 0.85 40.01u 1.30)

* Standard shaping
VSHORT SHORT_SRC 0 0

VTRIG TRIG_SRC 0 PWL(0 0
+ 4.05u 0 4.052u {vdd} 4.35u {vdd} 4.352u 0
+ 10.05u 0 10.052u {vdd} 10.35u {vdd} 10.352u 0
+ 16.05u 0 16.052u {vdd} 16.35u {vdd} 16.352u 0
+ 22.05u 0 22.052u {vdd} 22.35u {vdd} 22.352u 0
+ 29u 0 29.002u {vdd} 29.3u {vdd} 29.302u 0
+ 35u 0 35.002u {vdd} 35.3u {vdd} 35.302u 0
+ 41u 0 41.002u {vdd} 41.3u {vdd} 41.302u 0
+ 48.05u 0 48.052u {vdd} 48.35u {vdd} 48.352u 0
+ 112.65u 0 112.652u {vdd} 112.95u {vdd} 112.952u 0)

.control
set num_threads=1
save v(xchannel.xdut.hold) v(ramp) i(vinj) v(xchannel.xdut.shaper_out)
tran 2n 117u 0 2n
meas tran injected_40_c integ i(vinj) from=21.9u to=27u
meas tran injected_small_c integ i(vinj) from=47.9u to=53u
let injected_fc = abs(injected_40_c) * 1e15
let injected_small_fc = abs(injected_small_c) * 1e15
print injected_fc injected_small_fc

* Baseline before the return, at its end and when the last charge arrives
meas tran rest_before_v find v(xchannel.xdut.shaper_out) at=53u
meas tran rest_returned_v find v(xchannel.xdut.shaper_out) at=94.6u
meas tran rest_after_wait_v find v(xchannel.xdut.shaper_out) at=112.55u
* Hold node against RAMP just before the detector's isolation ends the ramp's wait
let gap = v(xchannel.xdut.hold) - v(ramp)
meas tran ramp_low_gap_v find gap at=31.2u
meas tran ramp_mid_gap_v find gap at=37.2u
meas tran ramp_high_gap_v find gap at=43.2u
eprint xchannel.valid_d xchannel.code9_d xchannel.code8_d xchannel.code7_d xchannel.code6_d xchannel.code5_d xchannel.code4_d xchannel.code3_d xchannel.code2_d xchannel.code1_d xchannel.code0_d > codes.txt
.endc
.end
