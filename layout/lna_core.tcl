# LNA core

source [file join [file dirname [info script]] common.tcl]

# Read the body and the RF devices back from their own GDS as read-only cells, so that Magic
# copies them to the output unchanged: a second write of a drawn cell drops its resistor implant.
gds readonly true
foreach cell {lna_body lna_rf1 lna_rf2} {
    if {![file exists build/layout/$cell.gds]} {error "build/layout/$cell.gds is missing"}
    gds read build/layout/$cell.gds
    load $cell -silent
    frame $cell
}

# Place the body and the four RF devices, mirrored about the axis
load lna_core -silent
place lna_body body 0 0
place lna_rf1 rf1p -21.5 40 1
place lna_rf1 rf1n 21.5 40
place lna_rf2 rf2p -178 305
place lna_rf2 rf2n 178 305 1
pins
finish lna_core
