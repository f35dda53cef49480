source [file join [file dirname [info script]] common.tcl]

# one row of each type; a slot is a gate position shared by both rows, so
# that a gate net common to a pmos and an nmos runs as one poly line
set sampler_slots {
    s1  ""   xnd.1
    s2  xpd  xnd.2
    s3  xp1  xn1
    s4  xp2  ""
    s5  ""   xn2
    s6  xp3  xn3
    s7  xpr  xnr
    s8  xpq  xnq
    s9  xpl1 xnl3
    s10 xpl3 xnl1
    s11 xpl2 xnl2
    s12 xph  xnh
}

# gates of each row in order, with what lies between them: a contacted column (c),
# a column without contact (u), or the end of one chain and the start of the next (b)
set sampler_rows {
    p {s2 c s3 u s4 b s6 c s7 c s8 b s9 c s10 u s11 c s12}
    n {s1 c s2 c s3 b s5 u s6 u s7 c s8 b s9 c s10 c s11 b s12}
}

# the chains, whose devices share diffusion and so must be equally wide
set sampler_chains {
    p {{xpd xp1 xp2} {xp3 xpr xpq} {xpl1 xpl3 xpl2 xph}}
    n {{xnd.1 xnd.2 xn1} {xn2 xn3 xnr xnq} {xnl3 xnl1 xnl2} {xnh}}
}

set column_width 0.29
set open_width 0.21
set chain_gap 0.27
set li_pitch 0.34
set level_pitch 0.46

# devices and their drawn sizes; xnd is drawn as two fingers, each as wide as xn1
proc sampler_devices {circuit} {
    set file sampler.spice
    set sizes [dict create]
    foreach {name model} [list \
        xpd $::pfet xnd $::nfet xp1 $::pfet xp2 $::pfet xn1 $::nfet \
        xp3 $::pfet xpr $::pfet xn2 $::nfet xn3 $::nfet xnr $::nfet \
        xpq $::pfet xnq $::nfet xpl1 $::pfet xpl2 $::pfet xpl3 $::pfet \
        xnl1 $::nfet xnl2 $::nfet xnl3 $::nfet xph $::pfet xnh $::nfet] {
        set width [device_value $circuit $file $name w $model]
        set length [device_value $circuit $file $name l $model]
        set fingers [expr {$name eq "xnd" ? 2 : 1}]
        set finger [on_grid [expr {double($width) / $fingers}]]
        if {abs($finger * $fingers - $width) > 1e-6} {
            error "[file join $::schematic_dir $file]: $name has w=$width, which does not split into $fingers fingers on the $::grid um grid"
        }
        if {$finger < 0.42} {
            error "[file join $::schematic_dir $file]: $name has fingers of $finger um, under the 0.42 um minimum"
        }
        if {$length < 0.15} {
            error "[file join $::schematic_dir $file]: $name has l=$length, under the 0.15 um minimum"
        }
        if {abs([on_grid $length] - $length) > 1e-6} {
            error "[file join $::schematic_dir $file]: $name has l=$length, off the $::grid um grid"
        }
        if {$fingers == 1} {
            dict set sizes $name [list $finger $length]
        } else {
            for {set index 1} {$index <= $fingers} {incr index} {
                dict set sizes $name.$index [list $finger $length]
            }
        }
    }
    foreach {side chains} $::sampler_chains {
        foreach chain $chains {
            set first [lindex $chain 0]
            foreach device [lrange $chain 1 end] {
                if {[lindex [dict get $sizes $device] 0] != [lindex [dict get $sizes $first] 0]} {
                    error "[file join $::schematic_dir $file]: [lindex [split $first .] 0] and [lindex [split $device .] 0] share diffusion, so their fingers must be equally wide"
                }
            }
        }
    }
    return $sizes
}

# length of the device of one row at a slot
proc gate_length {sizes slot side} {
    foreach {name p n} $::sampler_slots {
        if {$name eq $slot} {
            return [lindex [dict get $sizes [set $side]] 1]
        }
    }
}

# x of every gate, from left to right, each as far left as both of its rows allow
proc sampler_place {sizes width} {
    set length [dict create]
    foreach {slot p n} $::sampler_slots {
        set values {}
        foreach device [list $p $n] {
            if {$device ne ""} {
                lappend values [lindex [dict get $sizes $device] 1]
            }
        }
        dict set length $slot [tcl::mathfunc::max {*}$values]
    }
    set after [dict create]
    foreach {side sequence} $::sampler_rows {
        dict set after $side first [lindex $sequence 0]
        for {set index 2} {$index < [llength $sequence]} {incr index 2} {
            dict set after $side [lindex $sequence $index] \
                [list [lindex $sequence [expr {$index - 2}]] [lindex $sequence [expr {$index - 1}]]]
        }
    }

    set x [dict create]
    foreach {slot p n} $::sampler_slots {
        set least 0
        foreach side {p n} device [list $p $n] {
            if {$device eq ""} {
                continue
            }
            set half [expr {[gate_length $sizes $slot $side] / 2.0}]
            if {[dict get $after $side first] eq $slot} {
                set least [expr {max($least, $::edge_margin + $::column_width + $half)}]
                continue
            }
            lassign [dict get $after $side $slot] previous gap
            set separation [dict get [list c $::column_width u $::open_width \
                b [expr {2 * $::column_width + $::chain_gap}]] $gap]
            set previous_half [expr {[gate_length $sizes $previous $side] / 2.0}]
            set least [expr {max($least, [dict get $x $previous] + $previous_half + $separation + $half)}]
        }

        # the li1 of y (before s5) keeps its pitch from the li1 of x (after s4)
        if {$slot eq "s5"} {
            set x_column [expr {[dict get $x s4] + [gate_length $sizes s4 p] / 2.0 + $::column_width / 2.0}]
            set y_half [expr {[gate_length $sizes s5 n] / 2.0 + $::column_width / 2.0}]
            set least [expr {max($least, $x_column + $::li_pitch + $y_half)}]
        }

        # the contact of s8 sits right of the q column, clear of the s9 gate
        if {$slot eq "s9"} {
            set pad [expr {[dict get $x s8] + [gate_length $sizes s8 n] / 2.0 + $::column_width / 2.0 + $::li_pitch}]
            set least [expr {max($least, $pad + 0.135 + 0.21 + [dict get $length s9] / 2.0)}]
        }
        dict set x $slot [on_grid $least]
    }

    set right 0
    foreach side {p n} {
        set right [expr {max($right, [dict get $x s12] + [gate_length $sizes s12 $side] / 2.0 + $::column_width)}]
    }
    if {$right > $width - $::edge_margin} {
        error "the devices need [format %.3f [expr {$right + $::edge_margin}]] um, wider than the $width um cell"
    }
    return [list $x $length]
}

# drawing

proc poly_contact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

proc li_metal {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.13}] [expr {$x + 0.145}] [expr {$y + 0.13}]
}

proc metal_via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
}

proc li_vertical {x y1 y2} {
    rect locali [expr {$x - 0.085}] [expr {min($y1, $y2)}] [expr {$x + 0.085}] [expr {max($y1, $y2)}]
}

proc li_horizontal {x1 x2 y} {
    rect locali [expr {min($x1, $x2) - 0.085}] [expr {$y - 0.085}] [expr {max($x1, $x2) + 0.085}] [expr {$y + 0.085}]
}

proc metal_horizontal {x1 x2 y} {
    rect metal1 [expr {min($x1, $x2) - 0.145}] [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.145}] [expr {$y + 0.13}]
}

build sampler {
    set ports [expect_ports sampler.spice sampler {clk d rstn hit vdd vss}]
    set sizes [sampler_devices [read_subckt sampler.spice sampler]]
    set width 7.675
    lassign [sampler_place $sizes $width] x length

    # row heights
    set n_width 0
    set p_width 0
    foreach {slot p n} $sampler_slots {
        if {$p ne ""} {
            set p_width [expr {max($p_width, [lindex [dict get $sizes $p] 0])}]
        }
        if {$n ne ""} {
            set n_width [expr {max($n_width, [lindex [dict get $sizes $n] 0])}]
        }
    }

    # y levels: one below the n row, four between the rows, one above the p row
    set bottom_level 0.78
    set n_bottom [expr {$bottom_level + 0.36}]
    set n_top [expr {$n_bottom + $n_width}]
    set levels {}
    for {set index 0} {$index < 4} {incr index} {
        lappend levels [on_grid [expr {$n_top + 0.36 + $index * $level_pitch}]]
    }
    lassign $levels level1 level2 level3 level4
    set p_top [on_grid [expr {$level4 + 0.36 + $p_width}]]
    set top_level [expr {$p_top + 0.505}]
    set height [grid_up [expr {$p_top + 1.34}] 0.01]

    # rails, taps and well
    tap_rail psubstratepdiff psubstratepcontact $width 0 0.095 0
    tap_rail nsubstratendiff nsubstratencontact $width \
        [expr {$height - $rail_width}] [expr {$height - 0.47}] $edge_margin
    rect nwell 0 [expr {$level4 + 0.17}] $width $height

    # diffusion of each chain, contacts on every column that carries a net
    foreach {side chains} $sampler_chains {
        foreach chain $chains {
            set slots {}
            foreach device $chain {
                foreach {slot p n} $sampler_slots {
                    if {[set $side] eq $device} {
                        lappend slots $slot
                    }
                }
            }
            set finger [lindex [dict get $sizes [lindex $chain 0]] 0]
            if {$side eq "n"} {
                set bottom $n_bottom
                set top [expr {$n_bottom + $finger}]
                lassign {ndiff ndiffc} diffusion contact
            } else {
                set bottom [expr {$p_top - $finger}]
                set top $p_top
                lassign {pdiff pdiffc} diffusion contact
            }
            set first [lindex $slots 0]
            set last [lindex $slots end]
            set left [expr {[dict get $x $first] - [gate_length $sizes $first $side] / 2.0 - $column_width}]
            set right [expr {[dict get $x $last] + [gate_length $sizes $last $side] / 2.0 + $column_width}]
            rect $diffusion $left $bottom $right $top

            # a column is contacted unless it is the inner node of a series stack
            set sequence [dict get $sampler_rows $side]
            set spans [list [list "" $first $left [expr {[dict get $x $first] - [gate_length $sizes $first $side] / 2.0}]]]
            foreach here [lrange $slots 0 end-1] next [lrange $slots 1 end] {
                set gap [lindex $sequence [expr {[lsearch -exact $sequence $here] + 1}]]
                if {$gap eq "c"} {
                    lappend spans [list $here $next [expr {[dict get $x $here] + [gate_length $sizes $here $side] / 2.0}] \
                        [expr {[dict get $x $next] - [gate_length $sizes $next $side] / 2.0}]]
                }
            }
            lappend spans [list $last "" [expr {[dict get $x $last] + [gate_length $sizes $last $side] / 2.0}] $right]
            foreach span $spans {
                lassign $span before after from to
                set centre [on_grid [expr {($from + $to) / 2.0}]]
                rect $contact [expr {$centre - 0.085}] [expr {$bottom + 0.06}] [expr {$centre + 0.085}] [expr {$top - 0.06}]
                rect locali [expr {$centre - 0.085}] [expr {$bottom - 0.02}] [expr {$centre + 0.085}] [expr {$top + 0.02}]
                dict set columns $side $before:$after [list $centre $bottom $top]
            }
        }
    }

    # column beside a gate: its centre, and the bottom and top of its diffusion
    proc column {columns side slot which} {
        dict for {key value} [dict get $columns $side] {
            lassign [split $key :] before after
            if {($which eq "left" && $after eq $slot) || ($which eq "right" && $before eq $slot)} {
                return $value
            }
        }
        error "no $side column $which of $slot"
    }
    foreach {name side slot which} {
        dn_n n s1 right  dn_p p s2 left  x_n n s3 right  x_p p s4 right  y_n n s5 left
        y_p p s6 right  q_n n s8 right  q_p p s8 right  hn_p p s9 right  f1 n s9 right
        hn_n n s10 right  f2 n s11 right  hit_n n s12 right  hit_p p s12 right
    } {
        lassign [column $columns $side $slot $which] centre bottom top
        set ${name}_column $centre
        set ${name}_bottom $bottom
        set ${name}_top $top
    }

    # sources to the rails
    foreach {slot which} {s1 left s2 right s7 right s9 left s12 left} {
        lassign [column $columns n $slot $which] centre bottom top
        li_vertical $centre 0.2 $bottom
    }
    foreach {slot which} {s2 right s6 left s7 right s9 left s11 right} {
        lassign [column $columns p $slot $which] centre bottom top
        li_vertical $centre $top [expr {$height - 0.2}]
    }

    # gates: each row part as long as its own device, shared lines joined between the rows
    foreach {slot p n} $sampler_slots {
        set centre [dict get $x $slot]
        if {$n ne ""} {
            set n_half [expr {[gate_length $sizes $slot n] / 2.0}]
            set n_end [expr {$n_bottom + [lindex [dict get $sizes $n] 0] + 0.13}]
            rect poly [expr {$centre - $n_half}] [expr {$n_bottom - 0.13}] [expr {$centre + $n_half}] $n_end
        }
        if {$p ne ""} {
            set p_half [expr {[gate_length $sizes $slot p] / 2.0}]
            set p_end [expr {$p_top - [lindex [dict get $sizes $p] 0] - 0.13}]
            rect poly [expr {$centre - $p_half}] $p_end [expr {$centre + $p_half}] [expr {$p_top + 0.13}]
        }
        if {$n ne "" && $p ne ""} {
            set half [expr {min($n_half, $p_half)}]
            rect poly [expr {$centre - $half}] $n_end [expr {$centre + $half}] $p_end
        }
    }
    proc stretch {x sizes slot side low high} {
        set half [expr {[gate_length $sizes $slot $side] / 2.0}]
        rect poly [expr {[dict get $x $slot] - $half}] $low [expr {[dict get $x $slot] + $half}] $high
    }

    # d: both nmos fingers joined below the row, contact and pin under the dn column
    stretch $x $sizes s1 n [expr {$bottom_level - 0.165}] $n_bottom
    stretch $x $sizes s2 n [expr {$bottom_level - 0.165}] $n_bottom
    rect poly [expr {[dict get $x s1] - [gate_length $sizes s1 n] / 2.0}] [expr {$bottom_level - 0.165}] \
        [expr {[dict get $x s2] + [gate_length $sizes s2 n] / 2.0}] [expr {$bottom_level + 0.165}]
    poly_contact $dn_n_column $bottom_level
    li_metal $dn_n_column $bottom_level
    metal_via $dn_n_column $bottom_level
    rect metal2 [expr {$dn_n_column - 0.16}] 0 [expr {$dn_n_column + 0.16}] $bottom_level

    # dn: up from the nmos and down from the pmos, across to the s3 gate
    li_vertical $dn_n_column $dn_n_top $level2
    li_vertical $dn_p_column $level2 $dn_p_bottom
    li_horizontal [expr {min($dn_n_column, $dn_p_column)}] [dict get $x s3] $level2
    poly_contact [dict get $x s3] $level2

    # x: drains joined between the rows, s5 contact below the n row
    li_vertical $x_n_column $bottom_level [expr {$level1 + 0.085}]
    li_horizontal $x_n_column $x_p_column $level1
    li_vertical $x_p_column [expr {$level1 - 0.085}] $x_p_bottom
    set s5_pad [expr {[dict get $x s6] - [gate_length $sizes s6 n] / 2.0 - 0.21 - 0.135}]
    set s5_pad [on_grid [expr {min($s5_pad, [dict get $x s5])}]]
    stretch $x $sizes s5 n [expr {$bottom_level - 0.165}] $n_bottom
    rect poly [expr {$s5_pad - 0.135}] [expr {$bottom_level - 0.165}] \
        [expr {[dict get $x s5] + [gate_length $sizes s5 n] / 2.0}] [expr {$bottom_level + 0.165}]
    poly_contact $s5_pad $bottom_level
    li_horizontal $x_n_column $s5_pad $bottom_level

    # y: drains and the s8 gate on one metal1 track
    set s8_pad [on_grid [expr {$q_n_column + $li_pitch}]]
    li_vertical $y_n_column $y_n_top $level3
    li_vertical $y_p_column $level3 $y_p_bottom
    rect poly [expr {[dict get $x s8] - [dict get $length s8] / 2.0}] [expr {$level3 - 0.165}] \
        [expr {$s8_pad + 0.135}] [expr {$level3 + 0.165}]
    poly_contact $s8_pad $level3
    foreach centre [list $y_n_column $y_p_column $s8_pad] {
        li_metal $centre $level3
    }
    metal_horizontal $y_n_column $s8_pad $level3

    # rstn: the row-wide track
    rect metal1 0 [expr {$level1 - 0.13}] $width [expr {$level1 + 0.13}]
    foreach slot {s7 s9} {
        poly_contact [dict get $x $slot] $level1
        li_metal [dict get $x $slot] $level1
    }

    # q: up from the nmos and down from the pmos, across to the s10 gate
    li_vertical $q_n_column $q_n_top $level4
    li_vertical $q_p_column $level4 $q_p_bottom
    li_horizontal [expr {min($q_n_column, $q_p_column)}] [dict get $x s10] $level4
    poly_contact [dict get $x s10] $level4

    # hit: up from the nmos and down from the pmos, across to the s11 gate, pin below
    li_vertical $hit_n_column $bottom_level $level2
    li_vertical $hit_p_column $level2 $hit_p_bottom
    li_horizontal [dict get $x s11] [expr {max($hit_n_column, $hit_p_column)}] $level2
    poly_contact [dict get $x s11] $level2
    li_metal $hit_n_column $bottom_level
    metal_via $hit_n_column $bottom_level
    rect metal2 [expr {$hit_n_column - 0.16}] 0 [expr {$hit_n_column + 0.16}] $bottom_level

    # hn: pmos drain above its row, nmos drain below its row, s12 gate between, joined on metal2
    set s12_pad [on_grid [expr {[dict get $x s11] + max([dict get $length s11] / 2.0, 0.135) + 0.21 + 0.135}]]
    if {min($hit_n_column, $hit_p_column) - $s12_pad < 0.46} {
        error "no room for the hn route beside the hit column"
    }
    rect poly [expr {$s12_pad - 0.135}] [expr {$level3 - 0.165}] \
        [expr {[dict get $x s12] + [dict get $length s12] / 2.0}] [expr {$level3 + 0.165}]
    poly_contact $s12_pad $level3
    li_metal $s12_pad $level3
    metal_via $s12_pad $level3
    li_vertical $hn_p_column $hn_p_top $top_level
    li_metal $hn_p_column $top_level
    metal_horizontal $hn_p_column $s12_pad $top_level
    metal_via $s12_pad $top_level
    li_vertical $hn_n_column $bottom_level $hn_n_bottom
    li_metal $hn_n_column $bottom_level
    metal_horizontal $hn_n_column $s12_pad $bottom_level
    metal_via $s12_pad $bottom_level
    rect metal2 [expr {$s12_pad - 0.16}] [expr {$bottom_level - 0.15}] [expr {$s12_pad + 0.16}] [expr {$top_level + 0.15}]

    # f: the two drains of the parallel pair, joined over the n row
    set f_level [expr {$n_bottom + [lindex [dict get $sizes xnl3] 0] / 2.0}]
    li_metal $f1_column $f_level
    li_metal $f2_column $f_level
    metal_horizontal $f1_column $f2_column $f_level

    # clk: both gates above the p row, pin at the top edge
    set clk_x 3.84
    stretch $x $sizes s4 p $p_top [expr {$top_level + 0.165}]
    poly_contact [dict get $x s4] $top_level
    stretch $x $sizes s6 p $p_top [expr {$top_level + 0.165}]
    rect poly [expr {[dict get $x s6] - [gate_length $sizes s6 p] / 2.0}] [expr {$top_level - 0.165}] \
        [expr {$y_p_column + 0.135}] [expr {$top_level + 0.165}]
    poly_contact $y_p_column $top_level
    li_metal [dict get $x s4] $top_level
    li_metal $y_p_column $top_level
    metal_horizontal [dict get $x s4] [expr {max($y_p_column, $clk_x)}] $top_level
    metal_via $clk_x $top_level
    rect metal2 [expr {$clk_x - 0.16}] $top_level [expr {$clk_x + 0.16}] $height

    # ports
    set shapes [dict create \
        clk  [list metal2 [expr {$clk_x - 0.16}] [expr {$height - 0.32}] [expr {$clk_x + 0.16}] $height] \
        d    [list metal2 [expr {$dn_n_column - 0.16}] 0 [expr {$dn_n_column + 0.16}] 0.32] \
        rstn [list metal1 0 [expr {$level1 - 0.13}] $width [expr {$level1 + 0.13}]] \
        hit  [list metal2 [expr {$hit_n_column - 0.16}] 0 [expr {$hit_n_column + 0.16}] 0.32] \
        vdd  [list metal1 0 [expr {$height - $rail_width}] $width $height] \
        vss  [list metal1 0 0 $width $rail_width]]
    foreach port $ports {
        pin $port {*}[dict get $shapes $port]
    }
}
