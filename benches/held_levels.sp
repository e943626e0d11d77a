Sopulse held levels: front end and detector through the SAR control's sequence, five charges 12 us apart
.include $ROOT/benches/frontend.spice

* 80, 1.6, 48, 8 and 24 fC as triangles of 5 ns rise and 20 ns fall, as in the channel bench
IPULSE SENSOR VSS PWL(0 0
+ 5u 0 5.005u 6.4u 5.025u 0
+ 17u 0 17.005u 0.128u 17.025u 0
+ 29u 0 29.005u 3.84u 29.025u 0
+ 41u 0 41.005u 0.64u 41.025u 0
+ 53u 0 53.005u 1.92u 53.025u 0)

* The detector's controls at the clock edges where sar_ctrl moves them for a trigger 50 ns after each pulse:
* bleed off 0.3 us after the pulse, isolated at 2.3 us, reconnected with the reset sink at 3.5 us, bleed on at 4.3 us.
* Edges of 0.1 ns, near the 150 ps of the logic's bridges.
VBLEED BLEED_SRC 0 PWL(0 {vdd}
+ 5.3006u {vdd} 5.3007u 0 9.3006u 0 9.3007u {vdd}
+ 17.3006u {vdd} 17.3007u 0 21.3006u 0 21.3007u {vdd}
+ 29.3006u {vdd} 29.3007u 0 33.3006u 0 33.3007u {vdd}
+ 41.3006u {vdd} 41.3007u 0 45.3006u 0 45.3007u {vdd}
+ 53.3006u {vdd} 53.3007u 0 57.3006u 0 57.3007u {vdd})
VEN EN_SRC 0 PWL(0 {vdd}
+ 7.3006u {vdd} 7.3007u 0 8.5006u 0 8.5007u {vdd}
+ 19.3006u {vdd} 19.3007u 0 20.5006u 0 20.5007u {vdd}
+ 31.3006u {vdd} 31.3007u 0 32.5006u 0 32.5007u {vdd}
+ 43.3006u {vdd} 43.3007u 0 44.5006u 0 44.5007u {vdd}
+ 55.3006u {vdd} 55.3007u 0 56.5006u 0 56.5007u {vdd})
VRST RST_SRC 0 PWL(0 0
+ 8.5006u 0 8.5007u {vdd} 9.3006u {vdd} 9.3007u 0
+ 20.5006u 0 20.5007u {vdd} 21.3006u {vdd} 21.3007u 0
+ 32.5006u 0 32.5007u {vdd} 33.3006u {vdd} 33.3007u 0
+ 44.5006u 0 44.5007u {vdd} 45.3006u {vdd} 45.3007u 0
+ 56.5006u 0 56.5007u {vdd} 57.3006u {vdd} 57.3007u 0)

* KLU, as in the whole-channel harness and the front_end bench, where it left every level unchanged at
* ff_hot_1v7 with 11% less CPU
.option klu
.control
set num_threads=1
save v(HOLD) v(SHAPER_OUT)
tran 1n 58u 0 1n
* Hold node when the first decision is taken, in the low half of the cycle after isolation
meas tran held0_v find v(HOLD) at=7.44u
meas tran held1_v find v(HOLD) at=19.44u
meas tran held2_v find v(HOLD) at=31.44u
meas tran held3_v find v(HOLD) at=43.44u
meas tran held4_v find v(HOLD) at=55.44u
meas tran baseline_v find v(SHAPER_OUT) at=4.95u
.endc
.end
