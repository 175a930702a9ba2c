# Abstract of one cell: Magic reads the GDS and writes LEF with the row's site.
set cell $::env(CELL)
gds readonly true
gds read $::env(GDS)
load $cell
select top cell
property LEFclass $::env(LEF_CLASS)
property LEFsite $::env(SITE)
property LEFsymmetry "X Y"

# Body pins have no metal, so LEF needs their use stated
foreach {net use} {VPB power VNB ground VPWR power VGND ground} {
    if {[port $net index] ne ""} {
        port $net use $use
        port $net class bidirectional
    }
}

# Signal directions from the cell table
foreach {names class} [list $::env(INPUTS) input $::env(OUTPUTS) output] {
    foreach net $names {
        if {[port $net index] eq ""} {
            puts stderr "lef.tcl: $cell has no port $net"
            exit 1
        }
        port $net use signal
        port $net class $class
    }
}

# FIXED_BBOX is kept in lambda, half of the internal units that box reports after a GDS read.
box 0um 0um $::env(WIDTH_UM)um $::env(HEIGHT_UM)um
set bbox [box values]
property FIXED_BBOX [list 0 0 [expr {[lindex $bbox 2] / 2}] [expr {[lindex $bbox 3] / 2}]]
lef write $::env(OUT)
quit -noprompt
