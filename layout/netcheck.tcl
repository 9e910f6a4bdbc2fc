# Run by magic in batch on a cell that holds no device (a guard ring), where
# neither signoff's LVS nor the kit's KLayout deck compares anything. Magic's
# extraction must give exactly the schematic's ports, each on a net of its
# own, and no device. NETCHECK_CELL, NETCHECK_GDS, NETCHECK_SCHEMATIC and
# NETCHECK_DIR name the inputs and the run folder.

proc fail {reason} {
    puts stderr "netcheck: $::env(NETCHECK_CELL): $reason"
    exit 1
}

proc read_file {path what} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        fail "cannot read $what $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Ports of .subckt CELL, refusing device lines and anything unread.
proc subckt_ports {path cell what} {
    set ports {}
    set found 0
    set inside 0
    set line 0
    foreach text [split [read_file $path $what] \n] {
        incr line
        set text [string trim $text]
        set words [regexp -all -inline {\S+} $text]
        set first [string tolower [lindex $words 0]]
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        } elseif {$first eq ".subckt"} {
            set inside 1
            if {[lindex $words 1] eq $cell} {
                incr found
                set ports [lrange $words 2 end]
            }
        } elseif {$first eq ".ends" && $inside} {
            set inside 0
        } elseif {$first eq ".end"} {
            continue
        } elseif {$inside && [regexp {^[xmrcqdl]} $first]} {
            fail "$what $path:$line holds a device ([lindex $words 0])"
        } else {
            fail "$what $path:$line: cannot read '[string range $text 0 50]'"
        }
    }
    if {$found != 1} {
        fail "$what $path: expected one .subckt $cell, found $found"
    }
    return $ports
}

if {[catch {
    foreach key {NETCHECK_CELL NETCHECK_GDS NETCHECK_SCHEMATIC NETCHECK_DIR} {
        if {![info exists env($key)]} {
            fail "$key is not set"
        }
    }
    set cell $env(NETCHECK_CELL)
    set wanted [subckt_ports $env(NETCHECK_SCHEMATIC) $cell schematic]
    if {![file isfile $env(NETCHECK_GDS)]} {
        fail "no GDS at $env(NETCHECK_GDS)"
    }

    # EXTRACTION
    cd $env(NETCHECK_DIR)
    gds read $env(NETCHECK_GDS)
    if {[cellname list exists $cell] eq 0} {
        fail "GDS holds no cell $cell"
    }
    load $cell
    select top cell
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o $cell.spice
    set found [subckt_ports $cell.spice $cell extraction]

    # PORTS
    # Magic keeps one name for ports that are shorted, so a short shows here
    # as a missing port.
    if {[lsort $found] ne [lsort -unique $wanted]} {
        fail "layout ports {$found} differ from schematic ports {$wanted}"
    }
} message]} {
    puts stderr "netcheck: $message"
    exit 1
}
puts "netcheck: $cell: ports [lsort $found] match, no device"
quit -noprompt
