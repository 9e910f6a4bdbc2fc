# Switch substitution and deck frame of the small-signal benches. Each script defines its own fail.

source [file join [file dirname [file normalize [info script]]] .. layout lib script.tcl]
source [file join [file dirname [file normalize [info script]]] .. layout lib spice.tcl]

namespace eval small_signal {
    variable phases {rst restore clamp}
    variable passives {cap_cmim cap_rfcmim rppd rsil rhigh}
    variable mims {cap_cmim cap_rfcmim}
    variable node_counts {c 2 r 2 l 2 v 2 i 2 b 2 d 2 e 4 g 4 f 2 h 2 q 3 j 3 s 4 w 2 t 4}
    variable split_net nc
    variable split_side nc_c1
}

# READING

# Statements of a netlist as {first_line last_line text}, continuations joined, comments dropped.
proc small_signal::statements {text where} {
    set statements {}
    set index -1
    foreach line [split $text \n] {
        incr index
        regsub {\s\$\s.*$} $line "" line
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[string index $trimmed 0] eq "+"} {
            if {[llength $statements] == 0} {
                fail "$where line [expr {$index + 1}] continues no statement"
            }
            lset statements end 1 $index
            lset statements end 2 "[lindex $statements end 2] [string range $trimmed 1 end]"
            continue
        }
        lappend statements [list $index $index $trimmed]
    }
    return $statements
}

proc small_signal::words {text} {
    regsub -all {\s*=\s*} $text = text
    return [regexp -all -inline {\S+} $text]
}

proc small_signal::assignment {word where} {
    set at [string first = $word]
    set key [string tolower [string range $word 0 [expr {$at - 1}]]]
    set value [string range $word [expr {$at + 1}] end]
    if {$key eq "" || $value eq ""} {
        fail "$where: cannot read the parameter '[printable $word]'"
    }
    return [list $key $value]
}

proc small_signal::element {words where} {
    variable node_counts
    set name [lindex $words 0]
    set letter [string tolower [string index $name 0]]
    set positional {}
    set params [dict create]
    foreach word [lrange $words 1 end] {
        if {$letter in {x m c r l} && [string first = $word] > 0} {
            dict set params {*}[assignment $word "$where, $name"]
        } elseif {[dict size $params] > 0} {
            fail "$where: '[printable $word]' follows the parameters of $name"
        } else {
            lappend positional $word
        }
    }
    set model ""
    set value ""
    switch -- $letter {
        x {
            if {[llength $positional] < 2} {
                fail "$where: $name names no nets and subcircuit"
            }
            set model [string tolower [lindex $positional end]]
            set nets [lrange $positional 0 end-1]
        }
        m {
            if {[llength $positional] < 5} {
                fail "$where: $name is not a MOS line of four nets and a model"
            }
            set model [string tolower [lindex $positional 4]]
            set nets [lrange $positional 0 3]
        }
        default {
            if {![dict exists $node_counts $letter]} {
                fail "$where: cannot read the element '[printable $name]'"
            }
            set count [dict get $node_counts $letter]
            if {[llength $positional] < $count} {
                fail "$where: $name has fewer than $count nets"
            }
            set nets [lrange $positional 0 [expr {$count - 1}]]
            set value [lindex $positional $count]
            if {$value eq "" && [dict exists $params $letter]} {
                set value [dict get $params $letter]
            }
        }
    }
    return [dict create name $name letter $letter nets [string tolower $nets] model $model \
        params $params value $value words $words]
}

# Subcircuits by lower-case name: ports, defaults, elements, and the lines of .subckt and .ends.
proc small_signal::read_netlist {text where} {
    set cells [dict create]
    set globals [dict create]
    set cell ""
    foreach statement [statements $text $where] {
        lassign $statement first last body
        set words [words $body]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$cell ne ""} {
                fail "$where: subcircuit [lindex $words 1] starts inside $cell"
            }
            set cell [string tolower [lindex $words 1]]
            if {$cell eq ""} {
                fail "$where: a .subckt line has no name"
            }
            if {[dict exists $cells $cell]} {
                fail "$where: subcircuit $cell is defined twice"
            }
            set ports {}
            set defaults [dict create]
            foreach word [lrange $words 2 end] {
                if {[string first = $word] > 0} {
                    dict set defaults {*}[assignment $word "$where, .subckt $cell"]
                } elseif {[string tolower $word] eq "params:"} {
                    continue
                } elseif {[dict size $defaults] > 0} {
                    fail "$where: port $word of $cell follows its parameters"
                } else {
                    lappend ports [string tolower $word]
                }
            }
            dict set cells $cell [dict create ports $ports defaults $defaults elements {} \
                header [list $first $last] ends {}]
        } elseif {$keyword eq ".ends"} {
            if {$cell eq ""} {
                fail "$where: .ends outside a subcircuit"
            }
            dict set cells $cell ends $first
            set cell ""
        } elseif {$keyword eq ".param"} {
            foreach word [lrange $words 1 end] {
                lassign [assignment $word "$where, .param"] key value
                if {$cell eq ""} {
                    dict set globals $key $value
                } else {
                    dict set cells $cell defaults $key $value
                }
            }
        } elseif {[string index $keyword 0] eq "." || $cell eq ""} {
            continue
        } else {
            set element [element $words $where]
            dict set element lines [list $first $last]
            set elements [dict get $cells $cell elements]
            lappend elements $element
            dict set cells $cell elements $elements
        }
    }
    if {$cell ne ""} {
        fail "$where: subcircuit $cell has no .ends"
    }
    return [dict create cells $cells globals $globals]
}

# PARAMETERS

# Value of a parameter word in a scope of evaluated parameters; an error when it has none. A
# word that is no number and no name is read as an expression by layout/lib/spice.tcl, whether
# braced, quoted or bare.
proc small_signal::evaluate {word scope} {
    set plain [spice::number $word]
    if {$plain ne ""} {
        return $plain
    }
    if {[regexp {^\{(.*)\}$} $word -> body] || [regexp {^'(.*)'$} $word -> body]} {
        set word $body
    } elseif {[dict exists $scope [string tolower $word]]} {
        return [dict get $scope [string tolower $word]]
    }
    return [spice::evaluate "{$word}" $scope]
}

proc small_signal::scope {defaults overrides outer} {
    set scope $outer
    foreach {key word} $defaults {
        if {![catch {evaluate $word $scope} value]} {
            dict set scope $key $value
        }
    }
    foreach {key word} $overrides {
        if {![catch {evaluate $word $outer} value]} {
            dict set scope $key $value
        } elseif {[dict exists $scope $key]} {
            dict unset scope $key
        }
    }
    return $scope
}

# HIERARCHY

# Every leaf element below a cell, with its nets as seen in the cell. A net that lives only
# inside an instance is named PATH/NET.
proc small_signal::flatten {netlist cell} {
    set cells [dict get $netlist cells]
    if {![dict exists $cells $cell]} {
        fail "the netlist holds no subcircuit $cell"
    }
    set scope [scope [dict get $cells $cell defaults] {} [scope [dict get $netlist globals] {} {}]]
    set leaves {}
    walk $cells $cell {} $scope "" "" 0 leaves
    return $leaves
}

proc small_signal::walk {cells cell map scope path top depth leaves_name} {
    upvar $leaves_name leaves
    if {$depth > 20} {
        fail "subcircuit $cell is nested more than 20 deep, or calls itself"
    }
    foreach element [dict get $cells $cell elements] {
        set name [dict get $element name]
        set here [expr {$path eq "" ? $name : "$path.$name"}]
        set outer [expr {$top eq "" ? $name : $top}]
        set nets {}
        foreach net [dict get $element nets] {
            if {$depth == 0 || $net eq "0"} {
                lappend nets $net
            } elseif {[dict exists $map $net]} {
                lappend nets [dict get $map $net]
            } else {
                lappend nets "$path/$net"
            }
        }
        set model [dict get $element model]
        if {[dict get $element letter] eq "x" && [dict exists $cells $model]} {
            set ports [dict get $cells $model ports]
            if {[llength $ports] != [llength $nets]} {
                fail "$here connects [llength $nets] nets to $model, which has [llength $ports] ports"
            }
            set inner {}
            foreach port $ports net $nets {
                dict set inner $port $net
            }
            set inner_scope [scope [dict get $cells $model defaults] [dict get $element params] $scope]
            walk $cells $model $inner $inner_scope $here $outer [expr {$depth + 1}] leaves
            continue
        }
        set values [dict create]
        foreach {key word} [dict get $element params] {
            if {![catch {evaluate $word $scope} value]} {
                dict set values $key $value
            }
        }
        set value ""
        if {[dict get $element value] ne ""} {
            catch {evaluate [dict get $element value] $scope} value
            if {![string is double -strict $value]} {
                set value ""
            }
        }
        lappend leaves [dict create path $here top $outer letter [dict get $element letter] model $model \
            nets $nets params [dict get $element params] values $values value $value]
    }
}

proc small_signal::polarity {leaf} {
    set model [dict get $leaf model]
    if {[dict get $leaf letter] ni {x m} || [llength [dict get $leaf nets]] < 3} {
        return ""
    }
    if {[regexp {nmos|nfet} $model]} {
        return n
    }
    if {[regexp {pmos|pfet} $model]} {
        return p
    }
    return ""
}

proc small_signal::inside {net} {
    return [expr {[string first / $net] >= 0}]
}

proc small_signal::mim {leaf} {
    variable mims
    return [expr {[dict get $leaf letter] eq "x" && [dict get $leaf model] in $mims}]
}

# SUBSTITUTION

# Channels of the switches open during integration: an NMOS gated by a phase or a PMOS gated by
# its complement. Dummies (drain on source) have no channel. Any other device on a phase net
# whose part it cannot tell stops the substitution.
proc small_signal::open_switches {leaves cell} {
    variable phases
    variable passives
    set phase_nets {}
    foreach phase $phases {
        lappend phase_nets $phase ${phase}_b
    }
    set channels {}
    foreach leaf $leaves {
        set path [dict get $leaf path]
        set top [dict get $leaf top]
        set nets [dict get $leaf nets]
        set type [polarity $leaf]
        set on_phase {}
        foreach net $nets {
            if {$net in $phase_nets} {
                lappend on_phase $net
            }
        }
        if {[llength $on_phase] == 0} {
            continue
        }
        if {$type eq ""} {
            set letter [dict get $leaf letter]
            if {$letter in {c r l} || ($letter eq "x" && [dict get $leaf model] in $passives)} {
                continue
            }
            if {$letter eq "x"} {
                fail "$path is a '[printable [dict get $leaf model]]', whose channel terminals are not known"
            }
            fail "$path is a [string toupper $letter] element on [lindex $on_phase 0], which is no switch the substitution knows"
        }
        lassign $nets drain gate source
        if {$gate ni $phase_nets || $drain eq $source} {
            continue
        }
        set phase [regsub {_b$} $gate ""]
        set complement [expr {$gate ne $phase}]
        set device [expr {$type eq "n" ? "an NMOS" : "a PMOS"}]
        if {($type eq "n") == $complement} {
            fail "$top is on $phase or ${phase}_b but is not one of the switches open during integration:\
                $path, $device gated by $gate, conducts while $phase is low"
        }
        foreach net [list $drain $source] {
            if {[inside $net]} {
                fail "$path switches net [lindex [split $net /] end] inside [lindex [split $net /] 0],\
                    which $cell cannot reach, so no inductor can hold it"
            }
        }
        lappend channels [list $top $path $drain $source]
    }
    return $channels
}

# The elements of the cell that carry the C1 terminal on nc, as {index position} of the net
# to move, and the far plates of those capacitors.
proc small_signal::split_points {netlist leaves cell} {
    variable split_net
    set cells [dict get $netlist cells]
    set elements [dict get $cells $cell elements]
    set by_top [dict create]
    foreach leaf $leaves {
        dict lappend by_top [dict get $leaf top] $leaf
    }
    set points {}
    set far {}
    set index -1
    foreach element $elements {
        incr index
        set name [dict get $element name]
        set nets [dict get $element nets]
        set positions [lsearch -all -exact $nets $split_net]
        if {[llength $positions] == 0 || ![dict exists $by_top $name]} {
            continue
        }
        set own [dict get $by_top $name]
        set capacitors {}
        set others {}
        foreach leaf $own {
            if {$split_net ni [dict get $leaf nets]} {
                continue
            }
            if {[mim $leaf]} {
                lappend capacitors $leaf
            } else {
                lappend others [dict get $leaf path]
            }
        }
        if {[llength $capacitors] == 0} {
            continue
        }
        if {[llength $others] > 0} {
            fail "$name reaches $split_net through [lindex $others 0] as well as its MIM capacitor,\
                so $split_net cannot be split at the C1 terminal"
        }
        if {[llength $positions] != 1} {
            fail "$name has more than one terminal on $split_net"
        }
        lappend points [list $index [lindex $positions 0]]
        foreach leaf $capacitors {
            foreach net [dict get $leaf nets] {
                if {$net ne $split_net && $net ni $far} {
                    lappend far $net
                }
            }
        }
    }
    if {[llength $points] == 0} {
        fail "$cell has no MIM capacitor on $split_net to split"
    }
    foreach net $far {
        if {[inside $net]} {
            fail "the C1 capacitor on $split_net ends on net [lindex [split $net /] end] inside\
                [lindex [split $net /] 0], which $cell cannot reach"
        }
    }

    # parasitic capacitors in parallel with C1
    set index -1
    foreach element $elements {
        incr index
        set nets [dict get $element nets]
        if {[dict get $element letter] ne "c"} {
            continue
        }
        set position [lsearch -exact $nets $split_net]
        set other [lindex $nets [expr {1 - $position}]]
        if {$position >= 0 && $other in $far} {
            lappend points [list $index $position]
        }
    }
    return $points
}

# Copy of TEXT in which CELL has an inductor across each open switch's channel, and with
# -split the C1 side of nc on a new last port nc_c1. LIBRARY texts only define subcircuits.
# Returns a dict: text, inductors ({name net net devices} each) and split (element names).
proc small_signal::substitute {text args} {
    variable split_net
    variable split_side
    set options [dict create -cell fe_core -inductance 1 -split 0 -library {} -where netlist]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            fail "substitute has no option $key"
        }
        dict set options $key $value
    }
    set cell [string tolower [dict get $options -cell]]
    set where [dict get $options -where]
    set inductance [dict get $options -inductance]
    if {[spice::number $inductance] eq "" || [spice::number $inductance] <= 0} {
        fail "inductance '[printable $inductance]' is not a positive number"
    }
    if {[string trim $text] eq ""} {
        fail "$where is empty"
    }

    set netlist [read_netlist $text $where]
    if {![dict exists $netlist cells $cell]} {
        fail "$where holds no subcircuit $cell"
    }
    set combined $netlist
    foreach library [dict get $options -library] {
        set more [read_netlist $library "library of $where"]
        dict for {name definition} [dict get $more cells] {
            if {![dict exists $combined cells $name]} {
                dict set combined cells $name $definition
            }
        }
    }
    set leaves [flatten $combined $cell]
    set definition [dict get $netlist cells $cell]
    set elements [dict get $definition elements]
    set taken {}
    foreach element $elements {
        lappend taken [string tolower [dict get $element name]]
        foreach net [dict get $element nets] {
            lappend taken $net
        }
    }

    # one inductor for each channel, named after the instance that holds it
    set inductors {}
    set held {}
    foreach channel [open_switches $leaves $cell] {
        lassign $channel top path drain source
        set pair [lsort [list $drain $source]]
        set found [lsearch -exact -index 1 $held $pair]
        if {$found >= 0} {
            lset inductors $found 3 [concat [lindex $inductors $found 3] [list $path]]
            continue
        }
        set base L[regsub {^[Xx]} $top ""]
        set name $base
        for {set count 2} {[string tolower $name] in $taken} {incr count} {
            set name ${base}_$count
        }
        lappend taken [string tolower $name]
        lappend inductors [list $name $drain $source [list $path]]
        lappend held [list $name $pair]
    }

    # edits by physical line, applied from the end
    set lines [split $text \n]
    set edits {}
    set added {}
    foreach inductor $inductors {
        lassign $inductor name drain source
        lappend added "$name $drain $source $inductance"
    }
    set moved {}
    if {[dict get $options -split]} {
        if {$split_net ni [dict get $definition ports]} {
            fail "$cell has no port $split_net to split"
        }
        if {$split_side in $taken || $split_side in [dict get $definition ports]} {
            fail "$cell already has a net $split_side"
        }
        foreach point [split_points $netlist $leaves $cell] {
            lassign $point index position
            set element [lindex $elements $index]
            set words [dict get $element words]
            lset words [expr {$position + 1}] $split_side
            lappend edits [list {*}[dict get $element lines] [join $words " "]]
            lappend moved [dict get $element name]
        }
        set header [dict get $definition header]
        set joined ""
        foreach line [lrange $lines {*}$header] {
            set line [string trim $line]
            if {[string index $line 0] eq "*"} {
                continue
            }
            append joined " " [string trimleft $line +]
        }
        set words [words $joined]
        set at [llength $words]
        for {set index 2} {$index < [llength $words]} {incr index} {
            if {[string first = [lindex $words $index]] > 0 || [string tolower [lindex $words $index]] eq "params:"} {
                set at $index
                break
            }
        }
        lappend edits [list {*}$header [join [linsert $words $at $split_side] " "]]
    }
    set ends [dict get $definition ends]
    lappend edits [list $ends $ends [join [concat $added [list [lindex $lines $ends]]] \n]]
    foreach edit [lsort -integer -decreasing -index 0 $edits] {
        lassign $edit first last replacement
        set lines [lreplace $lines $first $last $replacement]
    }
    return [dict create text [join $lines \n] inductors $inductors split $moved]
}

# BENCH FRAME

proc small_signal::setting {name} {
    global env
    if {![info exists env($name)] || [string trim $env($name)] eq ""} {
        fail "$name is not set; run this bench through signoff"
    }
    return $env($name)
}

# The run folder with the substituted netlist and a .spiceinit of one thread.
proc small_signal::prepare {bench args} {
    global env
    set folder [setting SIGNOFF_DIR]
    set netlist [setting SIGNOFF_NETLIST]
    set header [setting SIGNOFF_HEADER]
    setting SIGNOFF_CPD
    if {![file isfile $header]} {
        fail "cannot read corner header $header"
    }
    if {![file isdirectory $folder]} {
        fail "run folder $folder does not exist"
    }
    # 1 GH puts every resonance of the inductors with the core's capacitances below 100 Hz, under
    # the loop's 1 kHz start. With 1 H the TIA's inductor, divided by 1 + |A0|, rang with C_in at
    # 1.7 MHz, where |T| read 220. signoff's --at inductance=H overrides it.
    set inductance 1e9
    if {[info exists env(SIGNOFF_INDUCTANCE)] && $env(SIGNOFF_INDUCTANCE) ne ""} {
        set inductance $env(SIGNOFF_INDUCTANCE)
    }
    set result [substitute [read_text $netlist "netlist"] -inductance $inductance -where $netlist {*}$args]
    write_text [file join $folder ${bench}_cells.spice] [dict get $result text]
    set held {}
    foreach inductor [dict get $result inductors] {
        lassign $inductor name drain source
        lappend held "$name $drain-$source"
    }
    puts "$bench: [format %g $inductance] H across [expr {[llength $held] ? [join $held {, }] : {no switch}}]"
    if {[llength [dict get $result split]] > 0} {
        puts "$bench: nc split from the C1 side at [join [dict get $result split] {, }]"
    }

    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set osdi [file join $pdk_root ihp-sg13g2 libs.tech ngspice osdi]
    set init "set num_threads=1\nset ng_nomodcheck\n"
    foreach model {psp103.osdi psp103_nqs.osdi r3_cmc.osdi} {
        if {![file isfile [file join $osdi $model]]} {
            fail "kit file [file join $osdi $model] is missing"
        }
        append init "osdi '[file join $osdi $model]'\n"
    }
    write_text [file join $folder .spiceinit] $init
    return [dict create folder $folder header $header netlist $netlist inductance $inductance \
        cells [file join $folder ${bench}_cells.spice] substitution $result \
        definition [read_netlist [dict get $result text] $netlist]]
}

# Supplies, phases held as during integration, the gain code and the core itself. Ports take
# the bench net of their name, vss ground.
proc small_signal::frame {prepared cell} {
    set known {in tia nc nc_c1 rst rst_b nc_en ibias vdd vss}
    for {set k 1} {$k <= 15} {incr k} {
        lappend known th$k
    }
    set ports [dict get $prepared definition cells $cell ports]
    set nets {}
    foreach port $ports {
        if {$port ni $known} {
            fail "$cell has a port $port that the bench does not drive"
        }
        lappend nets [expr {$port eq "vss" ? 0 : $port}]
    }
    # 1 TOhm from every node to ground lets the operating point converge at fast, where gmin and
    # source stepping both failed at code 14; it is under 1e-5 of any node's admittance at 25 MHz.
    set lines [list ".include [dict get $prepared header]" ".include [dict get $prepared cells]" \
        ".option rshunt=1e12" "" \
        "* SUPPLY, BIAS AND PHASES" \
        "* rst stays low as during integration; the inductors hold the reset bias." \
        "Vdd vdd 0 {vdd}" "Ibias vdd ibias 10u" "Vrst rst 0 0" "Vrst_b rst_b 0 {vdd}" "" \
        "* GAIN CODE" ".param code=0" "Ven nc_en 0 {code > 0 ? vdd : 0}"]
    for {set k 1} {$k <= 15} {incr k} {
        lappend lines "Vth$k th$k 0 {code >= $k ? 0 : vdd}"
    }
    lappend lines "" "* CORE" "Xcore [join $nets " "] $cell" "Cpd in 0 {cpd}" "Catt nc 0 10f"
    return [join $lines \n]
}

# Runs ngspice on DECK in the run folder; its output must name no error.
proc small_signal::simulate {prepared deck} {
    set folder [dict get $prepared folder]
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    set log [file join $folder ngspice.out]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck >& $log < /dev/null}]
    cd $here
    if {$failed} {
        fail "ngspice failed; see $log"
    }
    set output [read_text $log "ngspice output"]
    # A singular matrix on the first Newton attempt is only a warning when gmin stepping then
    # converges, which the schematic needs at some codes; a failed analysis says error or aborted.
    foreach line [split $output \n] {
        if {[regexp -nocase {error|too small|not found|cannot|could not|no such|aborted|failed} $line]} {
            fail "ngspice reported '[printable [string trim $line]]'; see $log"
        }
    }
    return $output
}

# COMMAND LINE

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    proc fail {message} {
        puts stderr "small_signal: $message"
        exit 1
    }
    set options {}
    set libraries {}
    set files {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        switch -- $word {
            -split {
                lappend options -split 1
            }
            -cell - -inductance {
                if {$index + 1 >= [llength $argv]} {
                    fail "$word needs a value"
                }
                lappend options $word [lindex $argv [incr index]]
            }
            -library {
                if {$index + 1 >= [llength $argv]} {
                    fail "-library needs a file"
                }
                set path [lindex $argv [incr index]]
                lappend libraries [read_text $path "library"]
            }
            default {
                if {[string index $word 0] eq "-"} {
                    fail "unknown option $word"
                }
                lappend files $word
            }
        }
    }
    if {[llength $files] != 2} {
        fail "usage: tclsh benches/small_signal.tcl ?-cell NAME? ?-inductance H? ?-split? ?-library FILE ...? INPUT OUTPUT"
    }
    lassign $files input output
    set result [small_signal::substitute [read_text $input "netlist"] {*}$options -library $libraries -where $input]
    write_text $output [dict get $result text]
    foreach inductor [dict get $result inductors] {
        lassign $inductor name drain source devices
        puts "small_signal: $name $drain $source across [join $devices {, }]"
    }
    foreach name [dict get $result split] {
        puts "small_signal: $name moved to nc_c1"
    }
}
