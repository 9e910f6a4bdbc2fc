namespace eval firn {
    variable grid 0.005
    variable pins {}
}

# PARAMETERS

# Checks name-value pairs against a table of {name default minimum kind} rows
# and returns the full dictionary. Kind is real, int or even.
proc firn::params {cell table argv} {
    set values [dict create]
    foreach row $table {
        lassign $row name default minimum kind
        dict set values $name $default
    }
    if {[llength $argv] % 2} {
        error "$cell: parameters come in name value pairs, got '$argv'"
    }
    foreach {key value} $argv {
        set key [string trimleft $key -]
        if {![dict exists $values $key]} {
            error "$cell: unknown parameter '$key' (known: [dict keys $values])"
        }
        dict set values $key $value
    }
    foreach row $table {
        lassign $row name default minimum kind
        set value [dict get $values $name]
        if {$kind eq "real"} {
            if {![string is double -strict $value]} {
                error "$cell: $name must be a number, got '$value'"
            }
        } elseif {![string is integer -strict $value]} {
            error "$cell: $name must be an integer, got '$value'"
        } elseif {$kind eq "even" && $value % 2} {
            error "$cell: $name must be even, got $value"
        }
        if {$value < $minimum} {
            error "$cell: $name = $value is below the minimum of $minimum"
        }
    }
    return $values
}

# Smallest drawn gate width and length of a kit device, from its generator.
proc firn::kit_minimum {device key} {
    return [dict get [sg13g2::${device}_defaults] $key]
}

proc firn::require {cell condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error "$cell: $message"
    }
}

# GEOMETRY

proc firn::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc firn::set_box {x1 y1 x2 y2} {
    foreach v [list $x1 $y1 $x2 $y2] {
        if {![string is double -strict $v]} {
            error "firn::set_box: coordinate '$v' is not a number"
        }
    }
    set xa [firn::snap [expr {min($x1, $x2)}]]
    set xb [firn::snap [expr {max($x1, $x2)}]]
    set ya [firn::snap [expr {min($y1, $y2)}]]
    set yb [firn::snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
}

proc firn::rect {layer x1 y1 x2 y2} {
    if {[tech layers $layer] eq ""} {
        error "firn::rect: unknown layer '$layer'"
    }
    firn::set_box $x1 $y1 $x2 $y2
    paint $layer
}

# A rectangle given by its centre and size.
proc firn::crect {layer x y width height} {
    firn::rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Via stack between two metals over a rectangle, both metals painted over it.
proc firn::via {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        firn::rect m$level $x1 $y1 $x2 $y2
        firn::rect m[expr {$level + 1}] $x1 $y1 $x2 $y2
        firn::rect via$level $x1 $y1 $x2 $y2
    }
}

# PORTS

# Paints metal under a label and makes it a port; the order of calls sets the
# port order, which the schematic must follow.
proc firn::pin {name layer x1 y1 x2 y2 {class inout}} {
    variable pins
    firn::rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[llength $pins] + 1}]
    port class $class
    lappend pins $name
}

# DEVICES

# Places a kit MOS generator cell with its origin at (x, y) and returns the
# coordinates the wiring needs. Fingers are numbered from the left, and
# diffusion strips 0 to nf lie between and beside them.
proc firn::mos {device x y w l nf} {
    set params [list w $w l $l nf $nf m 1 guard 0 conn_gates 0 doports 0 \
        viasrc 100 viadrn 100 viagate 0 topc 1 botc 1 gate_ring 0 full_metal 1]
    set cell [magic::gencell_makecell sg13g2::$device {*}$params]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um

    set rules $sg13g2::ruleset
    set pitch [expr {$l + 2 * [dict get $rules gate_to_diffcont]}]
    set gap [dict get $rules gate_to_polycont]
    set strips {}
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    return [dict create pitch $pitch strips $strips gates $gates \
        bottom [expr {$y - $w / 2.0}] top [expr {$y + $w / 2.0}] \
        gate_top [expr {$y + $w / 2.0 + $gap}] gate_bottom [expr {$y - $w / 2.0 - $gap}] \
        left [expr {$x - $nf / 2.0 * $pitch}] right [expr {$x + $nf / 2.0 * $pitch}]]
}

# Metal 1 from gate contact K of a device (top or bottom end) out to height y.
proc firn::gate_stub {device k side y} {
    set x [lindex [dict get $device gates] $k]
    set contact [dict get $device gate_$side]
    if {$side eq "top"} {
        firn::rect m1 [expr {$x - 0.13}] [expr {$contact - 0.08}] [expr {$x + 0.13}] $y
    } else {
        firn::rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$contact + 0.08}]
    }
}

# A gate contact left unconnected is widened outward to the minimum metal 1
# area (M1.d), or the deck flags the bare pad.
proc firn::gate_island {device k side} {
    set contact [dict get $device gate_$side]
    if {$side eq "top"} {
        firn::gate_stub $device $k top [expr {$contact + 0.28}]
    } else {
        firn::gate_stub $device $k bottom [expr {$contact - 0.28}]
    }
}

# Row of substrate (psd) or n-well (nsd) taps under stacked metal 1 and,
# unless metals is 1, metal 2.
proc firn::tap_rail {tap x1 x2 y1 y2 {metals 2}} {
    if {$tap eq "psd"} {
        set contact psc
    } else {
        set contact nsc
    }
    set ym [expr {($y1 + $y2) / 2.0}]
    firn::rect $tap [expr {$x1 + 0.1}] [expr {$ym - 0.15}] [expr {$x2 - 0.1}] [expr {$ym + 0.15}]
    firn::rect $contact [expr {$x1 + 0.17}] [expr {$ym - 0.08}] [expr {$x2 - 0.17}] [expr {$ym + 0.08}]
    firn::rect m1 $x1 $y1 $x2 $y2
    if {$metals > 1} {
        firn::via 1 2 [expr {$x1 + 0.1}] [expr {$ym - 0.15}] [expr {$x2 - 0.1}] [expr {$ym + 0.15}]
        firn::rect m2 $x1 $y1 $x2 $y2
    }
}

# BUILD

# Makes cell NAME in a fresh layout by calling firn::NAME with the given
# parameters, and writes its GDS.
proc firn::build {name argv gds} {
    variable pins
    set pins {}
    if {[info commands ::firn::$name] eq ""} {
        error "no drawing procedure firn::$name"
    }
    cellname rename (UNNAMED) $name
    load $name
    ::firn::$name {*}$argv
    select top cell
    gds write $gds
}
