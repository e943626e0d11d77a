Sopulse held levels in the short mode: front end and detector through the SAR control's sequence, five charges 7 us apart
.include $ROOT/benches/frontend.spice
.param short_mode=1

* 80, 1.6, 48, 8 and 24 fC as triangles of 5 ns rise and 20 ns fall, as in the short-mode channel bench
IPULSE SENSOR VSS PWL(0 0
+ 5u 0 5.005u 6.4u 5.025u 0
+ 12u 0 12.005u 0.128u 12.025u 0
+ 19u 0 19.005u 3.84u 19.025u 0
+ 26u 0 26.005u 0.64u 26.025u 0
+ 33u 0 33.005u 1.92u 33.025u 0)

* The detector's controls at the clock edges where sar_ctrl moves them in the short mode for a trigger 50 ns
* after each pulse: bleed off 0.3 us after the pulse, isolated at 1.6 us, reconnected with the reset sink at
* 2.8 us, bleed on at 3.6 us. Edges of 0.1 ns, near the 150 ps of the logic's bridges.
VBLEED BLEED_SRC 0 PWL(0 {vdd}
+ 5.3006u {vdd} 5.3007u 0 8.6006u 0 8.6007u {vdd}
+ 12.3006u {vdd} 12.3007u 0 15.6006u 0 15.6007u {vdd}
+ 19.3006u {vdd} 19.3007u 0 22.6006u 0 22.6007u {vdd}
+ 26.3006u {vdd} 26.3007u 0 29.6006u 0 29.6007u {vdd}
+ 33.3006u {vdd} 33.3007u 0 36.6006u 0 36.6007u {vdd})
VEN EN_SRC 0 PWL(0 {vdd}
+ 6.6006u {vdd} 6.6007u 0 7.8006u 0 7.8007u {vdd}
+ 13.6006u {vdd} 13.6007u 0 14.8006u 0 14.8007u {vdd}
+ 20.6006u {vdd} 20.6007u 0 21.8006u 0 21.8007u {vdd}
+ 27.6006u {vdd} 27.6007u 0 28.8006u 0 28.8007u {vdd}
+ 34.6006u {vdd} 34.6007u 0 35.8006u 0 35.8007u {vdd})
VRST RST_SRC 0 PWL(0 0
+ 7.8006u 0 7.8007u {vdd} 8.6006u {vdd} 8.6007u 0
+ 14.8006u 0 14.8007u {vdd} 15.6006u {vdd} 15.6007u 0
+ 21.8006u 0 21.8007u {vdd} 22.6006u {vdd} 22.6007u 0
+ 28.8006u 0 28.8007u {vdd} 29.6006u {vdd} 29.6007u 0
+ 35.8006u 0 35.8007u {vdd} 36.6006u {vdd} 36.6007u 0)

* KLU, as in the whole-channel harness and the front_end bench, where it left every level unchanged at
* ff_hot_1v7 with 11% less CPU
.option klu
.control
set num_threads=1
save v(HOLD) v(SHAPER_OUT)
tran 1n 36.7u 0 1n
* Hold node when the first decision is taken, in the low half of the cycle after isolation
meas tran held0_v find v(HOLD) at=6.74u
meas tran held1_v find v(HOLD) at=13.74u
meas tran held2_v find v(HOLD) at=20.74u
meas tran held3_v find v(HOLD) at=27.74u
meas tran held4_v find v(HOLD) at=34.74u
meas tran baseline_v find v(SHAPER_OUT) at=4.95u
.endc
.end
