source [file join [file dirname [info script]] common.tcl]

build dummy {
    lassign [draw_line_cell [expect_ports dummy.spice dummy {inp inn outp outn vctrl vss}]] width height
}
