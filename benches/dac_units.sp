Sopulse DAC units: each bit line's capacitance to the top plate against its count of BD units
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

* Error of each line in BD units (LSB)
let errors = vector(10)
let errors[0] = abs(imag(i(vb9)) / omega / unit - 512)
let errors[1] = abs(imag(i(vb8)) / omega / unit - 256)
let errors[2] = abs(imag(i(vb7)) / omega / unit - 128)
let errors[3] = abs(imag(i(vb6)) / omega / unit - 64)
let errors[4] = abs(imag(i(vb5)) / omega / unit - 32)
let errors[5] = abs(imag(i(vb4)) / omega / unit - 16)
let errors[6] = abs(imag(i(vb3)) / omega / unit - 8)
let errors[7] = abs(imag(i(vb2)) / omega / unit - 4)
let errors[8] = abs(imag(i(vb1)) / omega / unit - 2)
let errors[9] = abs(imag(i(vb0)) / omega / unit - 1)
let ratio_error_lsb = maximum(errors)
let msb_error_lsb = errors[0]
let unit_ff = abs(unit) * 1e15
print ratio_error_lsb msb_error_lsb unit_ff
.endc
.end
