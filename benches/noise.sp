Sopulse noise bench: CSA and shaper with the sensor's leakage shot noise
.include $ROOT/benches/frontend.spice
.include $ROOT/benches/detector_tracking.spice

* 2 fC as a 10 ns triangle at 20 us for the gain
IPULSE SENSOR VSS DC 0 AC 1 PWL(0 0 20u 0 20.005u 0.4u 20.01u 0)

* Shot noise of the leakage, 2qI for 1 nA
* The ideal source is noiseless, so a resistor with 4kT/R = 2qI at 300.15 K drives a CCCS into the sensor.
* ngspice gives a resistor with an instance temp a noise temperature of 300.15 K plus temp at every corner,
* so temp=0 is the setting for 300.15 K.
RSHOT SHOT VSS 51.73Meg temp=0
VSHOT SHOT VSS 0
FSHOT VSS SENSOR VSHOT 1

.control
set num_threads=1
* From 1 Hz, because no baseline restorer removes the slow drift of V_BL. The last argument lists each
* device's integrated noise in noise2, which the post script adds up by block.
noise v(SHAPER_OUT) IPULSE dec 20 1 100meg 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
let noise_total_v = onoise_total
print noise_total_v

* device list
set filetype=ascii
write noise_parts.raw

save v(SHAPER_OUT)
tran 5n 24u 0 20n
meas tran base_v find v(SHAPER_OUT) at=19.9u
meas tran top_v max v(SHAPER_OUT) from=20u to=23u
let gain_v_per_fc = (top_v - base_v) / 2
print gain_v_per_fc
.endc
.end
