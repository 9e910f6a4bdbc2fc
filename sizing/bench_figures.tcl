# Runs the cint, settle, cm and loop benches on the fe_core schematic at the locked corners
# and writes their figures per code to sizing/bench_figures.csv, which the sizing report
# compares with the model.
# Usage: tclsh sizing/bench_figures.tcl [CSV]    (from the project's root)

package require sha1

set corners {typical slow fast}
set benches {cint settle cm loop}
set cells {fe_core inverter reset_switch lv_device mirror lv_pair rppd_pair cap_divider mim_cap}
set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}

proc fail {reason} {
    puts stderr "bench_figures: $reason"
    exit 1
}

proc read_file {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# The one run folder of a bench at a corner.
proc run_folder {out bench corner} {
    set found [glob -nocomplain -directory $out/spec/$bench -type d ${corner}_*]
    if {[llength $found] != 1} {
        fail "$bench at $corner left [llength $found] run folders under $out/spec/$bench, not one"
    }
    return [lindex $found 0]
}

# Git's blob hash, so the report can tell whether the schematic has changed since the run.
proc blob {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return [string range [sha1::sha1 -hex "blob [string length $data]\0$data"] 0 11]
}

set root [pwd]
if {![file isfile $root/signoff/firn.toml]} {
    fail "run from the project's root"
}
set target [expr {$argc ? [lindex $argv 0] : "$root/sizing/bench_figures.csv"}]

set rows {}
proc row {figure corner code value} {
    global rows number
    if {![regexp "^$number\$" $value]} {
        fail "$figure at $corner, code $code: '$value' is not a number"
    }
    lappend rows "$figure,$corner,$code,$value"
}

foreach corner $corners {
    set out $root/build/run/bench_figures/$corner
    file delete -force $out
    # A missed row makes signoff exit non-zero, and every figure is still printed, so the
    # figures themselves are checked below instead of the exit status.
    catch {exec signoff sim signoff/firn.toml {*}$benches --schematic --corner $corner -j 2 --out $out 2>@1} output
    set printed {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) (\w+) [^:]*: (.*)$} $line -> bench at figures] && $at eq $corner} {
            foreach item [split $figures ,] {
                if {[regexp {^\s*(\w+)=(\S+)$} $item -> name value]} {
                    dict set printed $name $value
                }
            }
        }
    }
    foreach name {supply_ua c_int_eff_ff settle_db loop_gain_max c_m_lowest_ff c_m_highest_ff} {
        if {![dict exists $printed $name]} {
            fail "signoff printed no $name at $corner:\n$output"
        }
    }
    row supply_ua $corner - [dict get $printed supply_ua]

    # cint
    set codes 0
    foreach line [split [read_file [run_folder $out cint $corner]/post.log] \n] {
        if {[regexp "^cint: code (\\d+) tia rise \\S+ V, C_int,eff (\\S+) fF\$" $line -> code value]} {
            row c_int_eff_ff $corner $code $value
            incr codes
        }
    }

    # settle
    set folder [run_folder $out settle $corner]
    foreach line [split [read_file $folder/run.log] \n] {
        if {[regexp "^settle: code (\\d+) dark_v \\S+ \\S+ step_v (\\S+) (\\S+)\$" $line -> code first second]} {
            row step_first_v $corner $code $first
            row step_second_v $corner $code $second
            incr codes
        }
    }
    foreach line [split [read_file $folder/post.log] \n] {
        if {[regexp "^settle: code (\\d+) full .* at (\\S+) ns, (\\S+) dB\$" $line -> code time value]} {
            row settle_worst_ns $corner $code $time
            row settle_db $corner $code $value
            incr codes
        }
    }

    # cm: code, C_in, its change, abs(C_M), C_sh, abs(A0), its phase, abs(A1), its phase
    foreach line [split [read_file [run_folder $out cm $corner]/cm_codes.txt] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 9 && [lindex $words 0] in {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}} {
            lassign $words code c_in change c_m c_sh a0 a0_phase a1 a1_phase
            row c_m_ff $corner $code $c_m
            row a0 $corner $code $a0
            row a1 $corner $code $a1
            incr codes
        }
    }

    # loop: code, largest abs(T) over frequency and its frequency
    foreach line [split [read_file [run_folder $out loop $corner]/loop_codes.txt] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 3 && [lindex $words 0] in {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}} {
            lassign $words code t_max frequency
            row loop_t $corner $code $t_max
            row loop_hz $corner $code $frequency
            incr codes
        }
    }
    if {$codes != 5 * 15} {
        fail "the runs at $corner gave $codes code lines where 75 are expected (see $out)"
    }
    puts "bench_figures: $corner done"
}

set hashes {}
foreach cell $cells {
    lappend hashes "$cell=[blob $root/schematic/$cell.spice]"
}
set text "# generated by sizing/bench_figures.tcl from signoff sim runs of [join $benches {, }] on the\
    schematic at [join $corners {, }]; do not edit\n"
append text "# schematic [join $hashes]\n"
append text "figure,corner,code,value\n"
append text "[join $rows \n]\n"
set channel [open $target w]
puts -nonewline $channel $text
close $channel
puts "bench_figures: wrote $target"
