Sopulse short-mode channel bench: mode changes, ten charges 7 us apart and three pulse shapes in the short mode
.include $ROOT/benches/harness.spice
.include $ROOT/benches/host.spice

* Test inputs at rest
VINJ INJ_SRC 0 1.0
VRAMP RAMP_SRC 0 0
VTEST TEST_SRC 0 0

* Short shaping from 1.5 us, then standard again from 102 us. The operating point is the standard mode's.
VSHORT SHORT_SRC 0 PWL(0 0 1.5u 0 1.502u {vdd} 102u {vdd} 102.002u 0)

* 48 fC, the first conversion after the change to the short mode
* 80, 1.6, 64, 8, 56, 16, 48, 24, 40 and 32 fC as triangles of 5 ns rise and 20 ns fall, from 13 us
* 64 fC as a 1/4 ns triangle, a 10/40 ns triangle and a 50 ns square, from 83 us
* 24 fC twice in the standard mode, the first right after the change back, the second 12 us later
IPULSE SENSOR VSS PWL(0 0
+ 6u 0 6.005u 3.84u 6.025u 0
+ 13u 0 13.005u 6.4u 13.025u 0
+ 20u 0 20.005u 0.128u 20.025u 0
+ 27u 0 27.005u 5.12u 27.025u 0
+ 34u 0 34.005u 0.64u 34.025u 0
+ 41u 0 41.005u 4.48u 41.025u 0
+ 48u 0 48.005u 1.28u 48.025u 0
+ 55u 0 55.005u 3.84u 55.025u 0
+ 62u 0 62.005u 1.92u 62.025u 0
+ 69u 0 69.005u 3.2u 69.025u 0
+ 76u 0 76.005u 2.56u 76.025u 0
+ 83u 0 83.001u 25.6u 83.005u 0
+ 90u 0 90.01u 2.56u 90.05u 0
+ 97u 0 97.0001u 1.28u 97.05u 1.28u 97.0501u 0
+ 106u 0 106.005u 1.92u 106.025u 0
+ 118u 0 118.005u 1.92u 118.025u 0)
VTRIG TRIG_SRC 0 PWL(0 0
+ 6.05u 0 6.052u {vdd} 6.35u {vdd} 6.352u 0
+ 13.05u 0 13.052u {vdd} 13.35u {vdd} 13.352u 0
+ 20.05u 0 20.052u {vdd} 20.35u {vdd} 20.352u 0
+ 27.05u 0 27.052u {vdd} 27.35u {vdd} 27.352u 0
+ 34.05u 0 34.052u {vdd} 34.35u {vdd} 34.352u 0
+ 41.05u 0 41.052u {vdd} 41.35u {vdd} 41.352u 0
+ 48.05u 0 48.052u {vdd} 48.35u {vdd} 48.352u 0
+ 55.05u 0 55.052u {vdd} 55.35u {vdd} 55.352u 0
+ 62.05u 0 62.052u {vdd} 62.35u {vdd} 62.352u 0
+ 69.05u 0 69.052u {vdd} 69.35u {vdd} 69.352u 0
+ 76.05u 0 76.052u {vdd} 76.35u {vdd} 76.352u 0
+ 83.05u 0 83.052u {vdd} 83.35u {vdd} 83.352u 0
+ 90.05u 0 90.052u {vdd} 90.35u {vdd} 90.352u 0
+ 97.05u 0 97.052u {vdd} 97.35u {vdd} 97.352u 0
+ 106.05u 0 106.052u {vdd} 106.35u {vdd} 106.352u 0
+ 118.05u 0 118.052u {vdd} 118.35u {vdd} 118.352u 0)

.control
set num_threads=1
save v(xchannel.xdut.hold) v(xchannel.xdut.shaper_out) i(vdd)
tran 2n 123u
* Analog supply over the ten charges, events at 143 kHz in the short mode
meas tran idd_avg avg i(vdd) from=12u to=82u
let analog_idd_ma = -idd_avg * 1e3
print analog_idd_ma
* shaper pulses for the datasheet
wrdata shaper_pulses.txt v(xchannel.xdut.shaper_out)
eprint xchannel.valid_d xchannel.code9_d xchannel.code8_d xchannel.code7_d xchannel.code6_d xchannel.code5_d xchannel.code4_d xchannel.code3_d xchannel.code2_d xchannel.code1_d xchannel.code0_d > codes.txt
eprint xchannel.valid_d xchannel.pileup_d > pileup.txt
.endc
.end
