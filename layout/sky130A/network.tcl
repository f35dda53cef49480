# resistor networks of an extraction, reduced onto the points that must stay

set reduce_degree 8

proc value_of {word} {
    set scale {f 1e-15 a 1e-18 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 {} 1}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fapnumk]?)$} $word -> number unit]} {
        error "cannot read the value $word"
    }
    return [expr {$number * [dict get $scale [string tolower $unit]]}]
}

# network of one netlist: conductance between points, capacitors, and the points to keep
proc add_conductance {a b g} {
    if {$a eq $b} {
        return
    }
    foreach {x y} [list $a $b $b $a] {
        if {[dict exists $::adjacent $x $y]} {
            dict set ::adjacent $x $y [expr {[dict get $::adjacent $x $y] + $g}]
        } else {
            dict set ::adjacent $x $y $g
        }
    }
}

proc remove_point {point} {
    foreach neighbour [dict keys [dict get $::adjacent $point]] {
        dict unset ::adjacent $neighbour $point
    }
    dict unset ::adjacent $point
}

# an inner point goes where its star turns into a mesh of no more resistors, joined
# in parallel with those already there; its capacitors move to the neighbour of least
# resistance
proc reduce {kept} {
    set queue [dict keys $::adjacent]
    set removed 0
    while {[llength $queue]} {
        set next {}
        foreach point $queue {
            if {[dict exists $kept $point] || ![dict exists $::adjacent $point]} {
                continue
            }
            set links [dict get $::adjacent $point]
            set degree [dict size $links]
            if {$degree > $::reduce_degree} {
                continue
            }
            set neighbours [dict keys $links]
            set added 0
            for {set i 0} {$i < $degree} {incr i} {
                set a [lindex $neighbours $i]
                for {set j [expr {$i + 1}]} {$j < $degree} {incr j} {
                    if {![dict exists $::adjacent $a [lindex $neighbours $j]]} {
                        incr added
                    }
                }
            }
            if {$added > $degree} {
                continue
            }
            set total 0.0
            set nearest ""
            set best -1.0
            dict for {neighbour g} $links {
                set total [expr {$total + $g}]
                if {$g > $best} {
                    set best $g
                    set nearest $neighbour
                }
            }
            remove_point $point
            for {set i 0} {$i < $degree} {incr i} {
                for {set j [expr {$i + 1}]} {$j < $degree} {incr j} {
                    set a [lindex $neighbours $i]
                    set b [lindex $neighbours $j]
                    add_conductance $a $b [expr {[dict get $links $a] * [dict get $links $b] / $total}]
                }
            }
            if {$nearest ne ""} {
                dict set ::moved $point $nearest
            }
            incr removed
            lappend next {*}$neighbours
        }
        set queue [lsort -unique $next]
    }
    return $removed
}

proc final_point {point} {
    set trail {}
    while {[dict exists $::moved $point]} {
        lappend trail $point
        set point [dict get $::moved $point]
    }
    foreach step $trail {
        dict set ::moved $step $point
    }
    return $point
}
