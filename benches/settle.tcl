proc fail {message} {
    puts stderr "settle: $message"
    exit 1
}

source [file join [file dirname [info script]] samples.tcl]

set samples [read_samples settle 2 {dark step} {window}]
foreach kind {charge_ns window_ns} {
    if {![dict exists $samples $kind]} {
        fail "run.log has no 'settle: $kind' line"
    }
}
set charged_ns [dict get $samples charge_ns]
lassign [dict get $samples times_ns] first_ns second_ns
if {!($charged_ns < $first_ns && $first_ns < $second_ns)} {
    fail "the charge at $charged_ns ns and the samples at [dict get $samples times_ns] ns are not in order"
}

# WINDOW GRID
# The grid must start at the first sample and reach the second to within one grid step.
lassign [dict get $samples window_ns] start_ns grid_ns count
if {$count != int($count) || $count < 2 || $grid_ns <= 0} {
    fail "the window of [figure $count] points [figure $grid_ns] ns apart is not a grid"
}
set count [expr {int($count)}]
set end_ns [expr {$start_ns + ($count - 1) * $grid_ns}]
if {abs($start_ns - $first_ns) >= $grid_ns || abs($end_ns - $second_ns) >= $grid_ns} {
    fail "the window from [figure $start_ns] to [figure $end_ns] ns does not span the samples at\
        [figure $first_ns] and [figure $second_ns] ns"
}

# PER CODE
# The full step is the lit-minus-dark difference at the second sample. The worst part still
# missing anywhere in the window passes through CDS. A missing part with the sign of the full
# step is a lag, and one against it an overshoot.
set least {}
foreach code $gain_codes {
    set full [lindex [dict get $samples codes $code step] 1]
    if {$full == 0} {
        fail "code $code: the charge leaves no step at nc by the second sample"
    }
    set window [dict get $samples window $code]
    if {[llength $window] != $count} {
        fail "code $code: the window holds [llength $window] points where $count are expected"
    }

    set worst 0.0
    set worst_ns $start_ns
    set point 0
    foreach step $window {
        set missing [expr {$full - $step}]
        if {abs($missing) > abs($worst)} {
            set worst $missing
            set worst_ns [expr {$start_ns + $point * $grid_ns}]
        }
        incr point
    }
    if {$worst == 0} {
        fail "code $code: nothing is missing in the window to the printed digits, so there is no rejection to give"
    }

    set kind [expr {($worst > 0) == ($full > 0) ? "lag" : "overshoot"}]
    set settle_db [expr {20 * log10(abs($full / $worst))}]
    puts "settle: code $code full [figure $full] V, worst missing [figure $worst] V ($kind) at\
        [figure $worst_ns] ns, [figure $settle_db] dB"
    if {$least eq "" || $settle_db < $least} {
        set least $settle_db
        set least_code $code
    }
}

puts "settle_db = [figure $least]"
puts "settle_code = $least_code"
