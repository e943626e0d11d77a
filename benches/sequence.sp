Sopulse trigger sequence bench: a pulse whose trigger is ignored while busy, a long trigger, a trigger over the end of BUSY, a pile-up
.include $ROOT/benches/harness.spice
.include $ROOT/benches/host.spice
.include $ROOT/benches/test_inputs_at_rest.spice

* 8 fC alone at 4 us, 40 fC at 12 us, 80 fC at 15.5 us whose trigger comes while busy, 8 fC at 22 us,
* then 24 fC at 30 us with a 5 us trigger and 24 fC at 38 us followed by a trigger over the end of BUSY.
* Last, 8 fC at 50 us and 80 fC 0.25 us before its detector is isolated, with a trigger 0.1 us after it.
IPULSE SENSOR VSS PWL(0 0
+ 4u 0 4.005u 0.64u 4.025u 0
+ 12u 0 12.005u 3.2u 12.025u 0
+ 15.5u 0 15.505u 6.4u 15.525u 0
+ 22u 0 22.005u 0.64u 22.025u 0
+ 30u 0 30.005u 1.92u 30.025u 0
+ 38u 0 38.005u 1.92u 38.025u 0
+ 50u 0 50.005u 0.64u 50.025u 0
+ 52.05u 0 52.055u 6.4u 52.075u 0)
VTRIG TRIG_SRC 0 PWL(0 0
+ 4.05u 0 4.052u {vdd} 4.35u {vdd} 4.352u 0
+ 12.05u 0 12.052u {vdd} 12.35u {vdd} 12.352u 0
+ 15.55u 0 15.552u {vdd} 15.85u {vdd} 15.852u 0
+ 22.05u 0 22.052u {vdd} 22.35u {vdd} 22.352u 0
+ 30.05u 0 30.052u {vdd} 35.05u {vdd} 35.052u 0
+ 38.05u 0 38.052u {vdd} 38.35u {vdd} 38.352u 0
+ 41.5u 0 41.502u {vdd} 43u {vdd} 43.002u 0
+ 50.05u 0 50.052u {vdd} 50.35u {vdd} 50.352u 0
+ 52.15u 0 52.152u {vdd} 52.45u {vdd} 52.452u 0)

.control
set num_threads=1
save v(xchannel.xdut.hold) v(busy)
tran 2n 60u
meas tran hold_at_22us_v find v(xchannel.xdut.hold) at=22u
meas tran busy_end_us when v(busy)=0.9 fall=last
eprint xchannel.valid_d xchannel.code9_d xchannel.code8_d xchannel.code7_d xchannel.code6_d xchannel.code5_d xchannel.code4_d xchannel.code3_d xchannel.code2_d xchannel.code1_d xchannel.code0_d > codes.txt
eprint xchannel.valid_d xchannel.pileup_d > pileup.txt
.endc
.end
