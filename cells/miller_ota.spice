* Two-stage Miller OTA
.subckt miller_ota INP INN OUT IBIAS VDD VSS output_scale=1

* bias
XMB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA reference diode
XMB1 PDIODE IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA into the PMOS diode
XMB2 PDIODE PDIODE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit for the 1:8 and 1:10 copies
XMT TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 40 uA for the pair's gm, 0.07 V spare Vds at ss_cold with 0.8 V inputs

* bias noise filter, pole near 80 kHz
* Noise on PBIAS modulates the second-stage current, which the loop no longer suppresses above a few MHz.
XRF PDIODE PBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=510 $ about 500 kohm
XCF PBIAS VDD sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 $ 4 pF

* input pair, low-Vt for the 0.8 V common mode at 1.7 V
XM1 D1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=320 l=2 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ near weak inversion at 20 uA for gm, 640 um2 for offset
XM2 D2 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=320 l=2 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ near weak inversion at 20 uA for gm, 640 um2 for offset

* mirror load
XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ gm about half the pair's, 240 um2 against flicker noise
XM4 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ gm about half the pair's, 240 um2 against flicker noise

* second stage, M6 and M7 scaled together by output_scale to keep D2's level
* M6 runs near weak inversion, far denser than the mirror. It then stays saturated with the
* output at V_BL, where a mirror-matched device would sit at the triode edge and lose its gain.
XM6 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8 w={48*output_scale} l=0.5 ad={13.92*output_scale} as={13.92*output_scale} pd={96*output_scale+0.58} ps={96*output_scale+0.58} $ Vdsat 0.075 V at 50 uA (tt), gm for the 5 pF load
XM7 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w={80*output_scale} l=2 ad={23.2*output_scale} as={23.2*output_scale} pd={160*output_scale+0.58} ps={160*output_scale+0.58} $ 50 uA times output_scale

* compensation
XRZ D2 CZ VSS sky130_fd_pr__res_high_po w=0.69 l=24.5 $ 12.1 kohm at tt, zero in the left half plane; a characterised width
XCC OUT CZ sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ about 0.58 pF

* wire estimates
CW_D1 D1 VSS 10f
CW_D2 D2 VSS 10f
CW_TAIL TAIL VSS 10f
CW_PBIAS PBIAS VSS 5f
CW_OUT OUT VSS 10f
.ends miller_ota
