proc fail {message} {
    puts stderr "cm: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] small_signal.tcl]

set frequency 25e6
set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

# DIVIDER
# C1 on each side and C2 are the MIM capacitors on mid with every capacitor element on mid beside
# them (an extraction's parasitics): to nc or in it adds to that side's C1, to any other net to
# C2. Every other device on mid, such as the mid switch and its dummies, adds to C2 and is
# measured in the deck as a copy of its own.
proc divider {leaves held ports} {
    set groups [dict create c1_nc {} c1_in {} c2 {}]
    set extra [dict create c1_nc 0.0 c1_in 0.0 c2 0.0]
    set devices {}
    foreach leaf $leaves {
        if {"mid" ni [dict get $leaf nets]} {
            continue
        }
        set capacitor [small_signal::mim $leaf]
        if {!$capacitor && [dict get $leaf letter] ne "c"} {
            set device [mid_device $leaf $held $ports]
            if {$device ne ""} {
                lappend devices $device
            }
            continue
        }
        set nets [lrange [dict get $leaf nets] 0 1]
        set mid [lsearch -exact $nets mid]
        if {$mid < 0} {
            continue
        }
        set other [lindex $nets [expr {1 - $mid}]]
        if {$other eq "mid"} {
            continue
        }
        set group [expr {$other eq "nc" ? "c1_nc" : ($other eq "in" ? "c1_in" : "c2")}]
        if {$capacitor} {
            set size {}
            foreach key {w l} {
                if {![dict exists $leaf values $key]} {
                    fail "[dict get $leaf path] has no value for $key"
                }
                lappend size $key [dict get $leaf values $key]
            }
            lappend size m [expr {[dict exists $leaf values m] ? [dict get $leaf values m] : 1}]
            dict lappend groups $group [list [dict get $leaf model] $size]
        } else {
            if {[dict get $leaf value] eq ""} {
                fail "cannot read the value of capacitor [dict get $leaf path]"
            }
            dict set extra $group [expr {[dict get $extra $group] + [dict get $leaf value] * 1e15}]
        }
    }
    foreach group {c1_nc c1_in c2} {
        if {[llength [dict get $groups $group]] == 0} {
            fail "the netlist has no MIM capacitor for [dict get {c1_nc {C1 between nc and mid} c1_in {C1 between in and mid} c2 {C2 from mid}} $group]"
        }
    }
    return [list $groups $extra $devices]
}

# A device on mid other than a capacitor, as {path letter model nets parameters} with its
# other terminals on bench nets, or "" for an inductor of the substitution. Its copy can
# only stand apart from the core when every other terminal is on a supply or phase held by a
# source, so any other net stops the bench.
proc mid_device {leaf held ports} {
    set path [dict get $leaf path]
    set letter [dict get $leaf letter]
    set model [dict get $leaf model]
    if {$letter eq "l" && $path in $held} {
        return ""
    }
    if {$letter ni {x m} || $model in $small_signal::passives} {
        fail "$path on mid is no capacitor or transistor, so the bench cannot measure its capacitance"
    }
    set nets {}
    foreach net [dict get $leaf nets] {
        if {$net eq "mid"} {
            lappend nets mid
        } elseif {$net in {vss 0}} {
            lappend nets 0
        } elseif {$net in {vdd rst rst_b} && $net in $ports} {
            lappend nets $net
        } elseif {[small_signal::inside $net]} {
            fail "$path on mid reaches net [lindex [split $net /] end] inside [lindex [split $net /] 0],\
                which the bench cannot drive, so its capacitance cannot be measured apart from the core"
        } else {
            fail "$path on mid reaches $net, which is not a supply or phase of the bench,\
                so its capacitance cannot be measured apart from the core"
        }
    }
    set parameters {}
    foreach key [dict keys [dict get $leaf params]] {
        if {![dict exists $leaf values $key]} {
            fail "cannot evaluate parameter $key of $path"
        }
        lappend parameters "$key=[dict get $leaf values $key]"
    }
    return [list $path $letter $model $nets $parameters]
}

# Figures from the deck's echoed lines: input capacitance and A0, A1 per code, the MIM
# capacitance of each divider group and the capacitance of each device copy on mid.
proc read_output {output devices} {
    global codes
    set measured [dict create]
    set number 0
    foreach line [split $output \n] {
        incr number
        set where "ngspice output line $number"
        if {![regexp {^cm: (.*)$} [string trimright $line] -> body]} {
            continue
        }
        set words [regexp -all -inline {\S+} $body]
        if {[lindex $words 0] eq "code" && [llength $words] == 10 && [lindex $words 2] eq "c_in_ff"
                && [lindex $words 4] eq "a0" && [lindex $words 7] eq "a1"} {
            set code [lindex $words 1]
            if {$code ni $codes} {
                fail "$where: '[printable $code]' is not a gain code from 0 to 15"
            }
            if {[dict exists $measured code $code]} {
                fail "$where: code $code appears twice"
            }
            set values {}
            foreach index {3 5 6 8 9} {
                lappend values [output_number [lindex $words $index] $where]
            }
            dict set measured code $code $values
        } elseif {[lindex $words 0] eq "mim" && [llength $words] == 3 && [lindex $words 1] in {c1_nc c1_in c2}} {
            set group [lindex $words 1]
            if {[dict exists $measured mim $group]} {
                fail "$where: a second $group line"
            }
            dict set measured mim $group [output_number [lindex $words 2] $where]
        } elseif {[lindex $words 0] eq "device" && [llength $words] == 3} {
            set index [lindex $words 1]
            if {![regexp {^[1-9][0-9]*$} $index] || $index > [llength $devices]} {
                fail "$where: '[printable $index]' is not one of the [llength $devices] devices on mid"
            }
            if {[dict exists $measured device $index]} {
                fail "$where: device $index appears twice"
            }
            dict set measured device $index [output_number [lindex $words 2] $where]
        } else {
            fail "$where: cannot read '[printable $line]'"
        }
    }
    set missing {}
    foreach code $codes {
        if {![dict exists $measured code $code]} {
            lappend missing $code
        }
    }
    if {[llength $missing] > 0} {
        fail "ngspice printed no input capacitance for code [join $missing {, }]"
    }
    foreach group {c1_nc c1_in c2} {
        if {![dict exists $measured mim $group]} {
            fail "ngspice printed no $group capacitance"
        }
    }
    set index 0
    foreach device $devices {
        if {![dict exists $measured device [incr index]]} {
            fail "ngspice printed no capacitance for device $index on mid, [lindex $device 0]"
        }
    }
    return $measured
}

proc magnitude {re im} {
    return [expr {hypot($re, $im)}]
}

proc degrees {re im} {
    return [expr {atan2($im, $re) * 180 / acos(-1)}]
}

# SIMULATION
set prepared [small_signal::prepare cm]
set leaves [small_signal::flatten [dict get $prepared definition] fe_core]
set held {}
foreach inductor [dict get $prepared substitution inductors] {
    lappend held [lindex $inductor 0]
}
lassign [divider $leaves $held [dict get $prepared definition cells fe_core ports]] groups extra devices

set deck [list "FIRN cm: input capacitance of fe_core at 25 MHz at every gain code" \
    [small_signal::frame $prepared fe_core] "" \
    "* in is driven through 1 nF, so Re(1/v(in) - 1) times 1 nF is its capacitance." \
    "Vdrive drive 0 DC 0 AC 1" "Cdrive drive in 1n" "" "* DIVIDER CAPACITORS ALONE"]
set count 0
dict for {group capacitors} $groups {
    lappend deck "Vmim_$group mim_$group 0 DC 0 AC 1"
    foreach capacitor $capacitors {
        lassign $capacitor model size
        set parameters {}
        foreach {key value} $size {
            lappend parameters "$key=$value"
        }
        lappend deck "Xmim[incr count] mim_$group 0 $model [join $parameters " "]"
    }
}
lappend deck "" "* DEVICES ON MID ALONE" "* Each copy has its mid terminals on a probe at mid's DC level (0 V, cleared to vss during rst)."
set index 0
foreach device $devices {
    lassign $device path letter model nets parameters
    incr index
    set probe mid_device$index
    lappend deck "Vmid_device$index $probe 0 DC 0 AC 1" \
        "[string toupper $letter]mid_device$index [lmap net $nets {expr {$net eq "mid" ? $probe : $net}}] $model [join $parameters " "]"
}
lappend deck "" ".control" "let omega = 2 * pi * $frequency" "foreach code $codes" \
    "  alterparam code = \$code" "  reset" "  ac lin 1 $frequency $frequency" \
    "  let c_in_ff = 1e-9 * (real(v(in)) / mag(v(in))^2 - 1) * 1e15" \
    "  let a0 = v(tia) / v(in)" "  let a1 = v(nc) / v(tia)" \
    "  let a0_re = real(a0)" "  let a0_im = imag(a0)" "  let a1_re = real(a1)" "  let a1_im = imag(a1)" \
    "  echo \"cm: code \$code c_in_ff \$&c_in_ff a0 \$&a0_re \$&a0_im a1 \$&a1_re \$&a1_im\"" \
    "  if \$code = 0"
foreach group [dict keys $groups] {
    lappend deck "    let c_$group = mag(i(vmim_$group)) / omega * 1e15" "    echo \"cm: mim $group \$&c_$group\""
}
# The copies are read by their imaginary part alone, so an off switch's leakage is not counted.
for {set index 1} {$index <= [llength $devices]} {incr index} {
    lappend deck "    let c_device$index = -imag(i(vmid_device$index)) / omega * 1e15" \
        "    echo \"cm: device $index \$&c_device$index\""
}
lappend deck "  end" "  destroy all" "end" ".endc" "" ".end"
write_text [file join [dict get $prepared folder] cm.sp] "[join $deck \n]\n"
set measured [read_output [small_signal::simulate $prepared cm.sp] $devices]

# C_M PER CODE
# The change of input capacitance from code 0 is C_eq A0 A1; less the shunt C_sh it is |C_M|,
# equation (5) of the paper.
foreach group {c1_nc c1_in c2} {
    set $group [expr {[dict get $measured mim $group] + [dict get $extra $group]}]
}
set on_mid 0.0
set listed {}
set index 0
foreach device $devices {
    set capacitance [dict get $measured device [incr index]]
    set on_mid [expr {$on_mid + $capacitance}]
    lappend listed "[lindex $device 0] [format %.6g $capacitance] fF"
}
set c2 [expr {$c2 + $on_mid}]
set c_sh [expr {$c1_in * ($c1_nc + $c2) / ($c1_nc + $c1_in + $c2)}]
set c_eq [expr {$c1_nc * $c1_in / ($c1_nc + $c1_in + $c2)}]
set c_in0 [lindex [dict get $measured code 0] 0]
set table [list "# code c_in_ff change_ff c_m_ff c_sh_ff a0_mag a0_deg a1_mag a1_deg" \
    "# C1 [format %.6g $c1_nc] fF at nc, [format %.6g $c1_in] fF at in, C2 [format %.6g $c2] fF, C_eq [format %.6g $c_eq] fF" \
    "# C2 parts: MIM [format %.6g [dict get $measured mim c2]] fF, capacitor elements [format %.6g [dict get $extra c2]] fF, devices [format %.6g $on_mid] fF" \
    "# devices on mid: [expr {[llength $listed] ? [join $listed {, }] : {none}}]"]
foreach code $codes {
    lassign [dict get $measured code $code] c_in a0_re a0_im a1_re a1_im
    set change [expr {$c_in0 - $c_in}]
    set c_m [expr {$code == 0 ? 0.0 : $change - $c_sh}]
    dict set measured c_m $code $c_m
    lappend table [format "%d %.6g %.6g %.6g %.6g %.6g %.6g %.6g %.6g" $code $c_in $change $c_m $c_sh \
        [magnitude $a0_re $a0_im] [degrees $a0_re $a0_im] [magnitude $a1_re $a1_im] [degrees $a1_re $a1_im]]
    if {$code > 0} {
        puts "cm: code $code |C_M| [format %.6g $c_m] fF"
    }
}
write_text [file join [dict get $prepared folder] cm_codes.txt] "[join $table \n]\n"

puts "cm: C2 [format %.6g $c2] fF with [format %.6g $on_mid] fF of devices on mid, C_sh [format %.6g $c_sh] fF, C_eq [format %.6g $c_eq] fF"
puts "c_m_lowest_ff = [format %.6g [dict get $measured c_m 1]]"
puts "c_m_highest_ff = [format %.6g [dict get $measured c_m 15]]"
