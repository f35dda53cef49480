source [file join [file dirname [info script]] common.tcl]

build series {
    set ports [expect_ports series.spice series {a b vss}]
    set width $series_width
    set height [resistor_row_height]
    set middle [expr {$width / 2.0}]

    resistor_row_rail $width $height
    lassign [draw_resistor $middle [resistor_length series.spice series xr]] head_bottom head_top

    # bar and pin a down to the tap below
    rect metal1 0 $bar_bottom $width $bar_top
    bottom_lead $middle $head_bottom
    rect via1 [expr {$middle - 0.13}] [expr {$bar_bottom + 0.02}] [expr {$middle + 0.13}] [expr {$bar_top - 0.02}]
    rect metal2 [expr {$middle - 0.16}] 0 [expr {$middle + 0.16}] $bar_top

    via_up $middle [expr {$head_top - 0.3}] $height

    set shapes [dict create \
        a   [list metal2 [expr {$middle - 0.16}] 0 [expr {$middle + 0.16}] $bar_top] \
        b   [list metal2 [expr {$middle - 0.16}] [expr {$height - 0.32}] [expr {$middle + 0.16}] $height] \
        vss [list metal1 0 [expr {$height - $rail_width}] $width $height]]
    foreach port $ports {
        pin $port {*}[dict get $shapes $port]
    }
}
