proc fail {message} {
    puts stderr "cint_hand: $message"
    exit 1
}

set here [file dirname [file normalize [info script]]]
source [file join $here .. layout lib script.tcl]

if {[llength $argv] < 1 || [llength $argv] > 2} {
    fail "usage: tclsh benches/cint_hand.tcl RUN_FOLDER ?FE_CORE_SCHEMATIC?"
}
set rundir [file normalize [lindex $argv 0]]
set schematic [file normalize [expr {[llength $argv] == 2 ? [lindex $argv 1] : [file join $here .. schematic fe_core.spice]}]]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set osdi_dir [file join $pdk_root ihp-sg13g2 libs.tech ngspice osdi]

# TOOLS
if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on PATH"
}
foreach model {psp103.osdi psp103_nqs.osdi r3_cmc.osdi} {
    if {![file isfile [file join $osdi_dir $model]]} {
        fail "kit file [file join $osdi_dir $model] is missing"
    }
}

# DIVIDER COPY
# The divider is measured alone with its mid switch, whose capacitance adds to C2.
set divider_nets {nc mid in vss rst rst_b vdd}
set text [read_text $schematic "fe_core schematic"]
set lines [split $text \n]
set divider {}
foreach name {XDIV XMID} {
    set found [lsearch -all -regexp $lines "(?i)^$name\\s"]
    if {[llength $found] == 0} {
        fail "$schematic has no $name"
    }
    if {[llength $found] > 1} {
        fail "$name appears twice in $schematic"
    }
    set index [lindex $found 0]
    set line [lindex $lines $index]
    if {[string match +* [string trim [lindex $lines [expr {$index + 1}]]]]} {
        fail "$name continues on the next line, which the divider copy does not read"
    }
    set nets {}
    foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend nets $word
    }
    set cell [lindex $nets end]
    set nets [lrange $nets 0 end-1]
    if {$name eq "XDIV" && ($cell ne "cap_divider" || $nets ne {nc mid in vss})} {
        fail "XDIV is '[printable $line]', not a cap_divider on nc, mid, in and vss"
    }
    foreach net $nets {
        if {$net ni $divider_nets} {
            fail "$name reaches net $net, which the divider copy does not have"
        }
    }
    lappend divider $line
}

# SWITCH SUBSTITUTION
# benches/small_signal.tcl keeps every switch that is open during integration, held open by rst,
# and puts 1 H across its channel to hold the reset bias. Replacing the switches instead drops
# their capacitance, several fF on g1 and mid, and C_int,eff at code 15 came out 29 to 43 % low.
source [file join $here small_signal.tcl]
set libraries {}
set cells {}
foreach path [lsort [glob -directory [file dirname $schematic] *.spice]] {
    if {[file tail $path] ne "fe_core.spice"} {
        lappend libraries [read_text $path "primitive schematic"]
        lappend cells ".include $path"
    }
}
set substituted [small_signal::substitute $text -library $libraries -where $schematic]

# RUN FOLDER
if {[file exists $rundir] && [llength [glob -nocomplain -directory $rundir *]] > 0} {
    fail "run folder $rundir is not empty"
}
file mkdir $rundir
lappend cells ".include fe_core_switched.spice" "" ".subckt divider_as_drawn $divider_nets" {*}$divider ".ends"
write_text [file join $rundir cells.spice] "[join $cells \n]\n"
write_text [file join $rundir fe_core_switched.spice] [dict get $substituted text]
set init "set num_threads=1\n"
foreach model {psp103.osdi psp103_nqs.osdi r3_cmc.osdi} {
    append init "osdi '[file join $osdi_dir $model]'\n"
}
write_text [file join $rundir .spiceinit] $init
file copy [file join $here cint_hand.sp] [file join $rundir deck.sp]

# SIMULATION
set env(PDK_ROOT) $pdk_root
cd $rundir
if {[catch {exec ngspice -b deck.sp >& ngspice.out < /dev/null}]} {
    fail "ngspice failed; see [file join $rundir ngspice.out]"
}
set output [read_text ngspice.out "ngspice output"]
foreach line [split $output \n] {
    if {[regexp -nocase {error|singular|too small|not found|cannot|could not|no such|failed} $line]} {
        fail "ngspice reported '[printable [string trim $line]]'; see [file join $rundir ngspice.out]"
    }
}

# READING
set figures [dict create]
foreach line [split $output \n] {
    if {[regexp {^hand: code (0|15) c_in_ff (\S+) a0 (\S+) (\S+) a1 (\S+) (\S+)$} $line -> code c_in a0 a0_deg a1 a1_deg]} {
        foreach quantity {c_in a0 a0_deg a1 a1_deg} {
            dict set figures $quantity$code [output_number [set $quantity] "code $code $quantity"]
        }
    } elseif {[regexp {^hand: divider c1_ff (\S+) c_mid_ff (\S+)$} $line -> c1 c_mid]} {
        dict set figures c1 [output_number $c1 "divider C1"]
        dict set figures c_mid [output_number $c_mid "divider mid"]
    } elseif {[string match hand:* $line]} {
        fail "cannot read '[printable $line]'"
    }
}
foreach quantity {c_in0 a00 a10 c_in15 a015 a115 c1 c_mid} {
    if {![dict exists $figures $quantity]} {
        fail "ngspice printed no $quantity; see [file join $rundir ngspice.out]"
    }
}

# EQUATIONS (2) AND (5)
# C_in0 holds the divider's shunt, which C_M subtracts again, so it is taken out first.
dict with figures {
    set c2 [expr {$c_mid - 2 * $c1}]
    set c_eq [expr {$c1 * $c1 / (2 * $c1 + $c2)}]
    set c_sh [expr {$c1 * ($c1 + $c2) / (2 * $c1 + $c2)}]
    set c_m [expr {$c_eq * $a015 * $a115 - $c_sh}]
    set c_int_eff [expr {($c_in0 - $c_sh - $c_m) / $a015}]
    set c_int_eff_shunt_kept [expr {($c_in0 - $c_m) / $a015}]
    set c_int_eff_direct [expr {$c_in15 / $a015}]
}

set table {
    {"C1" c1 fF} {"C2 with the mid switch held open" c2 fF} {"C_eq" c_eq fF} {"C_sh" c_sh fF}
    {"C_in at code 0" c_in0 fF} {"C_in at code 15" c_in15 fF}
    {"|A0| at code 15" a015 ""} {"phase of A0 at code 15" a0_deg15 deg}
    {"A1 at code 15" a115 ""} {"phase of A1 at code 15" a1_deg15 deg} {"A1 at code 0" a10 ""}
    {"C_M at code 15, equation (5)" c_m fF}
    {"C_int,eff, equation (2)" c_int_eff fF}
    {"C_int,eff with C_sh left in C_in0" c_int_eff_shunt_kept fF}
    {"C_int,eff as C_in at code 15 over |A0|" c_int_eff_direct fF}
}
foreach row $table {
    lassign $row label name unit
    set number [expr {[info exists $name] ? [set $name] : [dict get $figures $name]}]
    puts [format "%-40s %10.4f %s" $label $number $unit]
}
puts "c_int_eff_hand_ff = [format %.6g $c_int_eff]"
