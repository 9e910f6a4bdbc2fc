# Text helpers of the tclsh checks. Each script defines its own fail first.

proc printable {text} {
    regsub -all {[^ -~]} $text ? text
    if {[string length $text] > 60} {
        set text "[string range $text 0 56]..."
    }
    return $text
}

proc read_text {path what} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        fail "cannot read $what $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A number that ngspice or a bench printed, as a double; anything else, or a figure past
# 1e300, fails naming where it stands.
proc output_number {word where} {
    # scan, because expr takes a leading zero for octal
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]
            || [scan $word %g value] != 1 || abs($value) > 1e300} {
        fail "$where: '[printable $word]' is not a number"
    }
    return $value
}
