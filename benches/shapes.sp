Sopulse shapes bench: 64 fC as a 1/4 ns triangle, a 10/40 ns triangle and a 50 ns square
.include $ROOT/benches/harness.spice
.include $ROOT/benches/host.spice
.include $ROOT/benches/test_inputs_at_rest.spice

IPULSE SENSOR VSS PWL(0 0
+ 5u 0 5.001u 25.6u 5.005u 0
+ 17u 0 17.01u 2.56u 17.05u 0
+ 29u 0 29.0001u 1.28u 29.05u 1.28u 29.0501u 0)
VTRIG TRIG_SRC 0 PWL(0 0
+ 5.05u 0 5.052u {vdd} 5.35u {vdd} 5.352u 0
+ 17.05u 0 17.052u {vdd} 17.35u {vdd} 17.352u 0
+ 29.05u 0 29.052u {vdd} 29.35u {vdd} 29.352u 0)

.control
set num_threads=1
save v(xchannel.xdut.hold) v(xchannel.xdut.shaper_out)
tran 2n 34u
meas tran hold_fast_v max v(xchannel.xdut.hold) from=5u to=7u
meas tran hold_slow_v max v(xchannel.xdut.hold) from=17u to=19u
meas tran hold_square_v max v(xchannel.xdut.hold) from=29u to=31u
* shaper pulses for the datasheet
wrdata shaper_pulses.txt v(xchannel.xdut.shaper_out)
eprint xchannel.valid_d xchannel.code9_d xchannel.code8_d xchannel.code7_d xchannel.code6_d xchannel.code5_d xchannel.code4_d xchannel.code3_d xchannel.code2_d xchannel.code1_d xchannel.code0_d > codes.txt
.endc
.end
