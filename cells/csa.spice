* Charge-sensitive amplifier, folded cascode with regulated NMOS cascodes
.subckt csa IN INJ OUT VCM_FE VG_F IBIAS VDD VSS

* Bias from IBIAS
* Each NMOS mirror device sits on about 0.15 V of poly degeneration (6 units per 10 uA),
* which suppresses the flicker noise of the folding sinks.
* 10 uA at Vov near 0.15 V
XMNB IBIAS IBIAS sb VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA diode, unit of the degenerated NMOS family
XRB0 sb sb_1 VSS sky130_fd_pr__res_high_po w=1 l=6
XRB1 sb_1 sb_2 VSS sky130_fd_pr__res_high_po w=1 l=6
XRB2 sb_2 sb_3 VSS sky130_fd_pr__res_high_po w=1 l=6
XRB3 sb_3 sb_4 VSS sky130_fd_pr__res_high_po w=1 l=6
XRB4 sb_4 sb_5 VSS sky130_fd_pr__res_high_po w=1 l=6
XRB5 sb_5 VSS VSS sky130_fd_pr__res_high_po w=1 l=6
* The gate line is filtered near 80 kHz to keep the bias block's noise out of the sinks and the tail.
XRNB IBIAS nb VSS sky130_fd_pr__res_high_po w=0.5 l=150 $ 100.8 kohm at tt, with the 20 pF below a pole near 80 kHz
XCNB1 nb VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF of the bias-line filter
XCNB2 nb VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF of the bias-line filter

* Tail gate, 10 uA
XMNT ptail nb st VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy, 10 uA for the tail's PMOS diode
XRT0 st st_1 VSS sky130_fd_pr__res_high_po w=1 l=6
XRT1 st_1 st_2 VSS sky130_fd_pr__res_high_po w=1 l=6
XRT2 st_2 st_3 VSS sky130_fd_pr__res_high_po w=1 l=6
XRT3 st_3 st_4 VSS sky130_fd_pr__res_high_po w=1 l=6
XRT4 st_4 st_5 VSS sky130_fd_pr__res_high_po w=1 l=6
XRT5 st_5 VSS VSS sky130_fd_pr__res_high_po w=1 l=6
XMPT ptail ptail VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode, an eighteenth of the tail device

* PCAS, 10 uA
XMNP pcas nb sp VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy, 10 uA for the PMOS cascode bias
XRNP0 sp sp_1 VSS sky130_fd_pr__res_high_po w=1 l=6
XRNP1 sp_1 sp_2 VSS sky130_fd_pr__res_high_po w=1 l=6
XRNP2 sp_2 sp_3 VSS sky130_fd_pr__res_high_po w=1 l=6
XRNP3 sp_3 sp_4 VSS sky130_fd_pr__res_high_po w=1 l=6
XRNP4 sp_4 sp_5 VSS sky130_fd_pr__res_high_po w=1 l=6
XRNP5 sp_5 VSS VSS sky130_fd_pr__res_high_po w=1 l=6
* MP6's current density over an 18 kohm stack, which leaves MP3 and MP4 about 0.18 V at tt
XMPP pcas pcas sq VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ same current density as MP5 and MP6
XRP0 VDD sq_1 VSS sky130_fd_pr__res_high_po w=1 l=6
XRP1 sq_1 sq_2 VSS sky130_fd_pr__res_high_po w=1 l=6
XRP2 sq_2 sq_3 VSS sky130_fd_pr__res_high_po w=1 l=6
XRP3 sq_3 sq_4 VSS sky130_fd_pr__res_high_po w=1 l=6
XRP4 sq_4 sq_5 VSS sky130_fd_pr__res_high_po w=1 l=6
XRP5 sq_5 sq_6 VSS sky130_fd_pr__res_high_po w=1 l=6
XRP6 sq_6 sq_7 VSS sky130_fd_pr__res_high_po w=1 l=6
XRP7 sq_7 sq VSS sky130_fd_pr__res_high_po w=1 l=6

* Tail, 180 uA, 0.3 V of headroom at ss_cold
XMP0 tail ptail VDD VDD sky130_fd_pr__pfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.6 ps=360.6 $ 180 uA at Vov near 0.15 V

* Input pair, 90 uA each, near weak inversion for white noise, area for 1/f
XM1 f1 IN tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 ad=116 as=116 pd=800.6 ps=800.6 $ 400 um wide for gm at 90 uA, L=0.5 keeps the input capacitance near the sensor's share
XM2 f2 VCM_FE tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 ad=116 as=116 pd=800.6 ps=800.6 $ matched to XM1

* Folding sinks, 120 uA each
XMN5 f1 nb s5 VSS sky130_fd_pr__nfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 120 uA, 12 copies of the unit, degenerated for low flicker noise
XR5A s5 VSS VSS sky130_fd_pr__res_high_po w=1 l=6
XR5B s5 VSS VSS sky130_fd_pr__res_high_po w=1 l=6
XMN6 f2 nb s6 VSS sky130_fd_pr__nfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matched to XMN5
XR6A s6 VSS VSS sky130_fd_pr__res_high_po w=1 l=6
XR6B s6 VSS VSS sky130_fd_pr__res_high_po w=1 l=6

* NMOS cascodes, 30 uA, wide for a low Vgs at ss_cold
XMN7 OUT g7 f1 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 30 uA at a low Vgs so the folding node keeps 0.15 V at ss_cold
XMN8 mir g8 f2 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to XMN7

* Cascode regulation, 2.5 uA each
* A common-source booster holds each folding node at its own Vgs and multiplies the cascode's
* output resistance by about 60. The mirror side is regulated too, so both folding nodes match.
XMB1 g7 f1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ booster, 2.5 uA, L=2 for its own gain
XMPB1 g7 ptail VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5 uA load of the booster, a quarter of MPT
XMB2 g8 f2 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to XMB1
XMPB2 g8 ptail VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matched to XMPB1

* PMOS cascode mirror, 30 uA
* Long channels for output resistance, wide for a Vdsat near 0.1 V, so OUT reaches VDD - 0.4 V
XMP3 x3 mir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=400 l=3 ad=116 as=116 pd=800.6 ps=800.6 $ 30 uA at Vdsat near 0.1 V, L=3 for output resistance
XMP4 x4 mir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=400 l=3 ad=116 as=116 pd=800.6 ps=800.6 $ matched to XMP3
XMP5 mir pcas x3 VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=2 ad=69.6 as=69.6 pd=480.6 ps=480.6 $ cascode, L=2 for output resistance
XMP6 OUT pcas x4 VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=2 ad=69.6 as=69.6 pd=480.6 ps=480.6 $ matched to XMP5

* Feedback and injection
XCF IN OUT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ Cf, 0.15 pF at tt
XRF OUT IN VG_F feedback_device $ about 25 Mohm from the replica-set VG_F
XCINJ IN INJ sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ C_inj, 0.10 pF at tt, so 0.8 V injects 80 fC

* Wire estimates
CW1 IN VSS 20f
CW2 OUT VSS 20f
CW3 f1 VSS 5f
CW4 f2 VSS 5f
CW5 mir VSS 5f
CW6 tail VSS 5f
CW7 g7 VSS 2f
CW8 g8 VSS 2f

.ends csa
