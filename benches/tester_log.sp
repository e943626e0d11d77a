Sopulse tester-log bench: five INJ steps from 1.6 to 80 fC by the production-test sequence, in either shaping mode
.include $ROOT/benches/harness.spice
.include $ROOT/benches/host.spice

* Shaping mode, 1 for the short one (make tester-log MODE=short)
.param short_mode=0

VRAMP RAMP_SRC 0 0
VTEST TEST_SRC 0 0

* SHORT_SHAPING is held from time zero. In the short mode its change is served only after the hold reset that
* follows RST_N, and the 30-cycle reset it runs ends just before the first trigger reaches the control. A first
* step earlier than 5 us would be lost to that reset.
VSHORT SHORT_SRC 0 {short_mode*vdd}

* Falling steps of 80, 800, 16, 240 and 480 mV (8, 80, 1.6, 24 and 48 fC) with 50 ns edges like the sensor's slowest
* pulse. After each conversion INJ climbs back to 1.0 V at 10 mV/us, then 18 us pass before the next step. The
* last step's return is left out because no conversion follows it.
VINJ INJ_SRC 0 PWL(0 1.0
+ 5u 1.0 5.05u 0.92 10u 0.92 18u 1.0
+ 36u 1.0 36.05u 0.2 41u 0.2 121u 1.0
+ 139u 1.0 139.05u 0.984 144u 0.984 145.6u 1.0
+ 163.6u 1.0 163.65u 0.76 168.6u 0.76 192.6u 1.0
+ 210.6u 1.0 210.65u 0.52)

VTRIG TRIG_SRC 0 PWL(0 0
+ 5.05u 0 5.052u {vdd} 5.35u {vdd} 5.352u 0
+ 36.05u 0 36.052u {vdd} 36.35u {vdd} 36.352u 0
+ 139.05u 0 139.052u {vdd} 139.35u {vdd} 139.352u 0
+ 163.65u 0 163.652u {vdd} 163.95u {vdd} 163.952u 0
+ 210.65u 0 210.652u {vdd} 210.95u {vdd} 210.952u 0)

.control
set num_threads=1
save v(inj) v(short_shaping) v(vdd) v(xchannel.xdut.hold) v(xchannel.xdut.shaper_out)
tran 2n 216u

* Step at the pin, from rest just before the edge to the level 1 us after it
meas tran rest1_v find v(inj) at=4.9u
meas tran low1_v find v(inj) at=6u
meas tran rest2_v find v(inj) at=35.9u
meas tran low2_v find v(inj) at=37u
meas tran rest3_v find v(inj) at=138.9u
meas tran low3_v find v(inj) at=140u
meas tran rest4_v find v(inj) at=163.5u
meas tran low4_v find v(inj) at=164.6u
meas tran rest5_v find v(inj) at=210.5u
meas tran low5_v find v(inj) at=211.6u
let step1_v = low1_v - rest1_v
let step2_v = low2_v - rest2_v
let step3_v = low3_v - rest3_v
let step4_v = low4_v - rest4_v
let step5_v = low5_v - rest5_v
print step1_v step2_v step3_v step4_v step5_v

* Shaping pin over the whole run, judged against the supply
meas tran shaping_low_v min v(short_shaping) from=0 to=216u
meas tran shaping_high_v max v(short_shaping) from=0 to=216u
meas tran supply_v find v(vdd) at=4.9u

* Baseline just before each step, after the 18 us wait
meas tran base1_v find v(xchannel.xdut.shaper_out) at=4.9u
meas tran base2_v find v(xchannel.xdut.shaper_out) at=35.9u
meas tran base3_v find v(xchannel.xdut.shaper_out) at=138.9u
meas tran base4_v find v(xchannel.xdut.shaper_out) at=163.5u
meas tran base5_v find v(xchannel.xdut.shaper_out) at=210.5u
eprint xchannel.valid_d xchannel.code9_d xchannel.code8_d xchannel.code7_d xchannel.code6_d xchannel.code5_d xchannel.code4_d xchannel.code3_d xchannel.code2_d xchannel.code1_d xchannel.code0_d > codes.txt
.endc
.end
