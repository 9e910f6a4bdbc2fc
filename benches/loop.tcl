proc fail {message} {
    puts stderr "loop: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] small_signal.tcl]

set codes {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
set points_per_decade 50
set start 1e3
set stop 20e9

# TIAN'S LOOP GAIN
# Vprobe sits between nc (the follower's side) and nc_c1 (the C1 side), + on nc_c1, and Iinj
# drives nc_c1 from ground. With Vx and Ix the probe's voltage on nc_c1 and its current i(vprobe)
# under voltage injection, and Vy and Iy the same under current injection,
#   T = K / (1 - K), K = 2 (Ix Vy - Vx Iy) + Vx + Iy,
# the return ratio of a negative-feedback loop: a closed loop goes as 1 / (1 + T). This loop
# feeds back positively, so its T is near a negative real number in band; the row holds |T|.
proc multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc loop_gain {vx ix vy iy} {
    lassign [multiply $ix $vy] p_re p_im
    lassign [multiply $vx $iy] q_re q_im
    set k [list [expr {2 * ($p_re - $q_re) + [lindex $vx 0] + [lindex $iy 0]}] \
        [expr {2 * ($p_im - $q_im) + [lindex $vx 1] + [lindex $iy 1]}]]
    return [divide $k [list [expr {1 - [lindex $k 0]}] [expr {-[lindex $k 1]}]]]
}

# READING
# loop.data holds one block per code and injection (0 voltage, 1 current), each row the
# frequency, v(nc_c1), i(vprobe), the code and the injection, complex values as two columns.
proc read_data {path} {
    global codes
    set text [read_text $path "ngspice data"]
    set runs [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "[file tail $path] line $number"
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [lindex $words 0] eq "frequency"} {
            continue
        }
        if {[llength $words] != 9} {
            fail "$where: [llength $words] columns where 9 are expected"
        }
        set values {}
        foreach word $words {
            lappend values [output_number $word $where]
        }
        lassign $values frequency v_re v_im i_re i_im code code_im injection injection_im
        if {$code != round($code) || int($code) ni $codes || $code_im != 0} {
            fail "$where: '[lindex $words 5]' is not a gain code from 1 to 15"
        }
        if {$injection ni {0 1 0.0 1.0} || $injection_im != 0} {
            fail "$where: '[lindex $words 7]' is no injection (0 or 1)"
        }
        set key [list [expr {int($code)}] [expr {int($injection)}]]
        dict lappend runs $key [list $frequency [list $v_re $v_im] [list $i_re $i_im]]
    }
    foreach code $codes {
        foreach injection {0 1} kind {voltage current} {
            if {![dict exists $runs [list $code $injection]]} {
                fail "[file tail $path] has no $kind-injection run for code $code"
            }
        }
        set voltage [dict get $runs [list $code 0]]
        set current [dict get $runs [list $code 1]]
        if {[llength $voltage] != [llength $current]} {
            fail "code $code: the voltage-injection run has [llength $voltage] points and the current-injection run [llength $current]"
        }
        set previous 0
        foreach first $voltage second $current {
            set frequency [lindex $first 0]
            if {abs([lindex $second 0] / $frequency - 1) > 1e-6 || $frequency <= $previous} {
                fail "code $code: the two runs do not share one rising frequency sweep at [format %.6g $frequency] Hz"
            }
            set previous $frequency
        }
    }
    return $runs
}

# |T| at every point, and the largest over frequency and over the codes.
proc figures {runs folder} {
    global codes
    set rows [list "# code frequency_hz t_re t_im t_mag"]
    set summary [list "# code t_max frequency_hz"]
    set largest {}
    foreach code $codes {
        set code_largest {}
        foreach first [dict get $runs [list $code 0]] second [dict get $runs [list $code 1]] {
            lassign $first frequency vx ix
            lassign $second - vy iy
            if {[catch {loop_gain $vx $ix $vy $iy} t]} {
                fail "code $code: no loop gain at [format %.6g $frequency] Hz, where K is 1"
            }
            lassign $t t_re t_im
            set t_mag [expr {hypot($t_re, $t_im)}]
            lappend rows [format "%d %.6e %.6e %.6e %.6e" $code $frequency $t_re $t_im $t_mag]
            if {$code_largest eq "" || $t_mag > [lindex $code_largest 0]} {
                set code_largest [list $t_mag $frequency]
            }
        }
        lassign $code_largest t_mag frequency
        lappend summary [format "%d %.6g %.6g" $code $t_mag $frequency]
        puts "loop: code $code |T| [format %.6g $t_mag] at [format %.6g [expr {$frequency / 1e6}]] MHz"
        if {$largest eq "" || $t_mag > [lindex $largest 0]} {
            set largest [list $t_mag $code $frequency]
        }
    }
    write_text [file join $folder loop_t.txt] "[join $rows \n]\n"
    write_text [file join $folder loop_codes.txt] "[join $summary \n]\n"
    return $largest
}

# SIMULATION
set prepared [small_signal::prepare loop -split 1]
set folder [dict get $prepared folder]
set data [file join $folder loop.data]
file delete $data

set deck [list "FIRN loop: Tian's loop gain of fe_core at the C1 terminal of nc, every gain code" \
    [small_signal::frame $prepared fe_core] "" "* PROBE" ".param injection=0" \
    "Vprobe nc_c1 nc DC 0 AC {injection == 0 ? 1 : 0}" "Iinj 0 nc_c1 DC 0 AC {injection}" "" \
    ".control" "set wr_singlescale" "set wr_vecnames" "set appendwrite" "foreach code $codes" \
    "  alterparam code = \$code" "  foreach injection 0 1" "    alterparam injection = \$injection" \
    "    reset" "    ac dec $points_per_decade $start $stop" \
    "    let code_mark = 0 * frequency + \$code" "    let injection_mark = 0 * frequency + \$injection" \
    "    wrdata loop.data v(nc_c1) i(vprobe) code_mark injection_mark" "    destroy all" "  end" "end" \
    ".endc" "" ".end"]
write_text [file join $folder loop.sp] "[join $deck \n]\n"
small_signal::simulate $prepared loop.sp
if {![file isfile $data]} {
    fail "ngspice wrote no loop.data; see [file join $folder ngspice.out]"
}

lassign [figures [read_data $data] $folder] t_max code frequency
puts "loop_gain_max = [format %.6g $t_max]"
puts "loop_gain_code = $code"
puts "loop_gain_freq_mhz = [format %.6g [expr {$frequency / 1e6}]]"
