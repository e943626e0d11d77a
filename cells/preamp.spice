* Comparator preamplifier
.subckt preamp INP INN OUTP OUTN IBIAS VDD VSS

* bias
XMB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 uA reference diode
XMT TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 30 uA tail, low Vdsat under the 0.83 V input

* input pair
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion for gm, 5 um2 keeps the hold load small
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion for gm, 5 um2 keeps the hold load small

* loads
XR1 VDD OUTN VDD sky130_fd_pr__res_high_po w=0.69 l=108 $ 50 kohm, 0.75 V drop for a gain near 13
XR2 VDD OUTP VDD sky130_fd_pr__res_high_po w=0.69 l=108 $ 50 kohm, 0.75 V drop for a gain near 13

* output clamp, off for small inputs, speeds the recovery after a large DAC step
XMK1 OUTP OUTP OUTN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only its threshold matters
XMK2 OUTN OUTN OUTP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only its threshold matters

* band limit for noise
XCL OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 35 MHz with the loads, trims the white noise
.ends preamp
