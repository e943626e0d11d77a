# Comparator preamp (cells/preamp.spice) for sky130A, run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/draw_preamp.tcl

# Coordinates are in um. Magic's internal grid is 5 nm, so every value below is a multiple of 0.005.
snap internal
cellname create preamp

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Contacts as Magic draws them: the cut area, with each metal's surround painted first
proc mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Horizontal and vertical wires by their centre line
proc hwire {layer width x1 x2 y} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $width / 2.0}]
}

proc vwire {layer width x y1 y2} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# One of the kit's devices, its centre at (x, y)
proc place {device instance x y args} {
    set parameters [sky130::${device}_defaults]
    foreach {key value} $args {
        dict set parameters $key $value
    }
    set cell [magic::gencell_makecell sky130::$device {*}$parameters]
    load preamp
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $instance
}

# Diffusion strips of a multi-finger device: strip j of nf + 1, and finger k's gate
proc strip_x {centre nf pitch j} { return [expr {$centre + ($j - $nf / 2.0) * $pitch}] }
proc gate_x {centre nf pitch k} { return [expr {$centre + ($k - ($nf - 1) / 2.0) * $pitch}] }

load preamp

# Tail and bias mirror
# One row of seven fingers at w = 5, l = 1: six for XMT, the last for the diode XMB0, whose drain strip
# closes the row. Strips 0, 2, 4 and 6 are VSS, 1, 3 and 5 TAIL, 7 IBIAS.
set tail_pitch 1.29
place sky130_fd_pr__nfet_01v8 tail 0 0 w 5 l 1 nf 7
set tail_vss_y -1.5
set tail_tail_y 1.0
foreach j {0 2 4 6} { via1 [strip_x 0 7 $tail_pitch $j] $tail_vss_y }
foreach j {1 3 5} { via1 [strip_x 0 7 $tail_pitch $j] $tail_tail_y }

# Gates joined along the top contacts, and the diode's drain up into them
rect m1 -4.35 2.66 4.63 2.89
rect m1 4.40 2.5 4.63 2.89

# Ring to VSS
set vss_x -8.5
mcon -5.085 $tail_vss_y
via1 -5.085 $tail_vss_y
hwire m2 0.26 $vss_x [expr {[strip_x 0 7 $tail_pitch 6] + 0.16}] $tail_vss_y

# Input pair
# Two rows of ten fingers at w = 2.5, l = 0.25: a dummy, then A A B B B B A A in the upper row and
# B B A A A A B B in the lower, then a dummy. Each pair of fingers shares its drain strip. A is XM1
# (gate INP, drain OUTN), B is XM2 (gate INN, drain OUTP). The generator contacts the gates of fingers
# this short from alternate sides: even fingers from below, odd ones from above. A dummy's gate joins
# its outer strip, so that all its terminals are on TAIL and LVS drops it.
set pair_pitch 0.54
set pair_half 2.245
set zone 1.5
set lower_y [expr {3.495 + $zone + $pair_half}]
set upper_y [expr {$lower_y + 2 * $pair_half + $zone}]
place sky130_fd_pr__nfet_01v8 pair_lower 0 $lower_y w 2.5 l 0.25 nf 10
place sky130_fd_pr__nfet_01v8 pair_upper 0 $upper_y w 2.5 l 0.25 nf 10

set fingers(upper) {D A A B B B B A A D}
set fingers(lower) {D B B A A A A B B D}
set drains(upper) {2 OUTN 4 OUTP 6 OUTP 8 OUTN}
set drains(lower) {2 OUTP 4 OUTN 6 OUTN 8 OUTP}
set row_y(upper) $upper_y
set row_y(lower) $lower_y

# Strip lines over each row, on metal 2
set line_offset(TAIL) -0.75
set line_offset(OUTN) 0.0
set line_offset(OUTP) 0.75

# Gate tracks: below the lower row, between the rows and above the upper row
set zone_bottom(below) 3.495
set zone_bottom(between) [expr {$lower_y + $pair_half}]
set zone_bottom(above) [expr {$upper_y + $pair_half}]
foreach zone_name {below between above} {
    set track($zone_name,A) [expr {$zone_bottom($zone_name) + 0.45}]
    set track($zone_name,B) [expr {$zone_bottom($zone_name) + 1.05}]
}

# Buses beside the pair, on metal 1
set tail_bus -5.9
set inn_bus -6.7
set inp_bus -7.5
set outn_bus 5.9
set outp_bus 6.7

foreach row {upper lower} {
    set y $row_y($row)

    # Drains and sources onto their lines
    for {set j 0} {$j <= 10} {incr j} {
        set net TAIL
        if {[dict exists $drains($row) $j]} {
            set net [dict get $drains($row) $j]
        }
        via1 [strip_x 0 10 $pair_pitch $j] [expr {$y + $line_offset($net)}]
    }
    hwire m2 0.26 $tail_bus [expr {[strip_x 0 10 $pair_pitch 10] + 0.16}] [expr {$y + $line_offset(TAIL)}]
    hwire m2 0.26 [expr {[strip_x 0 10 $pair_pitch 2] - 0.16}] $outn_bus [expr {$y + $line_offset(OUTN)}]
    hwire m2 0.26 [expr {[strip_x 0 10 $pair_pitch 2] - 0.16}] $outp_bus [expr {$y + $line_offset(OUTP)}]
    via1 $tail_bus [expr {$y + $line_offset(TAIL)}]
    via1 $outn_bus [expr {$y + $line_offset(OUTN)}]
    via1 $outp_bus [expr {$y + $line_offset(OUTP)}]

    # Gates onto their tracks, dummies onto the ring
    for {set k 0} {$k < 10} {incr k} {
        set x [gate_x 0 10 $pair_pitch $k]
        set side [expr {$k % 2 ? 1 : -1}]
        set device [lindex $fingers($row) $k]
        if {$device eq "D"} {
            set outer [expr {$side * 2.815}]
            set pad [expr {$y + $side * 1.64}]
            set strip [expr {$y + $side * 1.25}]
            rect m1 [expr {min($x, $outer)}] [expr {min($pad, $strip)}] [expr {max($x, $outer)}] [expr {max($pad, $strip)}]
            continue
        }
        if {$row eq "upper"} {
            set zone_name [expr {$side > 0 ? "above" : "between"}]
        } else {
            set zone_name [expr {$side > 0 ? "between" : "below"}]
        }
        set track_y $track($zone_name,$device)
        set pad [expr {$y + $side * 1.41}]
        set end [expr {$track_y + $side * 0.16}]
        rect m1 [expr {$x - 0.145}] [expr {min($pad, $end)}] [expr {$x + 0.145}] [expr {max($pad, $end)}]
        via1 $x $track_y
        set key $zone_name,$device
        if {![info exists track_end($key)] || $x + 0.16 > $track_end($key)} {
            set track_end($key) [expr {$x + 0.16}]
        }
    }
}

foreach zone_name {below between above} {
    hwire m2 0.26 $inp_bus $track_end($zone_name,A) $track($zone_name,A)
    hwire m2 0.26 $inn_bus $track_end($zone_name,B) $track($zone_name,B)
    via1 $inp_bus $track($zone_name,A)
    via1 $inn_bus $track($zone_name,B)
}
vwire m1 0.3 $inp_bus $track(below,A) $track(above,A)
vwire m1 0.3 $inn_bus $track(below,B) $track(above,B)

# Tail line and bus
hwire m2 0.26 $tail_bus [expr {[strip_x 0 7 $tail_pitch 5] + 0.16}] $tail_tail_y
via1 $tail_bus $tail_tail_y
vwire m1 0.3 $tail_bus $tail_tail_y [expr {$upper_y + $line_offset(TAIL)}]

# The pair's rings reach the tail's ring through local interconnect on both sides
foreach x {-3.27 3.27} {
    vwire li 0.17 $x 3.2 [expr {$lower_y - 1.95}]
    vwire li 0.17 $x [expr {$lower_y + 1.95}] [expr {$upper_y - 1.95}]
}

# Load resistors
# Both are 0.69 um wide, side by side, each in its own n-well ring tied to VDD, with the wells joined.
# Each is a snake of seven segments: with an even count the generator puts the ring too close to the
# bends (rpm.3 in Magic). The seven bends extract 0.06 um short, so a segment is drawn 15.43 um long.
set load_x 12.82
set load_pitch 9.94
set load_y 10.27
set load_half 4.82
set end_x 3.51
set end_y 9.315
set ring_y 11.005
place sky130_fd_pr__res_high_po_0p69 load_n $load_x $load_y l 15.43 nx 7 snake 1 n_guard 1
place sky130_fd_pr__res_high_po_0p69 load_p [expr {$load_x + $load_pitch}] $load_y l 15.43 nx 7 snake 1 n_guard 1
rect nwell [expr {$load_x + $load_half}] [expr {$load_y - 11.27}] [expr {$load_x + $load_pitch - $load_half}] \
    [expr {$load_y + 11.27}]

# Lower ends to the outputs, upper ends and ring taps to VDD
set outn_line -1.6
set outp_line -2.2
set vdd_line [expr {$load_y + 11.27 + 0.6}]
foreach {resistor net line} [list 0 OUTN $outn_line 1 OUTP $outp_line] {
    set centre [expr {$load_x + $resistor * $load_pitch}]
    foreach {x y end} [list [expr {$centre - $end_x}] [expr {$load_y - $end_y}] $line \
                           [expr {$centre + $end_x}] [expr {$load_y + $end_y}] $vdd_line] {
        rect m1 [expr {$x - 0.3}] [expr {min($y - 1.0, $end - 0.16)}] [expr {$x + 0.3}] [expr {max($y + 1.0, $end + 0.16)}]
        rect mcon [expr {$x - 0.17}] [expr {$y - 0.9}] [expr {$x + 0.17}] [expr {$y + 0.9}]
        via1 $x $end
    }
    mcon $centre [expr {$load_y + $ring_y}]
    vwire m1 0.32 $centre [expr {$load_y + $ring_y}] $vdd_line
    via1 $centre $vdd_line
}
set load_right [expr {$load_x + $load_pitch + $end_x}]
hwire m2 0.26 $load_x [expr {$load_right + 1.5}] $vdd_line
hwire m2 0.26 $outn_bus [expr {$load_x - $end_x + 0.16}] $outn_line
hwire m2 0.26 $outp_bus [expr {$load_x + $load_pitch - $end_x + 0.16}] $outp_line
via1 $outn_bus $outn_line
via1 $outp_bus $outp_line

# Output clamp
# Two fingers at w = 0.5, l = 0.15: strips OUTN OUTP OUTN. Finger 0 is XMK1 (gate OUTP, contacted
# below) and finger 1 XMK2 (gate OUTN, above), so each gate pad touches the strip of its own net.
set band [expr {$zone_bottom(above) + $zone}]
set clamp_x 3.5
set clamp_y [expr {$band + 1.8}]
place sky130_fd_pr__nfet_01v8 clamp $clamp_x $clamp_y w 0.5 l 0.15 nf 2
rect m1 [expr {$clamp_x - 0.595}] [expr {$clamp_y + 0.25}] [expr {$clamp_x - 0.365}] [expr {$clamp_y + 1.6}]
rect m1 [expr {$clamp_x + 0.365}] [expr {$clamp_y + 0.25}] [expr {$clamp_x + 0.595}] [expr {$clamp_y + 1.6}]
rect m1 [expr {$clamp_x - 0.595}] [expr {$clamp_y + 1.35}] [expr {$outn_bus + 0.15}] [expr {$clamp_y + 1.6}]
rect m1 [expr {$clamp_x - 0.115}] [expr {$clamp_y - 1.635}] [expr {$clamp_x + 0.115}] [expr {$clamp_y - 0.25}]
set clamp_outp [expr {$clamp_y - 1.475}]
via1 $clamp_x $clamp_outp
hwire m2 0.26 $clamp_x $outp_bus $clamp_outp
via1 $outp_bus $clamp_outp
vwire li 0.17 [expr {$clamp_x - 1.05}] [expr {$upper_y + 1.95}] [expr {$clamp_y - 0.95}]

# Band limit capacitor, top plate on OUTP
# Its bottom plate reaches the OUTN bus on metal 3. The top plate leaves upwards on metal 4 and drops
# to metal 3 clear of the plate (1.2 um from met3_bot_plate, 1.34 um from capm).
set cap_x -3.0
set cap_y [expr {$band + 2.6}]
place sky130_fd_pr__cap_mim_m3_1 band_limit $cap_x $cap_y w 4 l 4
set outn_cap_y [expr {$cap_y + 1.3}]
rect m3 [expr {$cap_x + 2.93}] [expr {$outn_cap_y - 0.3}] [expr {$outn_bus + 0.3}] [expr {$outn_cap_y + 0.3}]
via2 $outn_bus $outn_cap_y
via1 $outn_bus $outn_cap_y
set outp_cap_y [expr {$cap_y + 3.7}]
rect m4 [expr {$cap_x - 1.0}] [expr {$cap_y + 1.5}] [expr {$cap_x - 0.4}] [expr {$outp_cap_y + 0.3}]
via3 [expr {$cap_x - 0.7}] $outp_cap_y
rect m3 [expr {$cap_x - 1.0}] [expr {$outp_cap_y - 0.3}] [expr {$outp_bus + 0.3}] [expr {$outp_cap_y + 0.3}]
via2 $outp_bus $outp_cap_y
via1 $outp_bus $outp_cap_y

# Output buses
vwire m1 0.3 $outn_bus $outn_line [expr {$outn_cap_y + 0.16}]
vwire m1 0.3 $outp_bus $outp_line [expr {$outp_cap_y + 0.16}]

# Ports
set top_bus [expr {$track(above,A) + 0.5}]
vwire m1 0.3 $inp_bus $track(above,A) $top_bus
vwire m1 0.3 $inn_bus $track(above,B) $top_bus
pin INP m1 [expr {$inp_bus - 0.15}] [expr {$top_bus - 0.3}] [expr {$inp_bus + 0.15}] $top_bus
pin INN m1 [expr {$inn_bus - 0.15}] [expr {$top_bus - 0.3}] [expr {$inn_bus + 0.15}] $top_bus
pin OUTP m1 [expr {$outp_bus - 0.15}] [expr {$outp_cap_y - 0.9}] [expr {$outp_bus + 0.15}] [expr {$outp_cap_y - 0.6}]
pin OUTN m1 [expr {$outn_bus - 0.15}] [expr {$outn_cap_y - 0.9}] [expr {$outn_bus + 0.15}] [expr {$outn_cap_y - 0.6}]
pin IBIAS m1 4.40 2.66 4.63 2.89
pin VDD m2 [expr {$load_right + 1.0}] [expr {$vdd_line - 0.13}] [expr {$load_right + 1.5}] [expr {$vdd_line + 0.13}]
pin VSS m2 $vss_x [expr {$tail_vss_y - 0.13}] [expr {$vss_x + 0.5}] [expr {$tail_vss_y + 0.13}]

file mkdir build/gds
gds write build/gds/preamp.gds
quit -noprompt
