source [file join [file dirname [info script]] common.tcl]

build dcell {
    lassign [draw_line_cell [expect_ports dcell.spice dcell {inp inn outp outn tap vctrl vss}]] width height
}
