Sopulse offsets bench: 1.6 fC, then 80 fC, for the pedestal and full-scale codes under mismatch
.include $ROOT/benches/harness.spice
.include $ROOT/benches/host.spice
.include $ROOT/benches/test_inputs_at_rest.spice

* Triangles of 5 ns rise and 20 ns fall; each trigger comes 50 ns after its pulse
IPULSE SENSOR VSS PWL(0 0 4u 0 4.005u 0.128u 4.025u 0 10u 0 10.005u 6.4u 10.025u 0)
VTRIG TRIG_SRC 0 PWL(0 0 4.05u 0 4.052u {vdd} 4.35u {vdd} 4.352u 0
+ 10.05u 0 10.052u {vdd} 10.35u {vdd} 10.352u 0)

.control
set num_threads=1
save v(xchannel.xdut.hold) v(xchannel.xdut.shaper_out)
tran 2n 14u
meas tran baseline_v find v(xchannel.xdut.shaper_out) at=3.95u
meas tran hold_80fc_v max v(xchannel.xdut.hold) from=10u to=12.2u
eprint xchannel.valid_d xchannel.code9_d xchannel.code8_d xchannel.code7_d xchannel.code6_d xchannel.code5_d xchannel.code4_d xchannel.code3_d xchannel.code2_d xchannel.code1_d xchannel.code0_d > codes.txt
.endc
.end
