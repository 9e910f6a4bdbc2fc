# Kit devices the converter knows: element letter, terminal count and the
# parameters it passes on.
set devices {
    sg13_lv_nmos {M 4 {w l ng m}}
    sg13_lv_pmos {M 4 {w l ng m}}
    sg13_hv_nmos {M 4 {w l ng m}}
    sg13_hv_pmos {M 4 {w l ng m}}
    cap_cmim     {C 2 {w l m}}
    rppd         {R 3 {w l b ps m}}
}
set counts {ng 1 m 1 b 0}  ;# whole-number parameters and their least value
set number_pattern {^[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?(meg|[tgkmunpf])?$}
set name_pattern {^[[:alpha:]_][[:alnum:]_]*$}
set net_pattern {^[][[:alnum:]_!#.:<>/-]+$}

proc fail {reason} {
    global cell
    puts stderr "klvs: $cell: $reason"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] lib script.tcl]
source [file join [file dirname [file normalize [info script]]] lib spice.tcl]

# SCHEMATIC

# Joins continuation lines and returns {line text} pairs.
proc cards {path} {
    set cards {}
    set line 0
    foreach text [split [read_text $path schematic] \n] {
        incr line
        set text [string trim $text]
        if {[string index $text 0] ne "+"} {
            lappend cards [list $line $text]
            continue
        }
        set last [lindex $cards end 1]
        if {$last eq "" || [string index $last 0] eq "*"} {
            fail "$path:$line: continuation line with nothing to continue"
        }
        lset cards end 1 "$last [string range $text 1 end]"
    }
    return $cards
}

# Words of a card, a {} expression with its spaces counting as part of one.
proc card_words {text where} {
    set pattern {(?:[^\s{}]|\{[^{}]*\})+}
    regsub -all $pattern $text "" rest
    if {[string trim $rest] ne ""} {
        fail "$where: unbalanced braces in '[printable $text]'"
    }
    return [regexp -all -inline $pattern $text]
}

# Parameters of a .subckt card, name and default, in order. Every default
# must be a plain number.
proc subckt_params {words where} {
    global number_pattern name_pattern
    set params [dict create]
    foreach word $words {
        if {![regexp {^([^=]*)=(.*)$} $word -> key value]} {
            fail "$where: port '[printable $word]' after the parameters"
        }
        set key [string tolower $key]
        if {![regexp $name_pattern $key]} {
            fail "$where: cannot read parameter name in '[printable $word]'"
        }
        if {[dict exists $params $key]} {
            fail "$where: parameter $key given twice"
        }
        if {![regexp -nocase $number_pattern $value]} {
            fail "$where: default of parameter $key is not a number: '[printable $value]'"
        }
        dict set params $key [spice::number $value]
    }
    return $params
}

# Value of a device parameter as the deck reads it. A plain number is kept
# as written, and an expression is evaluated on the subcircuit's defaults.
proc device_value {word params where} {
    global counts number_pattern
    regexp {^([^=]+)=(.+)$} $word -> key value
    set key [string tolower $key]
    if {[regexp -nocase $number_pattern $value]} {
        set number [spice::number $value]
    } elseif {[regexp {^\{[^{}]*\}$} $value]} {
        if {[catch {spice::evaluate $value $params} number]} {
            fail "$where: $number"
        }
        set value [format %.12g $number]
    } else {
        fail "$where: cannot read parameter '[printable $word]'"
    }
    if {[dict exists $counts $key]} {
        set least [dict get $counts $key]
        if {abs($number - round($number)) > 1e-9} {
            fail "$where: $key = [format %.6g $number] is not a whole number"
        }
        if {round($number) < $least} {
            fail "$where: $key = [expr {round($number)}] is below $least"
        }
        set value [expr {round($number)}]
    } elseif {$number <= 0} {
        fail "$where: $key = [format %.6g $number] is not above zero"
    }
    return $value
}

# The kit's SPICE reader builds devices from M, C and R elements only. X
# instances of the kit's subcircuits are rewritten as such elements, and any
# other device line is refused. Every subcircuit of the file is read and
# checked, but only the cell's own is written, with its expressions turned
# into numbers at the defaults, since the deck compares that one alone.
proc convert {cell path target} {
    global devices net_pattern
    set lines {}
    set subckt ""
    set params {}
    set keep 1
    set found 0
    foreach card [cards $path] {
        lassign $card line text
        set where "$path:$line"
        if {$text eq "" || [string index $text 0] eq "*"} {
            if {$keep} {
                lappend lines $text
            }
            continue
        }
        set words [card_words $text $where]
        set first [string tolower [lindex $words 0]]
        set output $text

        if {$first eq ".subckt"} {
            if {$subckt ne ""} {
                fail "$where: .subckt inside .subckt $subckt"
            }
            set subckt [lindex $words 1]
            if {$subckt eq ""} {
                fail "$where: .subckt without a name"
            }
            set split [lsearch -glob [lrange $words 2 end] *=*]
            if {$split < 0} {
                set ports [lrange $words 2 end]
                set params {}
            } else {
                set ports [lrange $words 2 [expr {$split + 1}]]
                set params [subckt_params [lrange $words [expr {$split + 2}] end] $where]
            }
            foreach net [linsert $ports 0 $subckt] {
                if {![regexp $net_pattern $net]} {
                    fail "$where: cannot read port '[printable $net]'"
                }
            }
            set keep [string equal -nocase $subckt $cell]
            if {$keep} {
                incr found
                if {[dict size $params]} {
                    set output "* parameters at their defaults: [join [lrange $words [expr {$split + 2}] end]]"
                    append output "\n[join [concat .subckt $subckt $ports]]"
                }
            } else {
                set output "* .subckt $subckt left out, the deck compares $cell alone"
                lappend lines $output
            }
        } elseif {$first eq ".ends"} {
            if {$subckt eq ""} {
                fail "$where: .ends without .subckt"
            }
            set subckt ""
            if {!$keep} {
                set keep 1
                continue
            }
        } elseif {$first eq ".end"} {
            set output .end
        } elseif {[string index $first 0] eq "x"} {
            if {$subckt eq ""} {
                fail "$where: device outside .subckt"
            }
            set instance [lindex $words 0]
            set model ""
            foreach word [lrange $words 1 end] {
                if {[dict exists $devices [string tolower $word]]} {
                    set model [string tolower $word]
                    break
                }
            }
            if {$model eq ""} {
                fail "$where: cannot convert '[printable $text]', only kit MOS, cap_cmim and rppd devices are known"
            }
            lassign [dict get $devices $model] element count keys
            set nets [lrange $words 1 $count]
            if {[string tolower [lindex $words [expr {$count + 1}]]] ne $model || [llength $nets] != $count} {
                fail "$where: $model needs $count terminals before its model name"
            }
            if {![regexp -nocase {^x[[:alnum:]_]+$} $instance]} {
                fail "$where: cannot read instance name '[printable $instance]'"
            }
            foreach net $nets {
                if {![regexp $net_pattern $net]} {
                    fail "$where: cannot read net '[printable $net]'"
                }
            }
            set given {}
            set values {}
            foreach word [lrange $words [expr {$count + 2}] end] {
                if {![regexp {^([^=]+)=(.+)$} $word -> key value]
                        || [string tolower $key] ni $keys} {
                    fail "$where: cannot read parameter '[printable $word]'"
                }
                set value [device_value $word $params $where]
                lappend given [string tolower $key]
                lappend values $key=$value
            }
            if {"w" ni $given || "l" ni $given || [llength [lsort -unique $given]] != [llength $given]} {
                fail "$where: $instance needs w and l once each"
            }

            # The deck purges devices with every terminal on one net (end
            # dummies) from the layout side only, so they are left out here.
            if {[llength [lsort -unique $nets]] == 1} {
                set output "* $instance left out, every terminal on [lindex $nets 0]"
            } else {
                set output "$element[string range $instance 1 end] [join [concat $nets [lindex $words [expr {$count + 1}]] $values]]"
            }
        } else {
            fail "$where: cannot read '[printable $text]'"
        }
        if {$keep} {
            lappend lines $output
        }
    }
    if {$subckt ne ""} {
        fail "$path: .subckt $subckt has no .ends"
    }
    if {$found != 1} {
        fail "$path: expected one .subckt $cell, found $found"
    }

    set channel [open $target w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

# ARGUMENTS
if {$argc != 4} {
    puts stderr "usage: tclsh klvs.tcl CELL GDS SCHEMATIC RUNDIR"
    exit 2
}
lassign $argv cell gds schematic rundir
set pdk /opt/pdk
set python /opt/eda/bin/python3
if {[info exists env(PDK_ROOT)]} {
    set pdk $env(PDK_ROOT)
}
if {[info exists env(PYTHON_EXE)]} {
    set python $env(PYTHON_EXE)
}
set deck $pdk/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
set timeout 300

# TOOLS AND INPUTS
if {![file isfile $deck]} {
    fail "no kit LVS deck at $deck"
}
if {[auto_execok $python] eq ""} {
    fail "no Python at $python"
}
if {[auto_execok klayout] eq ""} {
    fail "klayout is not on PATH"
}
if {[auto_execok timeout] eq ""} {
    fail "timeout is not on PATH"
}
if {![file isfile $gds]} {
    fail "no GDS at $gds"
}
if {![file isfile $schematic]} {
    fail "no schematic at $schematic"
}
if {[llength [glob -nocomplain -directory $rundir *]]} {
    fail "run folder $rundir is not empty"
}
if {[catch {file mkdir $rundir}]} {
    fail "cannot make run folder $rundir"
}
set rundir [file normalize $rundir]

if {[catch {convert $cell $schematic $rundir/schematic.spice} message]} {
    fail "cannot write $rundir/schematic.spice ($message)"
}

# KIT DECK
# Only the exit code and the layout log are trusted. The summary table of
# run_lvs.py shows PASS after a crash, and a mismatch still exits 0.
set output $rundir/run_lvs.out
set status [catch {
    exec timeout -k 10 $timeout $python $deck \
        --layout=[file normalize $gds] --netlist=$rundir/schematic.spice \
        --topcell=$cell --run_dir=$rundir >& $output
} message options]
if {$status} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        fail "kit LVS deck did not run to an exit code ($message)"
    }
    if {[lindex $code 2] == 124} {
        fail "kit LVS deck timed out after $timeout s"
    }
    set reason "see $output"
    foreach line [split [read_text $output "deck output"] \n] {
        if {[regexp {(?:^ERROR: (?:In \S+: )?|\| ERROR +\| )(.*)$} $line -> reason]} {
            break
        }
    }
    fail "kit LVS deck failed with exit code [lindex $code 2]: $reason"
}

# VERDICT
# The deck names its log and report after the GDS file up to the first dot.
set stem [lindex [split [file tail $gds] .] 0]
set log $rundir/$stem.log
set report $rundir/$stem.lvsdb
if {![file isfile $log]} {
    fail "kit LVS deck wrote no log $log"
}
if {![file isfile $report] || [file size $report] == 0} {
    fail "kit LVS deck wrote no report $report"
}
set text [read_text $log log]
set match [regexp -line {: INFO : Congratulations! Netlists match\.$} $text]
set mismatch [regexp -line {: ERROR : Netlists don't match$} $text]
if {$mismatch} {
    fail "netlists do not match, see $report"
}
if {!$match} {
    fail "no verdict in $log"
}
puts "klvs: $cell: netlists match"
