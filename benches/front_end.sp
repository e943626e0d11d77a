Sopulse front-end linearity: shaper peaks of six charges, with the detector as load
.include $ROOT/benches/frontend.spice
.include $ROOT/benches/detector_tracking.spice

* 80, 1.6, 64, 8, 48 and 24 fC as 10 ns triangles, 12 us apart
IPULSE SENSOR VSS PWL(0 0
+ 5u 0 5.005u 16u 5.01u 0
+ 17u 0 17.005u 0.32u 17.01u 0
+ 29u 0 29.005u 12.8u 29.01u 0
+ 41u 0 41.005u 1.6u 41.01u 0
+ 53u 0 53.005u 9.6u 53.01u 0
+ 65u 0 65.005u 4.8u 65.01u 0)

* KLU, as in the whole-channel harness: the same levels as the default solver at ff_hot_1v7, with 11% less CPU
.option klu
.control
set num_threads=1
save v(SHAPER_OUT)
tran 1n 68u 0 1n
meas tran base0_v find v(SHAPER_OUT) at=4.95u
meas tran peak0_v max v(SHAPER_OUT) from=5u to=8u
meas tran base1_v find v(SHAPER_OUT) at=16.95u
meas tran peak1_v max v(SHAPER_OUT) from=17u to=20u
meas tran base2_v find v(SHAPER_OUT) at=28.95u
meas tran peak2_v max v(SHAPER_OUT) from=29u to=32u
meas tran base3_v find v(SHAPER_OUT) at=40.95u
meas tran peak3_v max v(SHAPER_OUT) from=41u to=44u
meas tran base4_v find v(SHAPER_OUT) at=52.95u
meas tran peak4_v max v(SHAPER_OUT) from=53u to=56u
meas tran base5_v find v(SHAPER_OUT) at=64.95u
meas tran peak5_v max v(SHAPER_OUT) from=65u to=68u
.endc
.end
