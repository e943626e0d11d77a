Sopulse baseline bench: CSA, shaper and peak detector load, 80 fC, its tail 4 and 6 us later
.include $ROOT/benches/frontend.spice
.include $ROOT/benches/detector_tracking.spice

* 80 fC as a 10 ns triangle at 20 us
IPULSE SENSOR VSS PWL(0 0 20u 0 20.005u 16u 20.01u 0)

.control
set num_threads=1
save v(SHAPER_OUT) v(CSA_OUT) v(HOLD) v(IN) v(SUM1)
tran 5n 26.5u 0 20n
meas tran base_v find v(SHAPER_OUT) at=19.9u
* CSA input and OTA 1's sum node before the pulse: the PZ copies and the feedback device see their difference
meas tran csa_in_v find v(IN) at=19.9u
meas tran sum1_v find v(SUM1) at=19.9u
meas tran top_v max v(SHAPER_OUT) from=20u to=23u
meas tran early_v find v(SHAPER_OUT) at=24u
meas tran late_v find v(SHAPER_OUT) at=26u
let peak_v = top_v - base_v
let level = base_v + 0.999 * peak_v
meas tran rise_t when v(SHAPER_OUT)=level rise=1 from=20u
meas tran fall_t when v(SHAPER_OUT)=level fall=1 from=20u
let peak_time_us = ((rise_t + fall_t) / 2 - 20u) * 1e6
print peak_v peak_time_us
.endc
.end
