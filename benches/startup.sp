Bias start-up from an all-zero state
.param vdd=1.8 vref=1.2
.include $ROOT/cells/bias.spice
.include $ROOT/cells/references.spice

* Supplies ramped from zero over 10 us
VDD vdd 0 DC {vdd} PWL(0 0 10u {vdd})
VREFS vref_host 0 DC {vref} PWL(0 0 10u {vref})
RREF vref_host vref 50
VBYPASS bypass 0 0

XREF vref 0 vcm vref2 vcmp vcm_replica bypass references
XBIAS vdd 0 vgf ib_csa ib_ota1 ib_ota2 ib_pd ib_pre bias

* Consumer input diodes with current sense
VSCSA ib_csa d_csa 0
XLD1 d_csa d_csa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VSOTA1 ib_ota1 d_ota1 0
XLD2 d_ota1 d_ota1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLD3 ib_ota2 ib_ota2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLD4 ib_pd ib_pd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLD5 ib_pre ib_pre 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* operating point at full supply
op
set iop_csa = "$&i(vscsa)"
set iop_ota1 = "$&i(vsota1)"
let ib_csa_op_ua = i(vscsa)*1e6
print ib_csa_op_ua

* ramp with every node at zero
save vdd i(vscsa) i(vsota1)
tran 10n 60u uic
let iop1 = $iop_csa
let iop2 = $iop_ota1
let err1 = abs(i(vscsa) - iop1) - 0.05*abs(iop1)
let err2 = abs(i(vsota1) - iop2) - 0.05*abs(iop2)
let v90 = 0.9*vecmax(v(vdd))
meas tran t90 when v(vdd)=v90 rise=1
meas tran end1 find err1 at=60u
meas tran end2 find err2 at=60u

* last entry into the 5% band; a current still outside it at 60 us reads as 1000 us
let time_us = 1000
meas tran tin1 when err1=0 cross=last
meas tran tin2 when err2=0 cross=last
let worst_end = max(end1, end2)
if worst_end < 0
  let tin = max(tin1, tin2)
  let time_us = max(0, (tin - t90)*1e6)
  let settled_us = tin*1e6
  print settled_us
end
print time_us
.endc
.end
