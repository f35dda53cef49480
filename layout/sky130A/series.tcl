source [file join [file dirname [info script]] common.tcl]

build series {
    set ports [expect_ports series.spice series {a b vss}]
    set length [resistor_length series.spice series xr]
    set width [line_cell_width]
    set height [series_height]
    set middle [expr {$width / 2.0}]
    set code [expr {$middle - 2.0}]
    set y [expr {$series_bottom + $resistor_width / 2.0}]

    band_rail $width $height top
    lassign [draw_resistor $rpm_margin $series_bottom $length] left right

    # b from the left head to the code route
    set x [via_on_head $left $code]
    head_via $x $y metal3
    wire metal3 $x $code $y 0.165

    # a from the right head to the tap line
    set x [via_on_head [expr {$right - $resistor_head}] $middle]
    head_via $x $y
    wire metal2 $x $middle $y 0.15

    set shapes [dict create \
        a   [list metal2 [expr {$middle - 0.16}] 0 [expr {$middle + 0.16}] $height] \
        b   [list metal3 [expr {$code - 0.15}] 0 [expr {$code + 0.15}] $y] \
        vss [list metal1 0 [expr {$height - $rail_width}] $width $height]]
    foreach port $ports {
        pin $port {*}[dict get $shapes $port]
    }
}
