* Charge-sensitive amplifier, folded cascode and a PMOS output stage with Miller compensation
.subckt csa IN OUT VCM_FE IBIAS VDD VSS

* Bias from IBIAS
* Each NMOS mirror device sits on about 0.15 V of poly degeneration (6 units per 10 uA),
* which suppresses the flicker noise of the folding sinks.
* 10 uA at Vov near 0.15 V
XMNB IBIAS IBIAS sb VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA diode, unit of the degenerated NMOS family
* Diode degeneration, six units
XRB0 sb sb_1 VSS sky130_fd_pr__res_high_po w=1.41 l=8.9 $ 2.33 kohm, at the width of XR5 and XR9 so the sink ratios hold over the corners
XRB1 sb_1 sb_2 VSS sky130_fd_pr__res_high_po w=1.41 l=8.9
XRB2 sb_2 sb_3 VSS sky130_fd_pr__res_high_po w=1.41 l=8.9
XRB3 sb_3 sb_4 VSS sky130_fd_pr__res_high_po w=1.41 l=8.9
XRB4 sb_4 sb_5 VSS sky130_fd_pr__res_high_po w=1.41 l=8.9
XRB5 sb_5 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=8.9
* The gate line is filtered near 80 kHz to keep the bias block's noise out of the sinks and the tail.
XRNB IBIAS nb VSS sky130_fd_pr__res_high_po w=0.69 l=213 $ 100.8 kohm at tt, with the 20 pF below a pole near 80 kHz
XCNB1 nb VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF of the bias-line filter
XCNB2 nb VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF of the bias-line filter

* Tail gate, 10 uA
XMNT ptail nb st VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy, 10 uA for the tail's PMOS diode
* Tail degeneration, six units
XRT0 st st_1 VSS sky130_fd_pr__res_high_po w=1.41 l=8.9
XRT1 st_1 st_2 VSS sky130_fd_pr__res_high_po w=1.41 l=8.9
XRT2 st_2 st_3 VSS sky130_fd_pr__res_high_po w=1.41 l=8.9
XRT3 st_3 st_4 VSS sky130_fd_pr__res_high_po w=1.41 l=8.9
XRT4 st_4 st_5 VSS sky130_fd_pr__res_high_po w=1.41 l=8.9
XRT5 st_5 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=8.9
XMPT ptail ptail VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode, an eighteenth of the tail device

* PCAS, 10 uA
XMNP pcas nb sp VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy, 10 uA for the PMOS cascode bias
* Cascode degeneration, six units
XRNP0 sp sp_1 VSS sky130_fd_pr__res_high_po w=1.41 l=8.9
XRNP1 sp_1 sp_2 VSS sky130_fd_pr__res_high_po w=1.41 l=8.9
XRNP2 sp_2 sp_3 VSS sky130_fd_pr__res_high_po w=1.41 l=8.9
XRNP3 sp_3 sp_4 VSS sky130_fd_pr__res_high_po w=1.41 l=8.9
XRNP4 sp_4 sp_5 VSS sky130_fd_pr__res_high_po w=1.41 l=8.9
XRNP5 sp_5 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=8.9
* MP6's current density over an 18 kohm stack, which leaves MP3 and MP4 about 0.18 V at tt
XMPP pcas pcas sq VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ same current density as MP5 and MP6
* PMOS stack, eight units
XRP0 VDD sq_1 VSS sky130_fd_pr__res_high_po w=1.41 l=8.9
XRP1 sq_1 sq_2 VSS sky130_fd_pr__res_high_po w=1.41 l=8.9
XRP2 sq_2 sq_3 VSS sky130_fd_pr__res_high_po w=1.41 l=8.9
XRP3 sq_3 sq_4 VSS sky130_fd_pr__res_high_po w=1.41 l=8.9
XRP4 sq_4 sq_5 VSS sky130_fd_pr__res_high_po w=1.41 l=8.9
XRP5 sq_5 sq_6 VSS sky130_fd_pr__res_high_po w=1.41 l=8.9
XRP6 sq_6 sq_7 VSS sky130_fd_pr__res_high_po w=1.41 l=8.9
XRP7 sq_7 sq VSS sky130_fd_pr__res_high_po w=1.41 l=8.9

* Tail, 180 uA, 0.3 V of headroom at ss_cold
XMP0 tail ptail VDD VDD sky130_fd_pr__pfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.6 ps=360.6 $ 180 uA at Vov near 0.15 V

* Input pair, 90 uA each, near weak inversion for white noise, area for 1/f
* IN drives the mirror side, so the first stage's output falls when IN dips and the output stage turns it back up.
XM1 f1 VCM_FE tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 ad=116 as=116 pd=800.6 ps=800.6 $ 400 um wide for gm at 90 uA, L=0.5 keeps the input capacitance near the sensor's share
XM2 f2 IN tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 ad=116 as=116 pd=800.6 ps=800.6 $ matched to XM1

* Folding sinks, 105 uA each
XMN5 f1 nb s5 VSS sky130_fd_pr__nfet_01v8 w=42 l=2 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ 105 uA, 10.5 units, degenerated for low flicker noise
XR5 s5 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=4.57 $ 1.33 kohm, the unit's 14 kohm over 10.5
XMN6 f2 nb s6 VSS sky130_fd_pr__nfet_01v8 w=42 l=2 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ matched to XMN5
XR6 s6 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=4.57 $ matched to XR5

* NMOS cascodes, 15 uA
XMN7 stage1 gcas f1 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide for a low Vgs, so the folding node sits near 0.5 V
XMN8 mir gcas f2 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to XMN7

* Cascode gate, 9 uA
* The diode is fed by a resistor from VDD. A PMOS copy of the tail bias here carried the tail line's noise
* through the cascode gates and cost about 5 e- of ENC.
XRGT VDD gcas VSS sky130_fd_pr__res_high_po w=0.69 l=136 $ 65 kohm
XMNG gcas gcas sg VSS sky130_fd_pr__nfet_01v8 w=27 l=0.5 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ near the cascodes' current density, so the folding nodes sit at sg
XRG sg VSS VSS sky130_fd_pr__res_high_po w=0.69 l=125 $ 59 kohm, sets the folding nodes near 0.5 V

* PMOS cascode mirror, 15 uA
* The first stage's output stays near VDD - 0.5 V, so the mirror is short and the pole at mir sits far above the loop's crossover.
XMP3 x3 mir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ dense enough to keep MP5 near saturation at ff_hot
XMP4 x4 mir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matched to XMP3
XMP5 mir pcas x3 VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ cascode, L=2 for output resistance
XMP6 stage1 pcas x4 VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ matched to XMP5

* Output stage, 90 uA
* The PMOS sources the fast rising edge into C_d (210 uA at 80 fC at ff_hot), so the sink only carries the slow decay.
XMP9 OUT stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ dense, so its gate sits low enough to keep MP6 saturated at ff_hot
XMN9 OUT nb s9 VSS sky130_fd_pr__nfet_01v8 w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 9 units, 90 uA
XR9 s9 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=5.53 $ 1.55 kohm, the unit's 14 kohm over 9

* Compensation
XCC OUT cz sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5 $ 0.85 pF, crossover near 15 MHz
XRZ cz stage1 VSS sky130_fd_pr__res_high_po w=1.41 l=60 $ 14 kohm, zero above the crossover

* Wire estimates
CW1 IN VSS 20f
CW2 OUT VSS 20f
CW3 f1 VSS 5f
CW4 f2 VSS 5f
CW5 mir VSS 5f
CW6 tail VSS 5f
CW7 gcas VSS 5f
CW8 stage1 VSS 5f
CW9 cz VSS 2f

.ends csa
