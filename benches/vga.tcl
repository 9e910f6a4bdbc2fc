proc fail {message} {
    puts stderr "vga: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] small_signal.tcl]

set codes {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
set probes {0 in 1 vb 2 pb 3 pbt}
set columns {g1 nl1 tia nc vb pb pbt}
set inner {g1 nl1 vb pb pbt}
set points_per_decade 50
set start 1e6
set stop 20e9
set check 10e6
set kick_tau_ns 0.434  ;# 1 ns / ln 10

# READING
# vga.data holds one block per code and probe, each row the frequency, the magnitudes of
# g1, nl1, tia, nc, vb, pb and pbt for 1 A into the probed node, the code and the probe.
proc read_data {path} {
    global codes probes columns
    set text [read_text $path "ngspice data"]
    set count [expr {[llength $columns] + 3}]
    set runs [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "[file tail $path] line $number"
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [lindex $words 0] eq "frequency"} {
            continue
        }
        if {[llength $words] != $count} {
            fail "$where: [llength $words] columns where $count are expected"
        }
        set values {}
        foreach word $words {
            lappend values [output_number $word $where]
        }
        set code [lindex $values end-1]
        set probe [lindex $values end]
        if {$code != round($code) || int($code) ni $codes} {
            fail "$where: '[lindex $words end-1]' is not a gain code from 1 to 15"
        }
        if {$probe != round($probe) || ![dict exists $probes [expr {int($probe)}]]} {
            fail "$where: '[lindex $words end]' is no probe (0 in, 1 vb, 2 pb, 3 pbt)"
        }
        set frequency [lindex $values 0]
        if {$frequency <= 0} {
            fail "$where: frequency [lindex $words 0] is not positive"
        }
        set row [dict create frequency $frequency]
        foreach name $columns value [lrange $values 1 end-2] {
            if {$value < 0} {
                fail "$where: the magnitude of $name is negative"
            }
            dict set row $name $value
        }
        dict lappend runs [list [expr {int($code)}] [expr {int($probe)}]] $row
    }

    # every run on one sweep that starts at 1 MHz
    set sweep {}
    foreach code $codes {
        foreach {probe node} $probes {
            set key [list $code $probe]
            if {![dict exists $runs $key]} {
                fail "[file tail $path] has no run with a current into $node for code $code"
            }
            set frequencies {}
            foreach row [dict get $runs $key] {
                lappend frequencies [dict get $row frequency]
            }
            if {$sweep eq ""} {
                set sweep $frequencies
                set first [lindex $sweep 0]
                if {abs($first / 1e6 - 1) > 1e-6} {
                    fail "the sweep starts at [format %.6g $first] Hz, not at 1 MHz"
                }
                set previous 0
                foreach frequency $sweep {
                    if {$frequency <= $previous} {
                        fail "the sweep does not rise at [format %.6g $frequency] Hz"
                    }
                    set previous $frequency
                }
                continue
            }
            if {[llength $frequencies] != [llength $sweep]} {
                fail "code $code, current into $node: [llength $frequencies] points where the first run has [llength $sweep]"
            }
            foreach frequency $frequencies expected $sweep {
                if {abs($frequency / $expected - 1) > 1e-6} {
                    fail "code $code, current into $node: [format %.6g $frequency] Hz where the first run has [format %.6g $expected] Hz"
                }
            }
        }
    }
    return $runs
}

# RESPONSES

# {frequency magnitude} pairs of one column, or of one column over another.
proc response {rows what numerator {denominator ""}} {
    set pairs {}
    foreach row $rows {
        set frequency [dict get $row frequency]
        set value [dict get $row $numerator]
        if {$denominator ne ""} {
            set bottom [dict get $row $denominator]
            if {$bottom == 0} {
                fail "$what: |v($denominator)| is zero at [format %.6g $frequency] Hz"
            }
            set value [expr {$value / $bottom}]
        }
        if {$value <= 0} {
            fail "$what is zero at [format %.6g $frequency] Hz"
        }
        lappend pairs [list $frequency $value]
    }
    return $pairs
}

proc times_omega {pairs} {
    return [lmap pair $pairs {
        lassign $pair frequency value
        list $frequency [expr {2 * acos(-1) * $frequency * $value}]
    }]
}

# Frequency where the response first falls to 1/sqrt(2) of its first point, interpolated in
# dB against log frequency, and the largest rise in dB above the first point before it.
proc half_power {pairs what} {
    lassign [lindex $pairs 0] - reference
    set target [expr {-10 * log10(2)}]
    set peaking 0.0
    set previous {}
    foreach pair $pairs {
        lassign $pair frequency value
        set level [expr {20 * log10($value / $reference)}]
        if {$level <= $target} {
            lassign $previous low low_level
            set fraction [expr {($low_level - $target) / ($low_level - $level)}]
            set position [expr {log10($low) + $fraction * (log10($frequency) - log10($low))}]
            return [list [expr {pow(10, $position)}] $peaking]
        }
        if {$level > $peaking} {
            set peaking $level
        }
        set previous [list $frequency $level]
    }
    lassign [lindex $pairs end] last
    fail "$what never falls 3 dB below its 1 MHz value up to [format %.6g [expr {$last / 1e6}]] MHz"
}

# Change in dB from the first point to FREQUENCY, interpolated as above.
proc drift {pairs frequency} {
    lassign [lindex $pairs 0] - reference
    set previous {}
    foreach pair $pairs {
        lassign $pair here value
        if {$here >= $frequency} {
            set level [expr {20 * log10($value / $reference)}]
            if {$previous eq ""} {
                return $level
            }
            lassign $previous low low_level
            set fraction [expr {(log10($frequency) - log10($low)) / (log10($here) - log10($low))}]
            return [expr {$low_level + $fraction * ($level - $low_level)}]
        }
        set previous [list $here [expr {20 * log10($value / $reference)}]]
    }
    fail "the sweep ends below [format %.6g $frequency] Hz"
}

proc mhz {frequency} {
    return [format %.6g [expr {$frequency / 1e6}]]
}

# FIGURES

proc figures {runs folder} {
    global codes probes check kick_tau_ns
    set table [list "# code h_1mhz h_f3db_mhz peaking_db a1_1mhz a1_f3db_mhz tia_pole_mhz pole_ratio vb_tau_ns pb_tau_ns pbt_tau_ns"]
    set results [dict create]
    set largest_drift -1
    foreach code $codes {
        set signal [dict get $runs [list $code 0]]
        set pair [response $signal "code $code: |H|" nl1 g1]
        set gain [response $signal "code $code: |A1|" nc tia]
        set tia [times_omega [response $signal "code $code: |Z|" tia]]
        lassign [half_power $pair "code $code: |H|"] h_f3db peaking
        lassign [half_power $gain "code $code: |A1|"] a1_f3db
        lassign [half_power $tia "code $code: |2 pi f Z|"] tia_pole
        set ratio [expr {$a1_f3db / $tia_pole}]
        set taus {}
        set drifts [list H [drift $pair $check] A1 [drift $gain $check] TIA [drift $tia $check]]
        foreach {probe node} $probes {
            if {$probe == 0} {
                continue
            }
            set impedance [response [dict get $runs [list $code $probe]] "code $code: |Z($node)|" $node]
            lassign [half_power $impedance "code $code: |Z($node)|"] node_f3db
            set tau_ns [expr {1e9 / (2 * acos(-1) * $node_f3db)}]
            dict set results $node $code $tau_ns
            lappend taus $tau_ns
            lappend drifts $node [drift $impedance $check]
        }
        dict set results peaking $code $peaking
        dict set results f3db $code $h_f3db
        dict set results ratio $code $ratio
        lassign [lindex $pair 0] - h_reference
        lassign [lindex $gain 0] - a1_reference
        puts [format "vga: code %d |H| %.4g at 1 MHz, f3db %s MHz, peaking %.3g dB; A1 f3db %s MHz; TIA pole %s MHz; ratio %.3g; tau vb %.3g pb %.3g pbt %.3g ns" \
            $code $h_reference [mhz $h_f3db] $peaking [mhz $a1_f3db] [mhz $tia_pole] $ratio {*}$taus]
        lappend table [format "%d %.6g %.6g %.6g %.6g %.6g %.6g %.6g %.6g %.6g %.6g" $code $h_reference \
            [expr {$h_f3db / 1e6}] $peaking $a1_reference [expr {$a1_f3db / 1e6}] [expr {$tia_pole / 1e6}] $ratio {*}$taus]
        foreach {name level} $drifts {
            if {abs($level) > $largest_drift} {
                set largest_drift [expr {abs($level)}]
                set drift_at "$name at code $code"
            }
        }
    }
    write_text [file join $folder vga_codes.txt] "[join $table \n]\n"
    puts "vga: from 1 MHz to [mhz $check] MHz the largest change of any response is [format %.3g $largest_drift] dB ($drift_at)"
    puts "vga: a kick on a bias node falls below 10 % within 1 ns when its time constant is at most $kick_tau_ns ns"
    return $results
}

# Code and value of the greatest (sign 1) or least (sign -1) value over the codes.
proc extreme {values sign} {
    set best {}
    dict for {code value} $values {
        if {$best eq "" || $sign * $value > $sign * [lindex $best 1]} {
            set best [list $code $value]
        }
    }
    return $best
}

# SIMULATION
set prepared [small_signal::prepare vga]
set folder [dict get $prepared folder]
set nets {}
foreach leaf [small_signal::flatten [dict get $prepared definition] fe_core] {
    lappend nets {*}[dict get $leaf nets]
}
foreach net $inner {
    if {$net ni $nets} {
        fail "fe_core has no net $net"
    }
}
set data [file join $folder vga.data]
file delete $data

# The ratios v(nl1)/v(g1) and v(nc)/v(tia) do not depend on how in is driven, because the
# source touches no other node, so the current into in serves the gains and the TIA alike.
set vectors {}
foreach name $columns {
    lappend vectors [expr {$name in $inner ? "mag(v(xcore.$name))" : "mag(v($name))"}]
}
set deck [list "FIRN vga: pair and VGA gain, TIA pole and bias node impedance of fe_core, every gain code" \
    [small_signal::frame $prepared fe_core] "" "* PROBES" ".param probe=0"]
dict for {probe node} $probes {
    set net [expr {$node in $inner ? "xcore.$node" : $node}]
    lappend deck "I$node 0 $net DC 0 AC {probe == $probe}"
}
lappend deck "" ".control" "set wr_singlescale" "set wr_vecnames" "set appendwrite" "foreach code $codes" \
    "  alterparam code = \$code" "  foreach probe [dict keys $probes]" "    alterparam probe = \$probe" \
    "    reset" "    ac dec $points_per_decade $start $stop" \
    "    let code_mark = 0 * real(frequency) + \$code" "    let probe_mark = 0 * real(frequency) + \$probe" \
    "    wrdata vga.data [join $vectors " "] code_mark probe_mark" "    destroy all" "  end" "end" \
    ".endc" "" ".end"
write_text [file join $folder vga.sp] "[join $deck \n]\n"
small_signal::simulate $prepared vga.sp
if {![file isfile $data]} {
    fail "ngspice wrote no vga.data; see [file join $folder ngspice.out]"
}

set results [figures [read_data $data] $folder]
lassign [extreme [dict get $results peaking] 1] peaking_code peaking
lassign [extreme [dict get $results f3db] -1] f3db_code f3db
lassign [extreme [dict get $results ratio] -1] ratio_code ratio
set largest {}
foreach node {vb pb pbt} {
    lassign [extreme [dict get $results $node] 1] code tau_ns
    puts "vga: $node time constant [format %.3g $tau_ns] ns at code $code"
    lappend bias $node $code $tau_ns
    if {$largest eq "" || $tau_ns > [lindex $largest 1]} {
        set largest [list $node $tau_ns]
    }
}
puts "vga: the slowest bias node is [lindex $largest 0]"
puts "vga_peaking_db = [format %.6g $peaking]"
puts "vga_peaking_code = $peaking_code"
puts "vga_f3db_mhz = [mhz $f3db]"
puts "vga_f3db_code = $f3db_code"
puts "vga_pole_ratio = [format %.6g $ratio]"
puts "vga_pole_ratio_code = $ratio_code"
puts "bias_tau_ns = [format %.6g [lindex $largest 1]]"
foreach {node code tau_ns} $bias {
    puts "bias_${node}_tau_ns = [format %.6g $tau_ns]"
    puts "bias_${node}_code = $code"
}
