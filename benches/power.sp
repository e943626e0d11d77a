Sopulse power bench: one 40 fC event in 100 us, mean VDD current at 10 kHz events
.include $ROOT/benches/harness_core.spice
.include $ROOT/benches/host.spice
.include $ROOT/benches/test_inputs_at_rest.spice

* The logic runs as its gate netlist and dumps its pins, so that the post script can add its current.
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl_gates.vvp"]

IPULSE SENSOR VSS PWL(0 0 10u 0 10.005u 3.2u 10.025u 0)
VTRIG TRIG_SRC 0 PWL(0 0 10.05u 0 10.052u {vdd} 10.35u {vdd} 10.352u 0)

.control
set num_threads=1
save i(vdd) v(valid)
tran 2n 105u
meas tran idd_avg avg i(vdd) from=5u to=105u
meas tran idle_avg avg i(vdd) from=60u to=100u
let analog_idd_ma = -idd_avg * 1e3
let idle_ma = -idle_avg * 1e3
meas tran valid_at when v(valid)=0.9 rise=1
print analog_idd_ma idle_ma valid_at
.endc
.end
