# Sample lines that the fe_core decks echo into run.log. Each script defines its own fail.

source [file join [file dirname [info script]] .. layout lib script.tcl]

set elementary_charge 1.602176634e-19
set gain_codes {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

proc sample_values {words count where} {
    if {[llength $words] != $count} {
        fail "$where: [llength $words] values where $count are expected"
    }
    set values {}
    foreach word $words {
        lappend values [output_number $word $where]
    }
    return $values
}

# Returns a dict with electrons, times (ns) and, for each gain code, its values of each group
# (dark and step unless named). Each name in series is a line of its own per code, of any length,
# returned under that name by code.
proc read_samples {bench count {groups {dark step}} {series {}}} {
    global env gain_codes
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        fail "SIGNOFF_DIR is not set, so there is no run.log to read"
    }
    set log [file join $env(SIGNOFF_DIR) run.log]
    set text [read_text $log "simulation log"]

    set samples [dict create codes [dict create]]
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "run.log line $number"
        if {![regexp "^$bench: (.*)\$" [string trimright $line] -> body]} {
            continue
        }
        set words [regexp -all -inline {\S+} $body]
        set kind [lindex $words 0]

        if {$kind in {electrons times_ns charge_ns supply_a overload_ns recovery_ns window_ns}} {
            if {[dict exists $samples $kind]} {
                fail "$where: a second $kind line"
            }
            set expected [expr {$kind eq "times_ns" ? $count : ($kind eq "window_ns" ? 3 : 1)}]
            dict set samples $kind [sample_values [lrange $words 1 end] $expected $where]
            continue
        }

        if {$kind in $series} {
            set code [lindex $words 1]
            if {$code ni $gain_codes} {
                fail "$where: '[printable $code]' is not a gain code from 1 to 15"
            }
            if {[dict exists $samples $kind $code]} {
                fail "$where: the $kind of code $code appears twice"
            }
            set values [lrange $words 2 end]
            if {[llength $values] == 0} {
                fail "$where: the $kind of code $code holds no values"
            }
            dict set samples $kind $code [sample_values $values [llength $values] $where]
            continue
        }

        # each group is its label and count values
        set readable [expr {$kind eq "code" && [llength $words] == 2 + [llength $groups] * ($count + 1)}]
        set position 2
        foreach group $groups {
            if {[lindex $words $position] ne "${group}_v"} {
                set readable 0
            }
            incr position [expr {$count + 1}]
        }
        if {!$readable} {
            fail "$where: cannot read '[printable $line]'"
        }
        set code [lindex $words 1]
        if {$code ni $gain_codes} {
            fail "$where: '[printable $code]' is not a gain code from 1 to 15"
        }
        if {[dict exists $samples codes $code]} {
            fail "$where: code $code appears twice"
        }
        set position 3
        foreach group $groups {
            set values [lrange $words $position [expr {$position + $count - 1}]]
            dict set samples codes $code $group [sample_values $values $count $where]
            incr position [expr {$count + 1}]
        }
    }

    # completeness
    foreach kind {electrons times_ns} {
        if {![dict exists $samples $kind]} {
            fail "run.log has no '$bench: $kind' line"
        }
    }
    if {[dict get $samples electrons] <= 0} {
        fail "run.log gives [dict get $samples electrons] electrons, not a positive charge"
    }
    set missing {}
    foreach code $gain_codes {
        if {![dict exists $samples codes $code]} {
            lappend missing $code
        }
    }
    if {[llength $missing] > 0} {
        fail "run.log has no samples for code [join $missing {, }]"
    }
    foreach name $series {
        set missing {}
        foreach code $gain_codes {
            if {![dict exists $samples $name $code]} {
                lappend missing $code
            }
        }
        if {[llength $missing] > 0} {
            fail "run.log has no $name line for code [join $missing {, }]"
        }
    }
    return $samples
}

proc figure {value} {
    return [format %.6g $value]
}
