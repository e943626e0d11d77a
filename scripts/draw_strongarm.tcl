# StrongARM latch with its SR latch (cells/strongarm.spice) for sky130A, run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/draw_strongarm.tcl

# Coordinates are in um on Magic's 5 nm grid. The cell is symmetric about x = 0: the INP side is on
# the left, the INN side on the right.
snap internal
cellname create strongarm

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc mcon {x y} {
    square li $x $y 0.085
    square m1 $x $y 0.16
    square mcon $x $y 0.085
}

proc via1 {x y} {
    square m1 $x $y 0.16
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.19
    square m3 $x $y 0.3
    square via2 $x $y 0.14
}

proc hwire {layer width x1 x2 y} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer width x y1 y2} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# Devices
# One of the kit's transistors, its centre at (x, y), with its geometry kept for the wiring: the
# generator's strips sit 0.145 um beyond the gate's half length (0.095 um at least with fingers),
# its gate pads w / 2 + 0.275 um from the centre (0.32 um on a pfet), its ring 0.51 um beyond them.
proc mos {instance kind x y w l {nf 1}} {
    global geometry
    set device [expr {$kind eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set parameters [sky130::${device}_defaults]
    foreach {key value} [list w $w l $l nf $nf] {
        dict set parameters $key $value
    }
    set cell [magic::gencell_makecell sky130::$device {*}$parameters]
    load strongarm
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $instance

    set half_l [expr {$nf == 1 ? $l / 2 : max($l / 2, 0.095)}]
    set pitch [expr {2 * ($half_l + 0.145)}]
    set finger [expr {2 * max($l / 2 + 0.29, $half_l + 0.29)}]
    set pad [expr {$w / 2.0 + ($kind eq "n" ? 0.275 : 0.32)}]
    dict set geometry $instance [dict create x $x y $y w $w nf $nf pitch $pitch pad $pad \
        ring_x [expr {(($nf - 1) * $pitch + $finger + 0.85) / 2}] ring_y [expr {$pad + 0.51}]]

    # Every gate pad grown outwards to metal 1's minimum area, whether or not it is wired
    for {set k 0} {$k < $nf} {incr k} {
        foreach side {-1 1} {
            set centre [expr {$y + $side * $pad}]
            rect m1 [expr {[gx $instance $k] - 0.145}] [expr {$centre - $side * 0.115}] \
                [expr {[gx $instance $k] + 0.145}] [expr {$centre + $side * 0.185}]
        }
    }
}

proc get {instance key} {
    global geometry
    return [dict get $geometry $instance $key]
}

# Strip j (0 on the left) and gate k of a device
proc sx {instance j} {
    return [expr {[get $instance x] + ($j - [get $instance nf] / 2.0) * [get $instance pitch]}]
}

proc gx {instance k} {
    return [expr {[get $instance x] + ($k - ([get $instance nf] - 1) / 2.0) * [get $instance pitch]}]
}

# Gate pad's centre height, above (side 1) or below (side -1)
proc pad_y {instance side} {
    return [expr {[get $instance y] + $side * [get $instance pad]}]
}

# A source strip tied to its own ring, on local interconnect across the ring's side
proc tie {instance j side} {
    set ring [expr {[get $instance x] + $side * [get $instance ring_x]}]
    set y [get $instance y]
    rect li [sx $instance $j] [expr {$y - 0.085}] $ring [expr {$y + 0.085}]
}

# A strip's via to metal 2, its metal 1 widened to the via's
proc strip_via {instance j dy} {
    via1 [sx $instance $j] [expr {[get $instance y] + $dy}]
}

# Gate pad stub on metal 1 from the pad to height y
proc stub {instance k side y} {
    set x [gx $instance $k]
    set pad [pad_y $instance $side]
    rect m1 [expr {$x - 0.145}] [expr {$pad - $side * 0.115}] [expr {$x + 0.145}] $y
}

load strongarm

# Rows, from VSS up
set tail_y 0.0
set pair_y 5.57
set input_y [expr {$pair_y + 3.45}]
set cross_y [expr {$pair_y + 5.85}]
set xp_link_y [expr {$cross_y + 2.2}]
set xn_link_y [expr {$cross_y + 2.8}]
set load_y [expr {$cross_y + 4.7}]
set buffer_p_y [expr {$load_y + 4.38}]
set buffer_n_y [expr {$buffer_p_y + 4.6}]
set column 1.58

# Clocked tail, its drain on the left strip
mos tail n 0 $tail_y 4 0.15
tie tail 1 1

# Input pair sharing the tail strip: finger 0 is XM1 (INP, drain DP), finger 1 XM2 (INN, drain DN)
mos pair n 0 $pair_y 4 0.3 2

# Latch: XM3 and XM4 over the pair, XM5 and XM6 over them, precharge devices beside those
foreach {side suffix} {-1 left 1 right} {
    set inner [expr {$side < 0 ? 1 : 0}]
    set outer [expr {1 - $inner}]
    mos nmos_$suffix n [expr {$side * $column / 2}] $cross_y 2 0.15
    mos pmos_$suffix p [expr {$side * $column / 2}] $load_y 2 0.15
    mos reset_x_$suffix p [expr {$side * 1.5 * $column}] $load_y 1 0.15
    mos reset_d_$suffix p [expr {$side * 2.5 * $column}] $load_y 1 0.15
    tie pmos_$suffix $outer $side
    tie reset_x_$suffix $outer $side
    tie reset_d_$suffix $outer $side
}

# Tail
strip_via tail 0 1.0
strip_via pair 1 -1.0
rect m2 [expr {[sx tail 0] - 0.16}] 0.84 [expr {[sx pair 1] + 0.16}] [expr {$pair_y - 0.84}]

# Clock, kept in from the sides: the tail's gate from below, the precharge gates from below their row
set clock_bottom [expr {$tail_y - 3.4}]
set trunk 5.5
stub tail 0 -1 [expr {$clock_bottom - 0.13}]
hwire m1 0.26 [expr {-$trunk - 0.15}] [expr {$trunk + 0.15}] $clock_bottom
set clock_top [expr {$load_y - 1.9}]
foreach side {-1 1} suffix {left right} {
    vwire m1 0.3 [expr {$side * $trunk}] $clock_bottom [expr {$clock_top + 0.13}]
    hwire m1 0.26 [expr {$side * $trunk}] [gx reset_x_$suffix 0] $clock_top
    stub reset_x_$suffix 0 -1 [expr {$clock_top - 0.13}]
    stub reset_d_$suffix 0 -1 [expr {$clock_top - 0.13}]
}

# Inputs leave the pair's upper gate pads, on metal 1 to clear DP and DN, then on metal 2
foreach side {-1 1} k {0 1} name {INP INN} {
    stub pair $k 1 [expr {$input_y + 0.13}]
    hwire m1 0.26 [gx pair $k] [expr {$side * 1.5}] $input_y
    via1 [expr {$side * 1.5}] $input_y
    hwire m2 0.26 [expr {$side * 1.5}] [expr {$side * 7.8}] $input_y
    pin $name m2 [expr {min($side * 7.3, $side * 7.8)}] [expr {$input_y - 0.13}] \
        [expr {max($side * 7.3, $side * 7.8)}] [expr {$input_y + 0.13}]
}

# DP and DN: pair, latch source and precharge drain
foreach side {-1 1} suffix {left right} j {0 2} {
    set inner [expr {$side < 0 ? 1 : 0}]
    set outer [expr {1 - $inner}]
    set pair_via [expr {$pair_y + 1.0}]
    strip_via pair $j 1.0
    strip_via nmos_$suffix $outer 0
    strip_via reset_d_$suffix $inner -0.25
    hwire m2 0.32 [sx pair $j] [sx nmos_$suffix $outer] $pair_via
    vwire m2 0.26 [sx nmos_$suffix $outer] $pair_via $cross_y
    hwire m2 0.26 [sx nmos_$suffix $outer] [sx reset_d_$suffix $inner] $cross_y
    vwire m2 0.26 [sx reset_d_$suffix $inner] $cross_y [expr {$load_y - 0.25}]
}

# XP and XN: each side's drains on a metal 2 line up the inner strips, to the buffer's gate
foreach side {-1 1} suffix {left right} {
    set inner [expr {$side < 0 ? 1 : 0}]
    set line [sx nmos_$suffix $inner]
    strip_via nmos_$suffix $inner 0.5
    strip_via pmos_$suffix $inner 0
    strip_via reset_x_$suffix $inner 0.25
    hwire m2 0.26 [sx reset_x_$suffix $inner] $line [expr {$load_y + 0.25}]
    set gate_via [expr {$buffer_p_y - 0.82}]
    vwire m2 0.26 $line [expr {$cross_y + 0.5}] $gate_via
    via1 [expr {$line + $side * 0.05}] $gate_via
}

# Cross-coupling: each side's gates join on metal 1, and each side's drain line crosses to the
# other side's gates on metal 1 from a via moved in towards the axis
foreach suffix {left right} {
    set gate [gx nmos_$suffix 0]
    vwire m1 0.29 $gate [expr {[pad_y nmos_$suffix 1] - 0.115}] [expr {[pad_y pmos_$suffix -1] + 0.115}]
}
foreach side {-1 1} suffix {left right} link [list $xp_link_y $xn_link_y] {
    set inner [expr {$side < 0 ? 1 : 0}]
    set line [sx nmos_$suffix $inner]
    set turn [expr {$side * 0.19}]
    hwire m2 0.32 $line $turn $link
    via1 $turn $link
    hwire m1 0.32 $turn [expr {-$side * ($column / 2 + 0.145)}] $link
}

# Buffers and SR latch
# Each side has four columns, each a pfet over an nfet on one gate: the buffer (gate XP or XN),
# the latch's set input (SP or SN), its feedback (Q or QB) and the output inverter (QB or Q).
foreach side {-1 1} suffix {left right} {
    foreach index {1 2 3 4} name {buffer set feedback output} w_p {1 2 2 2} w_n {0.5 0.5 0.5 1} {
        set x [expr {$side * ($index - 0.5) * $column}]
        mos ${name}_p_$suffix p $x $buffer_p_y $w_p 0.15
        mos ${name}_n_$suffix n $x $buffer_n_y $w_n 0.15
        vwire m1 0.29 $x [expr {[pad_y ${name}_p_$suffix 1] - 0.115}] [expr {[pad_y ${name}_n_$suffix -1] + 0.115}]
    }
}

set gap_y [expr {$buffer_p_y + 2.4}]
set qb_link_y [expr {$buffer_p_y + 1.9}]
set q_link_y [expr {$buffer_p_y + 2.9}]
foreach side {-1 1} suffix {left right} link [list $qb_link_y $q_link_y] {
    set inner [expr {$side < 0 ? 1 : 0}]
    set outer [expr {1 - $inner}]

    # Buffer: drain on the outer strip, source to the ring at the axis, output to the set column
    tie buffer_p_$suffix $inner [expr {-$side}]
    tie buffer_n_$suffix $inner [expr {-$side}]
    strip_via buffer_p_$suffix $outer 0
    strip_via buffer_n_$suffix $outer 0
    set sp [sx buffer_p_$suffix $outer]
    vwire m2 0.26 $sp $buffer_p_y $buffer_n_y
    hwire m2 0.26 $sp [gx set_p_$suffix 0] $gap_y
    via1 [gx set_p_$suffix 0] $gap_y

    # Set column: pfet from VDD to the series node, nfet from the latch output to VSS
    tie set_p_$suffix $inner [expr {-$side}]
    tie set_n_$suffix $inner [expr {-$side}]
    strip_via set_p_$suffix $outer 0.5
    strip_via feedback_p_$suffix $inner 0.5
    hwire m2 0.26 [sx set_p_$suffix $outer] [sx feedback_p_$suffix $inner] [expr {$buffer_p_y + 0.5}]

    # Feedback column: pfet from the series node to the latch output, nfet to VSS
    tie feedback_n_$suffix $outer $side
    strip_via feedback_p_$suffix $outer -0.5
    strip_via feedback_n_$suffix $inner 0
    strip_via set_n_$suffix $outer 0
    set latch [sx feedback_p_$suffix $outer]
    vwire m2 0.26 $latch [expr {$buffer_p_y - 0.5}] $buffer_n_y
    hwire m2 0.26 $latch [sx set_n_$suffix $outer] $buffer_n_y

    # Latch output to the output inverter, and across to the other side's feedback gates
    set turn [expr {$side * 3.25 * $column}]
    hwire m2 0.26 $latch $turn $gap_y
    via1 $turn $gap_y
    hwire m1 0.32 $turn [gx output_p_$suffix 0] $gap_y
    via2 $latch $link
    set landing [expr {-$side * 2.2 * $column}]
    hwire m3 0.3 $latch $landing $link
    via2 $landing $link
    via1 $landing $link
    hwire m1 0.32 $landing [gx feedback_p_[expr {$side < 0 ? "right" : "left"}] 0] $link

    # Output inverter: drain on the outer strip
    tie output_p_$suffix $inner [expr {-$side}]
    tie output_n_$suffix $inner [expr {-$side}]
    strip_via output_p_$suffix $outer 0
    strip_via output_n_$suffix $outer 0
    vwire m2 0.26 [sx output_p_$suffix $outer] $buffer_p_y $buffer_n_y
}
# The latch's outputs are named, so that benches can start the latch from a known state
foreach name {QB Q} suffix {left right} {
    set x [sx feedback_p_$suffix [expr {$suffix eq "left" ? 0 : 1}]]
    box [um [expr {$x - 0.13}]] [um [expr {$buffer_p_y + 1.0}]] [um [expr {$x + 0.13}]] [um [expr {$buffer_p_y + 1.4}]]
    label $name c m2
}
pin OUT m2 [expr {[sx output_p_left 0] - 0.13}] [expr {$gap_y - 0.5}] [expr {[sx output_p_left 0] + 0.13}] \
    [expr {$gap_y + 0.5}]

# Wells
# The pfets' wells are joined into one over the latch's pfets and the upper pfet row.
rect nwell [expr {-4.25 * $column}] [expr {$load_y - 1.6}] [expr {4.25 * $column}] [expr {$buffer_p_y + 2.095}]

# VDD: one strap between the two pfet rows over both rows' rings
set strap_low [expr {$load_y + 1.67}]
set strap_high [expr {$buffer_p_y - 1.67}]
rect m1 [expr {-4 * $column}] $strap_low [expr {4 * $column}] $strap_high
foreach x [list [expr {-$column / 2}] [expr {$column / 2}]] {
    mcon $x [expr {$load_y + [get pmos_left ring_y]}]
}
foreach index {2 3 4} {
    foreach side {-1 1} {
        mcon [expr {$side * ($index - 0.5) * $column}] [expr {$buffer_p_y - [get set_p_left ring_y]}]
    }
}
pin VDD m1 [expr {4 * $column - 0.5}] $strap_low [expr {4 * $column}] $strap_high

# VSS: the tail's ring and the upper nfet row's rings, joined by a trunk on the left
set vss_trunk -7.0
mcon [expr {-[get tail ring_x]}] $tail_y
via1 [expr {-[get tail ring_x]}] $tail_y
hwire m2 0.26 $vss_trunk [expr {-[get tail ring_x]}] $tail_y
via1 $vss_trunk $tail_y
set rail_y [expr {$buffer_n_y + 1.285}]
foreach index {1 2 3 4} {
    foreach side {-1 1} suffix {left right} {
        set names {{} buffer set feedback output}
        set instance [lindex $names $index]_n_$suffix
        set ring [expr {$buffer_n_y + [get $instance ring_y]}]
        mcon [expr {$side * ($index - 0.5) * $column}] $ring
        vwire m1 0.32 [expr {$side * ($index - 0.5) * $column}] $ring $rail_y
    }
}
hwire m1 0.33 [expr {$vss_trunk - 0.15}] [expr {4 * $column}] $rail_y
vwire m1 0.3 $vss_trunk $tail_y [expr {$rail_y + 0.165}]
pin VSS m1 [expr {$vss_trunk - 0.15}] [expr {$tail_y + 1.0}] [expr {$vss_trunk + 0.15}] [expr {$tail_y + 1.5}]

# The pair's and the latch's nfet rings meet the tail's through local interconnect
foreach x {-1.1 1.1} {
    vwire li 0.17 $x [expr {$pair_y + [get pair ring_y]}] [expr {$cross_y - [get nmos_left ring_y]}]
}

pin CLK m1 -0.5 [expr {$clock_bottom - 0.13}] 0.5 [expr {$clock_bottom + 0.13}]

file mkdir build/gds
gds write build/gds/strongarm.gds
quit -noprompt
