# SPICE numbers and parameter expressions, shared by the KLayout LVS converter (layout/klvs.tcl)
# and the switch substitution of the small-signal benches (benches/small_signal.tcl). Needs
# printable from script.tcl.

namespace eval spice {
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    variable text ""
    variable tokens {}
    variable next 0
}

# NUMBERS
# A SPICE number, sign and scale suffix allowed and letters after the suffix ignored as SPICE
# does (10uF is 10u), as a double; an empty string for anything else.
proc spice::number {word} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?[a-z]*$} \
            $word -> mantissa suffix]} {
        return ""
    }
    # scan, because expr takes a leading zero for octal
    scan $mantissa %g value
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return [expr {double($value)}]
}

# EXPRESSIONS
# A {} value is read by a parser of its own rather than by expr, so only numbers, parameter
# names, + - * / and parentheses get through, and a division by zero is refused where expr
# would give Inf. params maps lower-case names to numbers. Errors, never exits.

proc spice::evaluate {braced params} {
    variable text $braced
    variable tokens {}
    variable next 0
    set rest [string range $braced 1 end-1]
    while {[set rest [string trimleft $rest]] ne ""} {
        if {[regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?(?:meg|[tgkmunpf])?)(?![[:alnum:]_.])(.*)$} \
                $rest -> word rest]} {
            lappend tokens [list number [number $word] $word]
        } elseif {[regexp {^([[:alpha:]_][[:alnum:]_]*)(.*)$} $rest -> word rest]} {
            set key [string tolower $word]
            if {![dict exists $params $key]} {
                error "unknown parameter '[printable $word]' in [printable $text]"
            }
            lappend tokens [list number [dict get $params $key] $word]
        } elseif {[regexp {^([-+*/()])(.*)$} $rest -> word rest]} {
            lappend tokens [list operator $word $word]
        } else {
            garbled "cannot read '[printable $rest]'"
        }
    }
    set value [sum]
    if {$next < [llength $tokens]} {
        garbled "'[lindex $tokens $next 2]' after a complete expression"
    }
    if {![string is double -strict $value] || [string match -nocase *inf* $value]
            || [string match -nocase *nan* $value]} {
        garbled "the result is not a finite number"
    }
    return $value
}

proc spice::garbled {reason} {
    variable text
    error "cannot evaluate [printable $text]: $reason"
}

proc spice::take {} {
    variable tokens
    variable next
    set token [lindex $tokens $next]
    incr next
    return $token
}

proc spice::ahead {operators} {
    variable tokens
    variable next
    lassign [lindex $tokens $next] kind word
    return [expr {$kind eq "operator" && $word in $operators}]
}

proc spice::sum {} {
    set value [product]
    while {[ahead {+ -}]} {
        set operator [lindex [take] 1]
        set right [product]
        set value [expr {$operator eq "+" ? $value + $right : $value - $right}]
    }
    return $value
}

proc spice::product {} {
    variable text
    set value [factor]
    while {[ahead {* /}]} {
        set operator [lindex [take] 1]
        set right [factor]
        if {$operator eq "*"} {
            set value [expr {$value * $right}]
        } elseif {$right == 0} {
            error "division by zero in [printable $text]"
        } else {
            set value [expr {$value / $right}]
        }
    }
    return $value
}

proc spice::factor {} {
    lassign [take] kind word
    if {$kind eq "number"} {
        return $word
    }
    if {$kind eq ""} {
        garbled "an operand is missing at the end"
    }
    if {$word eq "("} {
        set value [sum]
        if {[lindex [take] 1] ne ")"} {
            garbled "a ')' is missing"
        }
        return $value
    }
    if {$word eq "-"} {
        return [expr {-[factor]}]
    }
    if {$word eq "+"} {
        return [factor]
    }
    garbled "an operand is missing before '$word'"
}
