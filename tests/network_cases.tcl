# tclsh tests/network_cases.tcl: the reduction of extracted resistor networks
source [file join [file dirname [info script]] .. layout sky130A network.tcl]

set passed 0
set failed 0

proc check {name condition} {
    if {[uplevel 1 [list expr $condition]]} {
        incr ::passed
        puts "pass $name"
    } else {
        incr ::failed
        puts "FAIL $name"
    }
}

proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-9 * abs($expected)}]
}

proc network {resistors} {
    set ::adjacent [dict create]
    set ::moved [dict create]
    foreach {a b ohms} $resistors {
        add_conductance $a $b [expr {1.0 / $ohms}]
    }
}

proc ohms {a b} {
    if {![dict exists $::adjacent $a $b]} {
        return -1
    }
    return [expr {1.0 / [dict get $::adjacent $a $b]}]
}

proc kept {args} {
    set kept [dict create]
    foreach point $args {
        dict set kept $point 1
    }
    return $kept
}

# series chain: 10 + 20 + 30 ohm between two kept points
network {a n1 10 n1 n2 20 n2 b 30}
reduce [kept a b]
check series_chain {[dict size $::adjacent] == 2 && [near [ohms a b] 60.0]}

# star of 10, 20 and 40 ohm into a delta: 35, 140 and 70 ohm by hand
network {a n 10 b n 20 c n 40}
reduce [kept a b c]
check star_to_delta {[near [ohms a b] 35.0] && [near [ohms b c] 140.0] && [near [ohms c a] 70.0]}

# parallel paths merge: 100 ohm beside 10 + 90 ohm gives 50 ohm
network {a b 100 a n 10 n b 90}
reduce [kept a b]
check parallel_merge {[near [ohms a b] 50.0]}

# a point of five resistors to unconnected kept points would add five: it stays
network {a n 10 b n 10 c n 10 d n 10 e n 10}
reduce [kept a b c d e]
check dense_star_stays {[dict exists $::adjacent n] && [dict size [dict get $::adjacent n]] == 5}

# a kept point is never removed, even with two resistors
network {a k 10 k b 10}
reduce [kept a b k]
check kept_point_stays {[near [ohms a k] 10.0] && [near [ohms k b] 10.0] && [ohms a b] == -1}

# capacitors go to the neighbour of least resistance, in both orders
network {a n 10 n b 20}
reduce [kept a b]
check capacitor_to_nearer_first {[final_point n] eq "a"}
network {a n 20 n b 10}
reduce [kept a b]
check capacitor_to_nearer_second {[final_point n] eq "b"}

# a removed point whose neighbour goes later lands on a kept point
network {a n1 10 n1 n2 5 n2 b 100}
reduce [kept a b]
check capacitor_follows_a_chain {[final_point n1] eq "a" && [final_point n2] eq "a"}

# values with spice units, and garbled ones, which fail
check value_units {[near [value_of 2.5f] 2.5e-15] && [near [value_of 3k] 3000.0] && [near [value_of 1.2meg] 1.2e6] && [near [value_of 4e-3] 0.004]}
check value_garbled {[catch {value_of 12x}] && [catch {value_of ""}] && [catch {value_of f}]}

puts "network cases: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
