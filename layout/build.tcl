# Run by magic in batch. FIRN_CELL names the cell, FIRN_GDS the output file
# and FIRN_PARAMS optional name-value pairs that override the defaults.
set root [file dirname [file dirname [file normalize [info script]]]]
set params {}
if {[info exists env(FIRN_PARAMS)]} {
    set params $env(FIRN_PARAMS)
}

# Magic reports its own command errors without raising them, so every Tcl
# error is turned into an exit code here and the Makefile reads stderr.
if {[catch {
    source $root/layout/lib/firn.tcl
    foreach file [lsort [glob -nocomplain $root/layout/primitives/*.tcl $root/layout/blocks/*.tcl]] {
        source $file
    }
    firn::build $env(FIRN_CELL) $params $env(FIRN_GDS)
} message]} {
    puts stderr "firn: $message"
    catch {file delete -force $env(FIRN_GDS)}
    exit 1
}
quit -noprompt
