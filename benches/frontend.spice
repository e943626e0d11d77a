* Front end for the block benches: steady supplies, filter bypass off; each bench drives the detector's controls
.param vdd=1.8 vref=1.2
* A later .param short_mode=1 selects the short shaping time
.param short_mode=0
.include $ROOT/benches/frontend_core.spice

* Supplies and reference
VDD VDD_SRC 0 {vdd}
RVDD VDD_SRC VDD 0.5
VSS VSS 0 0
VREF VREF_SRC 0 {vref}
RVREF VREF_SRC VREF 50
VLOW LOW_SRC 0 0
VPLATES PLATES_SRC 0 {vdd}
VBYPASS BYPASS_SRC 0 0
VSHORT SHORT_SRC 0 {short_mode*vdd}
