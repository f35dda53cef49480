source [file join [file dirname [info script]] common.tcl]

build interp {
    set ports [expect_ports interp.spice interp {a mid b vss}]
    set width [on_grid [expr {[line_cell_width] - $series_width}]]
    set height [resistor_row_height]
    set middle [expr {$width / 2.0}]
    set left [on_grid [expr {$middle - $interp_pitch / 2.0}]]
    set right [on_grid [expr {$middle + $interp_pitch / 2.0}]]

    resistor_row_rail $width $height
    lassign [draw_resistor $left [resistor_length interp.spice interp xra]] a_bottom a_top
    lassign [draw_resistor $right [resistor_length interp.spice interp xrb]] b_bottom b_top

    # stubs meeting the series bars
    rect metal1 0 $bar_bottom [expr {$left + 0.125}] $bar_top
    rect metal1 [expr {$right - 0.125}] $bar_bottom $width $bar_top
    bottom_lead $left $a_bottom
    bottom_lead $right $b_bottom

    # mid joins both top heads
    set join [expr {max($a_top, $b_top)}]
    rect metal1 [expr {$left - 0.125}] $a_top [expr {$left + 0.125}] $join
    rect metal1 [expr {$right - 0.125}] $b_top [expr {$right + 0.125}] $join
    rect metal1 [expr {$left - 0.125}] [expr {$join - 0.3}] [expr {$right + 0.125}] $join
    via_up $middle [expr {$join - 0.3}] $height

    set shapes [dict create \
        a   [list metal1 0 $bar_bottom 0.14 $bar_top] \
        b   [list metal1 [expr {$width - 0.14}] $bar_bottom $width $bar_top] \
        mid [list metal2 [expr {$middle - 0.16}] [expr {$height - 0.32}] [expr {$middle + 0.16}] $height] \
        vss [list metal1 0 [expr {$height - $rail_width}] $width $height]]
    foreach port $ports {
        pin $port {*}[dict get $shapes $port]
    }
}
