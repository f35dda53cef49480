source [file join [file dirname [info script]] common.tcl]

# drain gate source body of every inverter device, as drawn
set splitter_devices {
    xpa pfet {a clkref vctrl vctrl}
    xna nfet {a clkref vss vss}
    xpb pfet {b a vctrl vctrl}
    xnb nfet {b a vss vss}
}
set splitter_stage {xs stage {a b outp outn vctrl vss}}

proc splitter_circuit {} {
    set file splitter.spice
    set path [file join $::schematic_dir $file]
    set circuit [read_subckt $file splitter]
    set drawn {}
    foreach {device kind nodes} [concat $::splitter_devices $::splitter_stage] {
        if {![dict exists $circuit devices $device]} {
            error "$path: device $device is missing"
        }
        set model [expr {$kind eq "stage" ? "stage" : [set ::$kind]}]
        set found [dict get $circuit devices $device]
        if {[dict get $found model] ne $model} {
            error "$path: $device is [dict get $found model], expected $model"
        }
        if {[dict get $found nodes] ne $nodes} {
            error "$path: $device connects {[dict get $found nodes]}, the layout draws {$nodes}"
        }
        lappend drawn $device
    }
    if {[dict size [dict get $circuit devices xs params]]} {
        error "$path: xs has parameters, the layout draws the stage of stage.spice"
    }
    set extra {}
    foreach device [dict keys [dict get $circuit devices]] {
        if {$device ni $drawn} {
            lappend extra $device
        }
    }
    if {[llength $extra]} {
        error "$path: splitter has devices the layout does not draw: $extra"
    }
    return $circuit
}

# an inverter island with narrow source columns, which are enough for its
# currents and keep the cell within the dcell width
proc inverter_island {circuit p n gate gate_track drain drain_track x} {
    set island [island_sizes $circuit splitter.spice $n $p]
    set plan [line_plan]
    set n_room [expr {[dict get $plan n_top] - 0.655}]
    set p_room [expr {[dict get $plan height] - 0.74 - [dict get $plan p_bottom]}]
    foreach side {n p} device [list $n $p] room [list $n_room $p_room] {
        set finger [lindex [dict get $island $side] 1]
        if {$finger > $room + 1e-6} {
            error "[file join $::schematic_dir splitter.spice]: $device has $finger um fingers, over the $room um row of the line cell"
        }
    }
    set count [expr {max([lindex [dict get $island n] 0], [lindex [dict get $island p] 0])}]
    set half [expr {$::sd_length / 2.0}]
    set pitch [expr {$::sd_length + [dict get $island length]}]
    set columns {}
    set halves {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend columns [on_grid [expr {$x + $half + $index * $pitch}]]
        lappend halves $half
    }
    dict merge $island [dict create gate $gate gate_tracks [list $gate_track] \
        drain $drain drain_track $drain_track x $x halves $halves columns $columns \
        right [on_grid [expr {[lindex $columns end] + $half}]]]
}

proc shifted_island {island offset gate} {
    dict set island gate $gate
    dict set island x [on_grid [expr {[dict get $island x] + $offset}]]
    dict set island right [on_grid [expr {[dict get $island right] + $offset}]]
    dict set island columns [lmap column [dict get $island columns] {on_grid [expr {$column + $offset}]}]
    return $island
}

build splitter {
    set ports [expect_ports splitter.spice splitter {clkref outp outn vctrl vss}]
    set circuit [splitter_circuit]
    set plan [line_plan]
    set height [dict get $plan height]
    set n_top [dict get $plan n_top]
    set p_bottom [dict get $plan p_bottom]
    set tracks [dict get $plan tracks]

    # islands: clkref inverter, a inverter, then the line stage with b on inn and a on inp
    set islands {}
    set x $edge_margin
    foreach {p n gate gate_track drain drain_track} {
        xpa xna clkref 1 a 2
        xpb xnb a      2 b 1
    } {
        set island [inverter_island $circuit $p $n $gate $gate_track $drain $drain_track $x]
        lappend islands $island
        set x [expr {[dict get $island right] + 0.27}]
    }
    set offset [expr {$x - $edge_margin}]
    foreach island [lrange [dict get $plan islands] 0 3] gate {b a outn outp} {
        set island [shifted_island $island $offset $gate]
        lappend islands $island
        set x [expr {[dict get $island right] + 0.27}]
    }
    set width [grid_up [expr {$x - 0.27 + $edge_margin}] $grid]

    # rails and well
    tap_rail psubstratepdiff psubstratepcontact $width 0 0.095 0
    tap_rail nsubstratendiff nsubstratencontact $width \
        [expr {$height - $rail_width}] [expr {$height - 0.47}] $edge_margin
    rect nwell 0 [expr {$p_bottom - 0.3}] $width $height

    # devices and tracks
    set contacts [dict create]
    foreach island $islands {
        draw_island $island $n_top $p_bottom $height contacts
    }
    draw_tracks $contacts [list {1 clkref} left {1 outp} right {2 outn} right] $width $tracks

    # outp and outn meet the next cell's inn and inp
    set y_a [lindex $tracks 0]
    set y_b [lindex $tracks 1]
    set shapes [dict create \
        clkref [list metal1 0 [expr {$y_a - 0.13}] 0.14 [expr {$y_a + 0.13}]] \
        outp   [list metal1 [expr {$width - 0.14}] [expr {$y_a - 0.13}] $width [expr {$y_a + 0.13}]] \
        outn   [list metal1 [expr {$width - 0.14}] [expr {$y_b - 0.13}] $width [expr {$y_b + 0.13}]] \
        vctrl  [list metal1 0 [expr {$height - $rail_width}] $width $height] \
        vss    [list metal1 0 0 $width $rail_width]]
    foreach port $ports {
        pin $port {*}[dict get $shapes $port]
    }
}
