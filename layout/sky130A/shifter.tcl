source [file join [file dirname [info script]] common.tcl]

# drain gate source body of every device, as drawn
set shifter_devices {
    xp1 pfet {lown in vctrl vctrl}
    xn1 nfet {lown in vss vss}
    xp2 pfet {lowp lown vctrl vctrl}
    xn2 nfet {lowp lown vss vss}
    xnn nfet {highn lowp vss vss}
    xnp nfet {highp lown vss vss}
    xln pfet {highn lowp stackn vdd}
    xlp pfet {highp lown stackp vdd}
    xcn pfet {stackn highp vdd vdd}
    xcp pfet {stackp highn vdd vdd}
    xpo pfet {out highn vdd vdd}
    xno nfet {out highn vss vss}
}

set shifter_width 7.675
set shifter_min_width 0.42
set shifter_max_width 2.0

# the vctrl-side pmos wider than this are drawn as two fingers around their
# drain, which keeps the vctrl pmos row low. The nfets stay whole, because the
# kit's threshold mismatch grows on narrow nfets.
set shifter_fold_width 0.84
set shifter_folded_devices {xp1 xp2}

# sizes

proc shifter_sizes {} {
    set file shifter.spice
    set circuit [read_subckt $file shifter]
    set path [file join $::schematic_dir $file]
    set sizes [dict create]
    foreach {device kind nodes} $::shifter_devices {
        set model [set ::$kind]
        set width [device_value $circuit $file $device w $model]
        set length [device_value $circuit $file $device l $model]
        set found [dict get $circuit devices $device nodes]
        if {$found ne $nodes} {
            error "$path: $device connects {$found}, the layout draws {$nodes}"
        }
        if {abs([on_grid $width] - $width) > 1e-6 || abs([on_grid $length] - $length) > 1e-6} {
            error "$path: $device is w=$width l=$length, off the $::grid um grid"
        }
        if {$width < $::shifter_min_width || $width > $::shifter_max_width} {
            error "$path: $device has w=$width, outside the $::shifter_min_width to $::shifter_max_width um the layout draws"
        }
        if {$device in $::shifter_folded_devices && $width > $::shifter_fold_width
                && abs([on_grid [expr {$width / 2.0}]] - $width / 2.0) > 1e-6} {
            error "$path: $device has w=$width, whose two fingers are off the $::grid um grid"
        }
        if {$length < 0.15} {
            error "$path: $device has l=$length, under the 0.15 um minimum"
        }
        dict set sizes $device [list [on_grid $width] [on_grid $length]]
    }
    set extra {}
    foreach device [dict keys [dict get $circuit devices]] {
        if {![dict exists $sizes $device]} {
            lappend extra $device
        }
    }
    if {[llength $extra]} {
        error "$path: shifter has devices the layout does not draw: $extra"
    }
    return $sizes
}

proc size_of {device index} {
    lindex [dict get $::sizes $device] $index
}

proc fingers_of {device} {
    expr {$device in $::shifter_folded_devices && [size_of $device 0] > $::shifter_fold_width ? 2 : 1}
}

proc finger_width {device} {
    on_grid [expr {[size_of $device 0] / double([fingers_of $device])}]
}

proc widest {args} {
    tcl::mathfunc::max {*}[lmap device $args {finger_width $device}]
}

# drawing

set stripe 0.29

# one device, a diffusion with a contacted stripe either side of each gate and its
# edge named by align (top or bottom) on y. Two fingers share the middle stripe.
# Stripe centres, gates and edges go to drawn.
proc device {device side x y align} {
    set length [size_of $device 1]
    set width [finger_width $device]
    set fingers [fingers_of $device]
    if {$align eq "top"} {
        set bottom [expr {$y - $width}]
        set top $y
    } else {
        set bottom $y
        set top [expr {$y + $width}]
    }
    set diffusion [expr {$side eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$side eq "n" ? "ndiffc" : "pdiffc"}]
    set pitch [expr {$::stripe + $length}]
    rect $diffusion $x $bottom [expr {$x + $::stripe + $fingers * $pitch}] $top
    set centres {}
    set gates {}
    for {set index 0} {$index <= $fingers} {incr index} {
        set centre [expr {$x + $::stripe / 2.0 + $index * $pitch}]
        lappend centres $centre
        rect $contact [expr {$centre - 0.085}] [expr {$bottom + 0.06}] \
            [expr {$centre + 0.085}] [expr {$top - 0.06}]
        rect locali [expr {$centre - 0.085}] [expr {$bottom - 0.02}] \
            [expr {$centre + 0.085}] [expr {$top + 0.02}]
        if {$index < $fingers} {
            set gate_left [expr {$x + $::stripe + $index * $pitch}]
            lappend gates [list $gate_left [expr {$gate_left + $length}]]
        }
    }
    dict set ::drawn $device [dict create left [lindex $centres 0] right [lindex $centres end] \
        gate [lindex $gates 0] gates $gates bottom $bottom top $top]
}

proc drawn {device key} {
    dict get $::drawn $device $key
}

# gate poly of one device, or of a pair stacked in one column: the gates and
# bottom of the lower device, then the gates and top of the upper one
proc gate {lower {upper ""}} {
    set column [list [drawn $lower gates] [expr {[drawn $lower bottom] - 0.13}]]
    if {$upper ne ""} {
        lappend column [drawn $upper gates] [expr {[drawn $upper top] + 0.13}]
    }
    return $column
}

# poly contact at x, y, with the lower gates running up to it and the upper ones
# down to it. The pad spans every gate, which leaves no notch where lengths differ.
proc gate_contact {column x y} {
    lassign $column lower_gates bottom upper_gates top
    set pad_left [expr {$x - 0.135}]
    set pad_right [expr {$x + 0.135}]
    foreach gate $lower_gates {
        lassign $gate left right
        rect poly $left $bottom $right [expr {$y + 0.165}]
        set pad_left [expr {min($pad_left, $left)}]
        set pad_right [expr {max($pad_right, $right)}]
    }
    foreach gate $upper_gates {
        lassign $gate left right
        rect poly $left [expr {$y - 0.165}] $right $top
        set pad_left [expr {min($pad_left, $left)}]
        set pad_right [expr {max($pad_right, $right)}]
    }
    rect poly $pad_left [expr {$y - 0.165}] $pad_right [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

proc li_column {x from to} {
    rect locali [expr {$x - 0.085}] [expr {min($from, $to)}] [expr {$x + 0.085}] [expr {max($from, $to)}]
}

proc li_row {y from to} {
    rect locali [expr {min($from, $to) - 0.085}] [expr {$y - 0.085}] \
        [expr {max($from, $to) + 0.085}] [expr {$y + 0.085}]
}

proc mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# metal1 track through mcons at xs
proc track {y xs} {
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    rect metal1 [expr {$left - 0.145}] [expr {$y - 0.13}] [expr {$right + 0.145}] [expr {$y + 0.13}]
    foreach x $xs {
        mcon $x $y
    }
}

proc via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc metal2_column {x from to} {
    rect metal2 [expr {$x - 0.16}] [expr {min($from, $to) - 0.16}] \
        [expr {$x + 0.16}] [expr {max($from, $to) + 0.16}]
}

build shifter {
    set ports [expect_ports shifter.spice shifter {in out vctrl vdd vss}]
    set sizes [shifter_sizes]
    set drawn [dict create]
    set width $shifter_width

    # heights from the bottom: vdd rail, vdd pmos row, contact rows, vdd-side
    # nmos row, vctrl rail, vctrl pmos row, contact row, vctrl nmos row, vss rail
    set vdd_top [expr {0.74 + [widest xlp xcp xcn xln xpo]}]
    set low_a [expr {$vdd_top + 0.36}]
    set low_b [expr {$low_a + 0.48}]
    set low_n [expr {$low_b + 0.36}]
    set low_n_top [expr {$low_n + [widest xnp xnn xno]}]
    set vss_track [expr {$low_n + 0.21}]
    set vctrl_well [expr {max($low_n_top + 0.34, $vdd_top + 0.18 + 1.27)}]
    set vctrl_rail [expr {$vctrl_well + 0.085}]
    set up_p [expr {$vctrl_rail + 0.655}]
    set up_p_top [expr {$up_p + [widest xp1 xp2]}]
    set up_a [expr {$up_p_top + 0.36}]
    set up_n [expr {$up_a + 0.36}]
    set up_n_top [expr {$up_n + [widest xn1 xn2]}]
    set height [grid_up [expr {$up_n_top + 0.27 + 0.385}] 0.01]

    # rails and wells
    tap_rail nsubstratendiff nsubstratencontact $width 0 0.18 $edge_margin
    tap_rail nsubstratendiff nsubstratencontact $width $vctrl_rail [expr {$vctrl_rail + 0.095}] $edge_margin
    tap_rail psubstratepdiff psubstratepcontact $width [expr {$height - $rail_width}] \
        [expr {$height - 0.385}] 0
    rect nwell 0 0 $width [expr {$vdd_top + 0.18}]
    rect nwell 0 $vctrl_well $width [expr {$up_p_top + 0.18}]

    # vdd side, left to right: buffer, cross pmos of highp, limiter and pull-down
    # of highp, the same of highn, cross pmos of highn. The row is right-justified
    # so that out stays near the middle.
    set gap 0.4
    set total [expr {10 * $stripe + 4 * $gap + max([size_of xpo 1], [size_of xno 1]) \
        + [size_of xcp 1] + [size_of xcn 1] \
        + max([size_of xlp 1], [size_of xnp 1]) + max([size_of xln 1], [size_of xnn 1])}]
    set x [expr {$width - $edge_margin - $total}]
    if {$x < $edge_margin} {
        error "the vdd-side devices need [expr {$total + 2 * $edge_margin}] um, over the $width um cell"
    }
    device xpo p $x $vdd_top top
    device xno n $x $low_n bottom
    set x [expr {$x + 2 * $stripe + max([size_of xpo 1], [size_of xno 1]) + $gap}]
    device xcp p $x $vdd_top top
    set x [expr {[drawn xcp right] + $stripe / 2.0 + $gap}]
    set column [expr {$x + max([size_of xlp 1], [size_of xnp 1])}]
    device xlp p [expr {$column - [size_of xlp 1]}] $vdd_top top
    device xnp n [expr {$column - [size_of xnp 1]}] $low_n bottom
    set x [expr {$column + 2 * $stripe + $gap}]
    device xln p $x $vdd_top top
    device xnn n $x $low_n bottom
    set x [expr {$x + 2 * $stripe + max([size_of xln 1], [size_of xnn 1]) + $gap}]
    device xcn p $x $vdd_top top

    # a gate contact keeps 0.34 um from a drain column that crosses its row, and
    # 0.445 um where a metal1 track ends at that column
    set keep 0.34
    set keep_track 0.445
    lassign [drawn xpo gate] left right
    set buffer_x [expr {max($right - 0.135, [drawn xpo left] + $keep)}]
    gate_contact [gate xpo xno] $buffer_x $low_a
    lassign [drawn xcp gate] left right
    set cross_p_x [expr {($left + $right) / 2.0}]
    gate_contact [gate xcp] $cross_p_x $low_a
    lassign [drawn xlp gate] left right
    set lown_x [expr {min($left + 0.135, [drawn xlp right] - $keep_track)}]
    gate_contact [gate xlp xnp] $lown_x $low_b
    lassign [drawn xln gate] left right
    set lowp_x [expr {max($right - 0.135, [drawn xln left] + $keep_track)}]
    gate_contact [gate xln xnn] $lowp_x $low_a
    lassign [drawn xcn gate] left right
    set cross_n_x [expr {($left + $right) / 2.0}]
    gate_contact [gate xcn] $cross_n_x $low_b

    # sources, stacks and drains
    set stack_y [expr {$vdd_top - 0.21}]
    li_row $stack_y [drawn xcp right] [drawn xlp left]
    li_row $stack_y [drawn xln right] [drawn xcn left]
    foreach {device key} {xpo right xcp left xcn right} {
        li_column [dict get $drawn $device $key] 0.3 [drawn $device bottom]
    }
    li_column [drawn xpo left] [drawn xpo bottom] [drawn xno top]
    li_column [drawn xlp right] [drawn xlp bottom] [drawn xnp top]
    li_column [drawn xln left] [drawn xln bottom] [drawn xnn top]
    track $vss_track [list [drawn xno right] [drawn xnp left] [drawn xnn right]]

    # a tap in the nmos band between the two wells, on the vss track: in the line the
    # wells of abutting shifters close into strips, which the latch-up reach of the
    # taps on the rails does not cross (LU.2)
    set band_tap_right [expr {[drawn xno left] - $stripe / 2.0 - 0.4}]
    if {$band_tap_right - $edge_margin < 0.7} {
        error [format "the vdd-side row leaves %.3f um left of xno for the band tap, which needs 0.7 um" \
            [expr {$band_tap_right - $edge_margin}]]
    }
    set tap_bottom [expr {$vss_track - 0.145}]
    rect psubstratepdiff $edge_margin $tap_bottom $band_tap_right [expr {$tap_bottom + 0.29}]
    rect locali $edge_margin [expr {$tap_bottom - 0.02}] $band_tap_right [expr {$tap_bottom + 0.31}]
    foreach layer {psubstratepcontact viali} {
        rect $layer [expr {$edge_margin + 0.12}] [expr {$tap_bottom + 0.06}] \
            [expr {$band_tap_right - 0.12}] [expr {$tap_bottom + 0.23}]
    }
    rect metal1 $edge_margin [expr {$vss_track - 0.13}] [drawn xno right] [expr {$vss_track + 0.13}]

    # highn on the first contact row and highp on the second, each beside the
    # contact of lowp or lown, which go up in metal2
    track $low_a [list $buffer_x $cross_p_x [drawn xln left]]
    track $low_b [list [drawn xlp right] $cross_n_x]
    mcon $lown_x $low_b
    via $lown_x $low_b
    mcon $lowp_x $low_a
    via $lowp_x $low_a

    # out down to its pin on the bottom edge
    set middle [on_grid [expr {$width / 2.0}]]
    mcon [drawn xpo left] $stack_y
    via [drawn xpo left] $stack_y
    rect metal2 [expr {min($middle, [drawn xpo left]) - 0.16}] [expr {$stack_y - 0.16}] \
        [expr {max($middle, [drawn xpo left]) + 0.16}] [expr {$stack_y + 0.16}]
    metal2_column $middle 0.16 $stack_y

    # the first vctrl inverter has its drain on the lown column and the second on
    # the lowp column. A single finger lies away from the other inverter.
    foreach inverter {{xp1 xn1} {xp2 xn2}} drain [list $lown_x $lowp_x] sign {-1 1} {
        foreach device $inverter side {p n} y [list $up_p_top $up_n] align {top bottom} {
            set length [size_of $device 1]
            if {[fingers_of $device] == 2} {
                set x [expr {$drain - 1.5 * $stripe - $length}]
            } elseif {$sign < 0} {
                set x [expr {$drain + $stripe / 2.0 - 2 * $stripe - $length}]
            } else {
                set x [expr {$drain - $stripe / 2.0}]
            }
            device $device $side $x $y $align
        }
    }
    set first_left [expr {min([drawn xp1 left], [drawn xn1 left]) - $stripe / 2.0}]
    set first_right [expr {max([drawn xp1 right], [drawn xn1 right]) + $stripe / 2.0}]
    set second_left [expr {min([drawn xp2 left], [drawn xn2 left]) - $stripe / 2.0}]
    set second_right [expr {max([drawn xp2 right], [drawn xn2 right]) + $stripe / 2.0}]
    if {$first_left < $edge_margin || $second_right > $width - $edge_margin
            || $second_left - $first_right < 0.27} {
        error "the vctrl-side inverters span $first_left to $first_right and $second_left to $second_right um in the $width um cell"
    }

    # in keeps the metal2 spacing from the lown via beside it
    set in_x [expr {$lown_x - 0.5}]
    gate_contact [gate xp1 xn1] $in_x $up_a
    set lown_2_x [expr {$lowp_x + $keep}]
    gate_contact [gate xp2 xn2] $lown_2_x $up_a

    # sources to the vctrl rail and the vss rail, drains across the contact row
    set vctrl_li [expr {$vctrl_rail + 0.3}]
    set vss_li [expr {$height - 0.3}]
    foreach inverter {{xp1 xn1} {xp2 xn2}} drain [list $lown_x $lowp_x] {
        foreach device $inverter rail [list $vctrl_li $vss_li] key {bottom top} {
            foreach centre [list [drawn $device left] [drawn $device right]] {
                if {abs($centre - $drain) > 0.01} {
                    li_column $centre $rail [drawn $device $key]
                }
            }
        }
        li_column $drain [drawn [lindex $inverter 0] bottom] [drawn [lindex $inverter 1] top]
    }

    # lown on the contact row to the second gate, lowp through the pmos drain
    track $up_a [list $lown_x $lown_2_x]
    via $lown_x $up_a
    mcon $in_x $up_a
    via $in_x $up_a
    set lowp_y [expr {$up_p_top - 0.21}]
    mcon $lowp_x $lowp_y
    via $lowp_x $lowp_y

    # vertical metal2: lown, lowp, in and the vss strap of the vdd-side nmos
    metal2_column $lown_x $low_b $up_a
    metal2_column $lowp_x $low_a $lowp_y
    metal2_column $in_x $up_a [expr {$height - 0.16}]
    set strap_x [drawn xno right]
    set vss_rail_y [expr {$height - $rail_width / 2.0}]
    via $strap_x $vss_track
    via $strap_x $vss_rail_y
    metal2_column $strap_x $vss_track $vss_rail_y

    set shapes [dict create \
        in    [list metal2 [expr {$in_x - 0.16}] [expr {$height - 0.32}] [expr {$in_x + 0.16}] $height] \
        out   [list metal2 [expr {$middle - 0.16}] 0 [expr {$middle + 0.16}] 0.32] \
        vctrl [list metal1 0 $vctrl_rail $width [expr {$vctrl_rail + $rail_width}]] \
        vdd   [list metal1 0 0 $width $rail_width] \
        vss   [list metal1 0 [expr {$height - $rail_width}] $width $height]]
    foreach port $ports {
        pin $port {*}[dict get $shapes $port]
    }
}
