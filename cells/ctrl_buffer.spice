* Control buffer between the SAR logic and the analog blocks
.subckt ctrl_buffer A Y VDD VSS
XMP1 N1 A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small input load on the logic
XMN1 N1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the PMOS width for equal edges
XMP2 Y N1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fan-out of about 3 into 100 fF of gates and wire
XMN2 Y N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS width for equal edges
CN1_WIRE N1 VSS 1f $ wire estimate
.ends ctrl_buffer
