source [file join [file dirname [info script]] common.tcl]

build interp {
    set ports [expect_ports interp.spice interp {a mid b vss}]
    set length [resistor_length interp.spice interp xra]
    if {[on_grid [resistor_length interp.spice interp xrb]] != [on_grid $length]} {
        error "[file join $schematic_dir interp.spice]: xra and xrb differ in l; the two rows\
            must end together, or rpm narrows to one row at the ends (rpm.1a)"
    }
    set width [line_cell_width]
    set code [expr {$width / 2.0 - 2.0}]

    # the lower row keeps rpm.2 to the rpm of the series row as well as poly.9 to the tap
    set series_rpm_top [expr {$series_bottom + ($resistor_width + $rpm_width) / 2.0}]
    set lower [expr {max($band_tap + $band_tap_gap, \
        $rpm_space + $rpm_margin - ([series_height] - $series_rpm_top))}]
    set lower [on_grid $lower]
    set upper [expr {$lower + $resistor_pitch}]
    set height [grid_up [expr {$upper + $resistor_width + $rpm_margin}] 0.01]
    set y_a [expr {$lower + $resistor_width / 2.0}]
    set y_b [expr {$upper + $resistor_width / 2.0}]

    # xra from a on the left, xrb to b on the right, both centred
    band_rail $width $height bottom
    set start [on_grid [expr {($width - [resistor_span $length]) / 2.0}]]
    lassign [draw_resistor $start $lower $length] left right
    draw_resistor $start $upper $length
    set inner [expr {$right - $resistor_head}]

    # outer heads to the corner pins
    set x [via_on_head $left 0]
    head_via $x $y_a
    wire metal2 $x 0 $y_a 0.15
    set x [via_on_head $inner $width]
    head_via $x $y_b
    wire metal2 $x $width $y_b 0.15

    # inner heads joined on metal3 along the upper row, where mid comes down;
    # the drop from the lower row stays right of the code route, off its spacing
    set x_a [via_on_head $inner $code]
    set x_b [via_on_head $left $code]
    head_via $x_a $y_a metal3
    head_via $x_b $y_b metal3
    set xs [list $x_a $x_b $code]
    wire metal3 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y_b 0.165
    rect metal3 [expr {$x_a - 0.165}] $y_a [expr {$x_a + 0.165}] $y_b

    # a and b must match each other, since every a lands on the b of the interp to its left
    set reach [expr {$y_b + 0.15}]
    set shapes [dict create \
        a   [list metal2 -0.16 0 0.16 $reach] \
        b   [list metal2 [expr {$width - 0.16}] 0 [expr {$width + 0.16}] $reach] \
        mid [list metal3 [expr {$code - 0.15}] 0 [expr {$code + 0.15}] $y_b] \
        vss [list metal1 0 0 $width $rail_width]]
    foreach port $ports {
        pin $port {*}[dict get $shapes $port]
    }
}
