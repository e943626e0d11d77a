Sopulse trigger sequence bench: an ignored trigger, long triggers, pile-ups and events on the last pulse's tail in both shaping modes
.include $ROOT/benches/harness.spice
.include $ROOT/benches/host.spice

* Test inputs at rest
VINJ INJ_SRC 0 1.0
VRAMP RAMP_SRC 0 0
VTEST TEST_SRC 0 0

* Short shaping from 50 us, served once the pile-up event's hold reset ends. The operating point is the standard mode's.
VSHORT SHORT_SRC 0 PWL(0 0 50u 0 50.002u {vdd})

* Standard mode: 8 fC alone at 4 us, 40 fC at 12 us, 80 fC at 15.5 us whose trigger comes while busy, 8 fC at 22 us,
* then 24 fC at 26.5 us, 4.5 us after the last trigger, with a 5 us trigger, and 24 fC at 34.5 us followed by a
* trigger over the end of BUSY. Then 8 fC at 46.5 us and 80 fC 0.25 us before its detector is isolated, with a
* trigger 0.1 us after it.
* Short mode: 8 fC at 58.1 us with a trigger of the longest allowed width and 40 fC 0.1 us after its fall, with a
* trigger after the shortest allowed low time. Then 80 fC at 63 us, and 8 fC 3.6 us after its trigger.
IPULSE SENSOR VSS PWL(0 0
+ 4u 0 4.005u 0.64u 4.025u 0
+ 12u 0 12.005u 3.2u 12.025u 0
+ 15.5u 0 15.505u 6.4u 15.525u 0
+ 22u 0 22.005u 0.64u 22.025u 0
+ 26.5u 0 26.505u 1.92u 26.525u 0
+ 34.5u 0 34.505u 1.92u 34.525u 0
+ 46.5u 0 46.505u 0.64u 46.525u 0
+ 48.55u 0 48.555u 6.4u 48.575u 0
+ 58.1u 0 58.105u 0.64u 58.125u 0
+ 58.55u 0 58.555u 3.2u 58.575u 0
+ 63u 0 63.005u 6.4u 63.025u 0
+ 66.6u 0 66.605u 0.64u 66.625u 0)
VTRIG TRIG_SRC 0 PWL(0 0
+ 4.05u 0 4.052u {vdd} 4.35u {vdd} 4.352u 0
+ 12.05u 0 12.052u {vdd} 12.35u {vdd} 12.352u 0
+ 15.55u 0 15.552u {vdd} 15.85u {vdd} 15.852u 0
+ 22.05u 0 22.052u {vdd} 22.35u {vdd} 22.352u 0
+ 26.55u 0 26.552u {vdd} 31.55u {vdd} 31.552u 0
+ 34.55u 0 34.552u {vdd} 34.85u {vdd} 34.852u 0
+ 38u 0 38.002u {vdd} 39.5u {vdd} 39.502u 0
+ 46.55u 0 46.552u {vdd} 46.85u {vdd} 46.852u 0
+ 48.65u 0 48.652u {vdd} 48.95u {vdd} 48.952u 0
+ 58.15u 0 58.152u {vdd} 58.45u {vdd} 58.452u 0
+ 58.65u 0 58.652u {vdd} 58.95u {vdd} 58.952u 0
+ 63.05u 0 63.052u {vdd} 63.35u {vdd} 63.352u 0
+ 66.65u 0 66.652u {vdd} 66.95u {vdd} 66.952u 0)

.control
set num_threads=1
save v(xchannel.xdut.hold) v(busy)
tran 2n 69.5u
meas tran hold_at_22us_v find v(xchannel.xdut.hold) at=22u
meas tran busy_end_us when v(busy)=0.9 fall=last
eprint xchannel.valid_d xchannel.code9_d xchannel.code8_d xchannel.code7_d xchannel.code6_d xchannel.code5_d xchannel.code4_d xchannel.code3_d xchannel.code2_d xchannel.code1_d xchannel.code0_d > codes.txt
eprint xchannel.valid_d xchannel.pileup_d > pileup.txt
.endc
.end
