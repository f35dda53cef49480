# magic -dnull -noconsole -rcfile sky130A.magicrc line_extract.tcl, with
#   EXTRACT_GDS EXTRACT_CELL EXTRACT_SCHEMATIC EXTRACT_OUT, and EXTRACT_NETS naming the nets
#   that get wire resistance (empty: capacitance only), and optionally EXTRACT_PROBES
#   (NET:PREFIX, see below)

set resist_tolerance 10
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] network.tcl]

proc setting {name} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
    return $::env($name)
}

proc readable {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read the $what $path"
    }
    return [file normalize $path]
}

# cellname list exists gives the name, or 0 where there is no such cell
proc cell_exists {name} {
    return [expr {[cellname list exists $name] ne "0"}]
}

proc subckt_ports {path cell} {
    set ports {}
    set inside 0
    foreach card [spice_lines $path] {
        set words [regexp -all -inline {\S+} $card]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports [lrange $words 2 end]
            if {![llength $ports] || [lsearch -glob $ports *=*] >= 0} {
                error "$path: .subckt $cell has no plain port list"
            }
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            return $ports
        }
    }
    if {$inside} {
        error "$path: .subckt $cell has no .ends"
    }
    error "$path has no .subckt $cell"
}

proc out {name} {
    if {[dict exists $::renamed $name]} {
        return [dict get $::renamed $name]
    }
    return $name
}

proc extract_line {} {
    set gds [readable [setting EXTRACT_GDS] layout]
    set cell [setting EXTRACT_CELL]
    set schematic [readable [setting EXTRACT_SCHEMATIC] schematic]
    set nets [regexp -all -inline {\S+} [setting EXTRACT_NETS]]
    set out [file normalize [setting EXTRACT_OUT]]
    if {$cell eq ""} {
        error "EXTRACT_CELL is empty"
    }
    if {[file isdirectory $out] || ![file isdirectory [file dirname $out]]} {
        error "EXTRACT_OUT must name a file in a folder that exists"
    }
    file delete -force $out
    set ports [subckt_ports $schematic $cell]

    set work $out.work
    file delete -force $work
    file mkdir $work
    set home [pwd]
    cd $work

    # flatten, keeping only the top cell's labels, since like-named leaf labels would join nets
    drc off
    gds read $gds
    if {![cell_exists $cell]} {
        error "$gds has no cell $cell"
    }
    set flat ${cell}_flat
    if {[cell_exists $flat]} {
        error "$gds already has a cell $flat"
    }
    load $cell
    select top cell
    flatten -dotoplabels $flat
    load $flat
    select top cell

    extract path $work
    extract do capacitance
    extract do coupling
    extract do aliases
    extract all
    if {![file isfile $work/$flat.ext]} {
        error "Magic wrote no $flat.ext"
    }
    if {[set markers [feedback count]] > 0} {
        error "Magic's extraction left $markers error markers"
    }

    if {[llength $nets]} {
        ext2sim labels on
        ext2sim
        extresist tolerance $::resist_tolerance
        foreach net $nets {
            extresist include $net
        }
        extresist all
        if {![file isfile $work/$flat.res.ext]} {
            error "extresist wrote no $flat.res.ext"
        }
    }
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist [expr {[llength $nets] ? "on" : "off"}]
    ext2spice -o $work/raw.spice $flat
    if {![file isfile $work/raw.spice]} {
        error "ext2spice wrote no netlist"
    }

    # cards of the flat subcircuit
    set inside 0
    set layout_ports {}
    set devices {}
    set capacitors {}
    set ::adjacent [dict create]
    set ::moved [dict create]
    set resistors_in 0
    foreach card [spice_lines $work/raw.spice] {
        set words [regexp -all -inline {\S+} $card]
        set kind [string tolower [string index [lindex $words 0] 0]]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set inside 1
            set layout_ports [lrange $words 2 end]
        } elseif {[string tolower [lindex $words 0]] eq ".ends"} {
            set inside 0
        } elseif {!$inside} {
            continue
        } elseif {$kind eq "x"} {
            lappend devices [lrange $words 1 end]
        } elseif {$kind eq "c" && [llength $words] == 4} {
            lappend capacitors [list [lindex $words 1] [lindex $words 2] [value_of [lindex $words 3]]]
        } elseif {$kind eq "r" && [llength $words] == 4} {
            set ohms [value_of [lindex $words 3]]
            if {$ohms <= 0} {
                error "ext2spice wrote a resistor of $ohms ohm: $card"
            }
            add_conductance [lindex $words 1] [lindex $words 2] [expr {1.0 / $ohms}]
            incr resistors_in
        } else {
            error "cannot read the extracted card: $card"
        }
    }
    if {![llength $devices]} {
        error "Magic found no device in $cell"
    }
    foreach port $ports {
        if {[lsearch -exact $layout_ports $port] < 0} {
            error "the port $port of the schematic has no label in the layout"
        }
    }
    foreach port $layout_ports {
        if {[lsearch -exact $ports $port] < 0} {
            error "the layout has a port $port that the schematic lacks"
        }
    }

    # every device terminal and port stays; inner points of the networks go where they can
    set kept [dict create]
    foreach name [concat $ports $nets] {
        dict set kept $name 1
    }
    foreach device $devices {
        foreach word $device {
            if {[string first = $word] < 0 && ![string match sky130_* $word]} {
                dict set kept $word 1
            }
        }
    }
    set removed [reduce $kept]
    foreach net $nets {
        set found 0
        dict for {point links} $::adjacent {
            if {$point eq $net || [string match $net.* $point]} {
                set found 1
                break
            }
        }
        if {!$found} {
            error "the net $net got no resistor"
        }
    }

    # probe points NET:PREFIX name the piece of NET at each device that also touches a net
    # PREFIX<N>, as NET_PREFIX<N>, so that a bench can reach it
    set ::renamed [dict create]
    set taken [dict create]
    foreach probe [regexp -all -inline {\S+} [expr {[info exists ::env(EXTRACT_PROBES)] ? $::env(EXTRACT_PROBES) : ""}]] {
        if {![regexp {^([a-z0-9_]+):([a-z_]+)$} $probe -> net prefix]} {
            error "cannot read the probe $probe; write NET:PREFIX"
        }
        if {[lsearch -exact $nets $net] < 0} {
            error "the probe net $net is not one of EXTRACT_NETS"
        }
        set count 0
        foreach device $devices {
            set piece ""
            set index ""
            foreach word $device {
                if {$piece eq "" && [string match $net.* $word]} {
                    set piece $word
                }
                regexp "^${prefix}(\\d+)\$" $word -> index
            }
            set name ${net}_$prefix$index
            if {$piece ne "" && $index ne "" && ![dict exists $::renamed $piece] && ![dict exists $taken $name]} {
                dict set ::renamed $piece $name
                dict set taken $name 1
                incr count
            }
        }
        if {!$count} {
            error "the probe $probe found no device between $net and a net $prefix<N>"
        }
    }

    # resistors once, capacitors merged by pair
    set lines {}
    set count 0
    dict for {a links} $::adjacent {
        dict for {b g} $links {
            if {[string compare $a $b] < 0} {
                lappend lines [format "R%d %s %s %.6g" $count [out $a] [out $b] [expr {1.0 / $g}]]
                incr count
            }
        }
    }
    set resistor_count $count
    set merged [dict create]
    set farads_in 0.0
    foreach capacitor $capacitors {
        lassign $capacitor a b value
        set farads_in [expr {$farads_in + $value}]
        set a [final_point $a]
        set b [final_point $b]
        if {$a eq $b} {
            continue
        }
        set key [lsort [list $a $b]]
        dict set merged $key [expr {([dict exists $merged $key] ? [dict get $merged $key] : 0.0) + $value}]
    }
    set count 0
    set farads 0.0
    dict for {key value} $merged {
        lappend lines [format "C%d %s %s %.6gf" $count [out [lindex $key 0]] [out [lindex $key 1]] [expr {$value * 1e15}]]
        set farads [expr {$farads + $value}]
        incr count
    }
    set capacitor_count $count
    set device_count 0
    foreach device $devices {
        lappend lines "X$device_count [join [lmap word $device {out $word}]]"
        incr device_count
    }

    set header "* $cell extracted by Magic from [file tail $gds]"
    if {[llength $nets]} {
        append header ", wire resistance on [join $nets]"
    } else {
        append header ", capacitance only"
    }
    set temporary $out.tmp
    set channel [open $temporary w]
    puts $channel $header
    puts $channel ".subckt $cell [join $ports]"
    puts $channel [join $lines \n]
    puts $channel ".ends $cell"
    close $channel
    file rename -force $temporary $out
    cd $home
    file delete -force $work

    puts [format "extract: %d devices, %d resistors (%d before %d inner points were removed), %d capacitors, %.1f fF (%.1f fF extracted)" \
        $device_count $resistor_count $resistors_in $removed $capacitor_count [expr {$farads * 1e15}] [expr {$farads_in * 1e15}]]
}

if {[catch {extract_line} message]} {
    puts stderr "extract: $message"
    if {[info exists ::env(EXTRACT_OUT)]} {
        file delete -force [file normalize $::env(EXTRACT_OUT)].tmp
    }
    exit 1
}
exit 0
