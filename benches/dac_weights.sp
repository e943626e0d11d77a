Sopulse DAC weights: each bit line's capacitance to the top plate against its binary weight
.include $ROOT/cells/sar_dac.spice

VTOP TOP 0 DC 0.8 AC 1
VB9 B9 0 0
VB8 B8 0 0
VB7 B7 0 0
VB6 B6 0 0
VB5 B5 0 0
VB4 B4 0 0
VB3 B3 0 0
VB2 B2 0 0
VB1 B1 0 0
VB0 B0 0 0
VBD BD 0 0
Xdac TOP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BD 0 sar_dac

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1meg
let unit = imag(i(vbd)) / omega
let c9 = imag(i(vb9)) / omega
let c8 = imag(i(vb8)) / omega
let c7 = imag(i(vb7)) / omega
let c6 = imag(i(vb6)) / omega
let c5 = imag(i(vb5)) / omega
let c4 = imag(i(vb4)) / omega
let c3 = imag(i(vb3)) / omega
let c2 = imag(i(vb2)) / omega
let c1 = imag(i(vb1)) / omega
let c0 = imag(i(vb0)) / omega
let errors = abs(vector(11))
let errors[0] = abs(c9 / (512 * unit) - 1)
let errors[1] = abs(c8 / (256 * unit) - 1)
let errors[2] = abs(c7 / (128 * unit) - 1)
let errors[3] = abs(c6 / (64 * unit) - 1)
let errors[4] = abs(c5 / (32 * unit) - 1)
let errors[5] = abs(c4 / (16 * unit) - 1)
let errors[6] = abs(c3 / (8 * unit) - 1)
let errors[7] = abs(c2 / (4 * unit) - 1)
let errors[8] = abs(c1 / (2 * unit) - 1)
let errors[9] = abs(c0 / unit - 1)
let errors[10] = 0
let ratio_error_pct = 100 * maximum(errors)
let unit_ff = unit * 1e15
let array_pf = (c9 + c8 + c7 + c6 + c5 + c4 + c3 + c2 + c1 + c0 + unit) * 1e12
print ratio_error_pct unit_ff array_pf
.endc
.end
