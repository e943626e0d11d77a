* Detector tracking the shaper with the bleed on, as while idle
VEN EN_SRC 0 {vdd}
VBLEED BLEED_SRC 0 {vdd}
VRST RST_SRC 0 0
