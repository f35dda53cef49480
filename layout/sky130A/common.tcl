set layout_dir [file dirname [file normalize [info script]]]
set project_root [file dirname [file dirname $layout_dir]]
set schematic_dir [file join $project_root schematics sky130A]
set build_dir [file join $project_root build sky130A]

set grid 0.005

proc on_grid {value} {
    format %.3f [expr {round($value / $::grid) * $::grid}]
}

proc grid_up {value step} {
    format %.3f [expr {ceil($value / $step - 1e-9) * $step}]
}

# schematic reading

proc spice_lines {path} {
    if {![file readable $path]} {
        error "$path: cannot read the schematic"
    }
    set channel [open $path]
    set text [string tolower [read $channel]]
    close $channel
    set lines {}
    foreach raw [split $text \n] {
        regsub {\s[;$].*$} $raw "" line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$path: continuation line with nothing to continue"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

proc read_subckt {file name} {
    set path [file join $::schematic_dir $file]
    set inside 0
    set ports {}
    set devices [dict create]
    foreach line [spice_lines $path] {
        regsub -all {\s*=\s*} $line = line
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq $name} {
                set inside 1
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} {
                        error "$path: subcircuit $name takes parameters ($word); its sizes must be fixed numbers"
                    }
                    lappend ports $word
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            return [dict create ports $ports devices $devices]
        }
        if {[string index $first 0] ne "x"} {
            continue
        }
        set nodes {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set params $key $value
            } elseif {[dict size $params]} {
                error "$path: $first has a word after its parameters: $word"
            } else {
                lappend nodes $word
            }
        }
        if {[llength $nodes] < 2} {
            error "$path: $first has no model"
        }
        dict set devices $first [dict create \
            nodes [lrange $nodes 0 end-1] model [lindex $nodes end] params $params]
    }
    if {$inside} {
        error "$path: subcircuit $name has no .ends"
    }
    error "$path: no subcircuit $name"
}

proc device_value {circuit file device key model} {
    if {![dict exists $circuit devices $device]} {
        error "[file join $::schematic_dir $file]: device $device is missing"
    }
    set found [dict get $circuit devices $device]
    if {[dict get $found model] ne $model} {
        error "[file join $::schematic_dir $file]: $device is [dict get $found model], expected $model"
    }
    if {![dict exists $found params $key]} {
        error "[file join $::schematic_dir $file]: $device has no $key"
    }
    set value [dict get $found params $key]
    if {![string is double -strict $value] || $value <= 0} {
        error "[file join $::schematic_dir $file]: $device has $key=$value, not a positive number in um"
    }
    return $value
}

proc expect_ports {file name wanted} {
    set ports [dict get [read_subckt $file $name] ports]
    if {[lsort $ports] ne [lsort $wanted]} {
        error "[file join $::schematic_dir $file]: $name has ports {$ports}, the layout draws {$wanted}"
    }
    return $ports
}

# painting

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc open_cell {name} {
    file mkdir $::build_dir
    file delete -force [file join $::build_dir $name.gds]
    drc off
    cellname create $name
    load $name
}

# write before the drc check, whose style swaps in its own gds layers
proc finish_cell {name width height} {
    units internal
    box 0um 0um [on_grid $width]um [on_grid $height]um
    property FIXED_BBOX [box values]
    gds write [file join $::build_dir $name.gds]
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        incr count [llength $boxes]
        puts "drc: [llength $boxes] x $why"
    }
    puts "drc: $count errors in $name"
}

# the script sets width and height, the outline that neighbours abut
proc build {name script} {
    if {[catch {
        open_cell $name
        uplevel #0 $script
        finish_cell $name $::width $::height
    } message]} {
        puts stderr "error: $name: $message"
        file delete -force [file join $::build_dir $name.gds]
        exit 1
    }
    quit -noprompt
}

# rail with a tap strip under it

set rail_width 0.48

proc tap_rail {tap contact width rail_bottom strip_bottom inset} {
    rect metal1 0 $rail_bottom $width [expr {$rail_bottom + $::rail_width}]
    rect $tap $inset $strip_bottom [expr {$width - $inset}] [expr {$strip_bottom + 0.29}]
    rect locali 0 [expr {$strip_bottom - 0.02}] $width [expr {$strip_bottom + 0.31}]
    foreach layer [list $contact viali] {
        rect $layer [expr {$inset + 0.12}] [expr {$strip_bottom + 0.06}] \
            [expr {$width - $inset - 0.12}] [expr {$strip_bottom + 0.23}]
    }
}

# line cell plan

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

set finger_limit 2.0
set sd_length 0.29
set track_pitch 0.75

# source columns are drawn wider than drains: the larger contact lowers the
# resistance that extraction puts in series with the vctrl and vss sources, and
# the drains keep the narrow column for low junction capacitance
set source_length 0.63
set track_half 0.13

# diffusion keeps this far from the sides: the implants that each cell grows do not
# merge across an abutment, so the gap between neighbours must meet the 0.38 um implant spacing
set edge_margin 0.32

proc island_sizes {circuit file n p} {
    set sizes [dict create]
    set lengths {}
    foreach {side device model} [list n $n $::nfet p $p $::pfet] {
        if {$device eq ""} {
            continue
        }
        set width [device_value $circuit $file $device w $model]
        set length [device_value $circuit $file $device l $model]
        if {$length < 0.15} {
            error "[file join $::schematic_dir $file]: $device has l=$length, under the 0.15 um minimum"
        }
        set count [expr {int(ceil($width / $::finger_limit - 1e-9))}]
        set finger [on_grid [expr {double($width) / $count}]]
        if {$finger < $::sd_length} {
            error "[file join $::schematic_dir $file]: $device has w=$width, too narrow to contact"
        }
        set drawn [on_grid $length]
        if {abs($count * $finger - $width) > 0.01 * $width || abs($drawn - $length) > 0.005 * $length} {
            error "[file join $::schematic_dir $file]: $device is w=$width l=$length, too far off the $::grid um grid"
        }
        dict set sizes $side [list $count $finger $drawn]
        lappend lengths $drawn
    }
    dict set sizes length [tcl::mathfunc::max {*}$lengths]
    return $sizes
}

proc line_plan {} {
    if {[info exists ::line_plan_cache]} {
        return $::line_plan_cache
    }
    set stage [read_subckt stage.spice stage]
    set tapdrv [read_subckt stage.spice tapdrv]

    # islands from left to right: devices, gate net and tracks, drain net and track
    set islands {}
    foreach {circuit n p gate gate_tracks drain drain_track} {
        stage  xn2 xp2 inn  1     outn 3
        stage  xn1 xp1 inp  2     outp 1
        stage  xc1 ""  outn {2 3} outp 1
        stage  xc2 ""  outp 1     outn 2
        tapdrv xn  xp  outp 1     tap  4
        tapdrv xn  xp  outn 2     tapn 4
    } {
        set sizes [island_sizes [set $circuit] stage.spice $n $p]
        lappend islands [dict merge $sizes [dict create \
            gate $gate gate_tracks $gate_tracks drain $drain drain_track $drain_track]]
    }

    # row heights
    set n_height 0
    set p_height 0
    foreach island $islands {
        set n_height [expr {max($n_height, [lindex [dict get $island n] 1])}]
        if {[dict exists $island p]} {
            set p_height [expr {max($p_height, [lindex [dict get $island p] 1])}]
        }
    }

    # x positions
    set x $::edge_margin
    set placed {}
    foreach island $islands {
        set count [lindex [dict get $island n] 0]
        if {[dict exists $island p]} {
            set count [expr {max($count, [lindex [dict get $island p] 0])}]
        }
        set columns {}
        set halves {}
        set edge $x
        for {set index 0} {$index <= $count} {incr index} {
            set column_width [expr {$index % 2 ? $::sd_length : $::source_length}]
            lappend columns [on_grid [expr {$edge + $column_width / 2.0}]]
            lappend halves [expr {$column_width / 2.0}]
            set edge [expr {$edge + $column_width + [dict get $island length]}]
        }
        dict set island x $x
        dict set island halves $halves
        dict set island right [on_grid [expr {$edge - [dict get $island length]}]]
        dict set island columns $columns
        lappend placed $island
        set x [expr {[dict get $island right] + 0.27}]
    }
    set width [grid_up [expr {$x - 0.27 + $::edge_margin}] 0.01]

    # y levels
    set n_top [expr {0.655 + $n_height}]
    set tracks {}
    for {set index 0} {$index < 4} {incr index} {
        lappend tracks [on_grid [expr {$n_top + 0.355 + $index * $::track_pitch}]]
    }
    set p_bottom [on_grid [expr {[lindex $tracks 1] + 0.275}]]
    set height [expr {max($p_bottom + $p_height + 0.74, \
        [lindex $tracks 3] + $::track_half + 0.14 + $::rail_width)}]
    set height [grid_up $height 0.01]

    set ::line_plan_cache [dict create width $width height $height islands $placed \
        n_top $n_top p_bottom $p_bottom tracks $tracks]
    return $::line_plan_cache
}

proc line_cell_width {} {
    dict get [line_plan] width
}

# line cell drawing

proc draw_island {island n_top p_bottom height contacts_name} {
    upvar $contacts_name contacts
    set columns [dict get $island columns]
    set length [dict get $island length]
    set x [dict get $island x]
    set tracks [dict get [line_plan] tracks]
    set bar_bottom [expr {$n_top + 0.22}]
    set bar_top [expr {$n_top + 0.49}]
    set drain_y [lindex $tracks [dict get $island drain_track]-1]

    # diffusion, contacts and fingers of each row
    set stripes [dict create]
    foreach {side diffusion contact} {n ndiff ndiffc p pdiff pdiffc} {
        if {![dict exists $island $side]} {
            continue
        }
        lassign [dict get $island $side] count finger finger_length
        if {$side eq "n"} {
            set bottom [expr {$n_top - $finger}]
            set top $n_top
            set poly_bottom [expr {$bottom - 0.13}]
            set poly_top $bar_top
        } else {
            set bottom $p_bottom
            set top [expr {$p_bottom + $finger}]
            set poly_bottom $bar_bottom
            set poly_top [expr {$top + 0.13}]
        }
        set halves [dict get $island halves]
        rect $diffusion $x $bottom [expr {[lindex $columns $count] + [lindex $halves $count]}] $top
        foreach column [lrange $columns 0 $count] half [lrange $halves 0 $count] {
            rect $contact [expr {$column - $half + 0.06}] [expr {$bottom + 0.06}] \
                [expr {$column + $half - 0.06}] [expr {$top - 0.06}]
            dict lappend stripes $column [expr {$bottom - 0.02}] [expr {$top + 0.02}]
        }
        foreach column [lrange $columns 0 $count-1] half [lrange $halves 0 $count-1] {
            set left [on_grid [expr {$column + $half + ($length - $finger_length) / 2.0}]]
            rect poly $left $poly_bottom [expr {$left + $finger_length}] $poly_top
        }
    }

    # gate bar, contacted at every source column
    set last [expr {[lindex $columns end-1] + [lindex [dict get $island halves] end-1] + $length}]
    if {[llength $columns] % 2} {
        set last [expr {max($last, [lindex $columns end] + 0.165)}]
    }
    rect poly [expr {[lindex $columns 0] - 0.165}] $bar_bottom $last $bar_top
    set gate_top [expr {$n_top + 0.54}]
    foreach track [dict get $island gate_tracks] {
        set gate_top [expr {max($gate_top, [lindex $tracks $track-1] + 0.085)}]
    }
    foreach {source drain} $columns {
        rect polycont [expr {$source - 0.085}] [expr {$n_top + 0.27}] \
            [expr {$source + 0.085}] [expr {$n_top + 0.44}]
        rect locali [expr {$source - 0.085}] [expr {$n_top + 0.19}] [expr {$source + 0.085}] $gate_top
        foreach track [dict get $island gate_tracks] {
            dict lappend contacts [list $track [dict get $island gate]] $source
        }
    }

    # sources to the rails, drains to their track
    set index 0
    foreach column $columns {
        set left [expr {$column - 0.085}]
        set right [expr {$column + 0.085}]
        set spans [dict get $stripes $column]
        if {$index % 2 == 0} {
            set half [expr {[lindex [dict get $island halves] $index] - 0.06}]
            set left [expr {$column - $half}]
            set right [expr {$column + $half}]
            foreach {bottom top} $spans {
                if {$bottom < $n_top} {
                    rect locali $left 0.2 $right $top
                } else {
                    rect locali $left $bottom $right [expr {$height - 0.2}]
                }
            }
        } else {
            set bottom [tcl::mathfunc::min {*}$spans [expr {$drain_y - 0.085}]]
            set top [tcl::mathfunc::max {*}$spans [expr {$drain_y + 0.085}]]
            rect locali $left $bottom $right $top
            dict lappend contacts [list [dict get $island drain_track] [dict get $island drain]] $column
        }
        incr index
    }
}

proc draw_tracks {contacts ends width tracks} {
    set segments {}
    dict for {key xs} $contacts {
        lassign $key track net
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.145}]
        set fixed 0
        foreach {end_key end} $ends {
            if {$end_key ne $key} {
                continue
            }
            set fixed 1
            switch -- [lindex $end 0] {
                left {set left 0}
                right {set right $width}
                via {
                    set left [expr {min($left, [lindex $end 1] - 0.19)}]
                    set right [expr {max($right, [lindex $end 1] + 0.19)}]
                }
            }
        }
        if {[llength $xs] < 2 && !$fixed} {
            continue
        }
        lappend segments [list $track $left $right $net $xs]
    }

    # one net a piece of track, with metal1 spacing between pieces
    foreach track {1 2 3 4} {
        set previous ""
        foreach segment [lsort -real -index 1 [lsearch -all -inline -index 0 $segments $track]] {
            if {$previous ne "" && [lindex $segment 1] - [lindex $previous 2] < 0.14} {
                error "track $track: [lindex $previous 3] and [lindex $segment 3] overlap"
            }
            set previous $segment
        }
    }

    foreach segment $segments {
        lassign $segment track left right net xs
        set y [lindex $tracks $track-1]
        rect metal1 $left [expr {$y - $::track_half}] $right [expr {$y + $::track_half}]
        foreach x $xs {
            rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
}

proc draw_line_cell {ports} {
    set plan [line_plan]
    set width [dict get $plan width]
    set height [dict get $plan height]
    set n_top [dict get $plan n_top]
    set p_bottom [dict get $plan p_bottom]
    set tracks [dict get $plan tracks]
    set middle [expr {$width / 2.0}]

    # rails and well
    tap_rail psubstratepdiff psubstratepcontact $width 0 0.095 0
    tap_rail nsubstratendiff nsubstratencontact $width \
        [expr {$height - $::rail_width}] [expr {$height - 0.47}] $::edge_margin
    rect nwell 0 [expr {$p_bottom - 0.3}] $width $height

    # devices
    set contacts [dict create]
    foreach island [dict get $plan islands] {
        draw_island $island $n_top $p_bottom $height contacts
    }

    # tracks; the edge pieces cross over between neighbours
    set ends [list {1 inn} left {1 outp} right {2 inp} left {2 outn} right \
        {4 tap} [list via $middle]]
    draw_tracks $contacts $ends $width $tracks

    # tap up through the vctrl rail
    set tap_y [lindex $tracks 3]
    rect via1 [expr {$middle - 0.13}] [expr {$tap_y - 0.13}] \
        [expr {$middle + 0.13}] [expr {$tap_y + 0.13}]
    rect metal2 [expr {$middle - 0.16}] [expr {$tap_y - 0.13}] [expr {$middle + 0.16}] $height

    # ports
    set y_a [lindex $tracks 0]
    set y_b [lindex $tracks 1]
    set shapes [dict create \
        vss   [list metal1 0 0 $width $::rail_width] \
        vctrl [list metal1 0 [expr {$height - $::rail_width}] $width $height] \
        inn   [list metal1 0 [expr {$y_a - 0.13}] 0.14 [expr {$y_a + 0.13}]] \
        outp  [list metal1 [expr {$width - 0.14}] [expr {$y_a - 0.13}] $width [expr {$y_a + 0.13}]] \
        inp   [list metal1 0 [expr {$y_b - 0.13}] 0.14 [expr {$y_b + 0.13}]] \
        outn  [list metal1 [expr {$width - 0.14}] [expr {$y_b - 0.13}] $width [expr {$y_b + 0.13}]] \
        tap   [list metal2 [expr {$middle - 0.16}] [expr {$height - 0.32}] [expr {$middle + 0.16}] $height]]
    foreach port $ports {
        pin $port {*}[dict get $shapes $port]
    }
    return [list $width $height]
}

# resistor row

set resistor sky130_fd_pr__res_high_po_0p35
set resistor_width 0.35
set resistor_head 2.16
set resistor_pitch 0.56

# rpm, which the gds output grows 0.2 um around the poly and to 1.27 um across a
# lone row, must keep 0.84 um from the rpm of every neighbour (rpm.2)
set rpm_margin 0.2
set rpm_width 1.27
set rpm_space 0.84

set band_tap 0.25
set band_tap_gap 0.48

# the rpm of the series row keeps 0.2 um from the nsdm of the n+ tap strip that
# runs 0.18 um below the top edge of the line cell
set series_bottom 0.605

set head_via 0.3

proc resistor_span {length} {
    expr {2 * $::resistor_head + [on_grid [expr {$length - 0.16}]]}
}

proc series_height {} {
    grid_up [expr {$::series_bottom + $::resistor_width + $::band_tap_gap + $::band_tap}] 0.01
}

proc resistor_length {file name device} {
    set circuit [read_subckt $file $name]
    set length [device_value $circuit $file $device l $::resistor]
    if {[dict exists $circuit devices $device params w]
            && [device_value $circuit $file $device w $::resistor] != $::resistor_width} {
        error "[file join $::schematic_dir $file]: $device is not $::resistor_width um wide"
    }
    if {[on_grid [expr {$length - 0.16}]] < $::resistor_width} {
        error "[file join $::schematic_dir $file]: $device has l=$length; its body would be shorter than wide"
    }
    set room [expr {[line_cell_width] - 2 * $::rpm_margin - $::rpm_space}]
    if {[resistor_span $length] > $room + 1e-6} {
        error "[file join $::schematic_dir $file]: $device has l=$length; with its heads it spans\
            [resistor_span $length] um, and $room um is the most that keeps rpm.2 to the next cell"
    }
    return $length
}

# the kit's generator draws the body 0.16 short of l, and extraction adds it back
proc draw_resistor {left bottom length} {
    set top [expr {$bottom + $::resistor_width}]
    set middle [expr {$bottom + $::resistor_width / 2.0}]
    set body_left [expr {$left + $::resistor_head}]
    set body_right [expr {$body_left + [on_grid [expr {$length - 0.16}]]}]
    set right [expr {$body_right + $::resistor_head}]
    rect xpolycontact $left $bottom $body_left $top
    rect ppolyres $body_left $bottom $body_right $top
    rect xpolycontact $body_right $bottom $right $top
    foreach {from to} [list $left $body_left $body_right $right] {
        rect viali [expr {$from + 0.085}] [expr {$middle - 0.095}] [expr {$to - 0.085}] [expr {$middle + 0.095}]
        rect metal1 [expr {$from + 0.025}] [expr {$middle - 0.125}] [expr {$to - 0.025}] [expr {$middle + 0.125}]
    }
    return [list $left $right]
}

# vss rail with its tap strip against the top or bottom edge. The two sub-rows
# meet with their strips back to back, so each puts contacts on the left half of
# its strip only: the interps sit half a cell over, and no contact then faces
# another across the shared edge.
proc band_rail {width height edge} {
    if {$edge eq "top"} {
        set rail [expr {$height - $::rail_width}]
        set strip [expr {$height - $::band_tap}]
    } else {
        set rail 0
        set strip 0
    }
    set cut [expr {$strip + ($::band_tap - 0.17) / 2.0}]
    rect metal1 0 $rail $width [expr {$rail + $::rail_width}]
    rect psubstratepdiff 0 $strip $width [expr {$strip + $::band_tap}]
    rect locali 0 $strip $width [expr {$strip + $::band_tap}]
    foreach layer {psubstratepcontact viali} {
        rect $layer 0.12 $cut [expr {$width / 2.0 - 0.12}] [expr {$cut + 0.17}]
    }
}

# via from a head up to metal2, or on to metal3
proc head_via {x y {top metal2}} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$top eq "metal2"} {
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
        return
    }
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.15}] [expr {$x + 0.185}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# the via on a head nearest to x
proc via_on_head {left x} {
    set low [expr {$left + $::head_via}]
    set high [expr {$left + $::resistor_head - $::head_via}]
    expr {min(max($x, $low), $high)}
}

proc wire {layer x1 x2 y half} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}
