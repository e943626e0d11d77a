Sopulse linearity bench: five charges 12 us apart, for the channel's INL under mismatch
.include $ROOT/benches/harness.spice
.include $ROOT/benches/host.spice
.include $ROOT/benches/test_inputs_at_rest.spice

* 80, 1.6, 48, 24 and 32 fC as triangles of 5 ns rise and 20 ns fall; the middle charges carry the bow
IPULSE SENSOR VSS PWL(0 0
+ 5u 0 5.005u 6.4u 5.025u 0
+ 17u 0 17.005u 0.128u 17.025u 0
+ 29u 0 29.005u 3.84u 29.025u 0
+ 41u 0 41.005u 1.92u 41.025u 0
+ 53u 0 53.005u 2.56u 53.025u 0)
VTRIG TRIG_SRC 0 PWL(0 0
+ 5.05u 0 5.052u {vdd} 5.35u {vdd} 5.352u 0
+ 17.05u 0 17.052u {vdd} 17.35u {vdd} 17.352u 0
+ 29.05u 0 29.052u {vdd} 29.35u {vdd} 29.352u 0
+ 41.05u 0 41.052u {vdd} 41.35u {vdd} 41.352u 0
+ 53.05u 0 53.052u {vdd} 53.35u {vdd} 53.352u 0)

.control
set num_threads=1
save v(xchannel.xdut.hold)
tran 2n 57u
meas tran held_80fc_v find v(xchannel.xdut.hold) at=7.2u
eprint xchannel.valid_d xchannel.code9_d xchannel.code8_d xchannel.code7_d xchannel.code6_d xchannel.code5_d xchannel.code4_d xchannel.code3_d xchannel.code2_d xchannel.code1_d xchannel.code0_d > codes.txt
.endc
.end
