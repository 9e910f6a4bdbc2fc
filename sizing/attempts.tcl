# ATTEMPTS
# name, base commit (- for the working tree), patch from the base's own sizing/attempts/,
# and the fit run in the copy (segments.py code 1 and code 15 targets, attenuator.py code 1
# target, or none)
set attempts {
    a1 e50b2d0 a1.patch {segments 50 136}
    a2 e50b2d0 a2.patch {segments 50 136}
    a3 e50b2d0 {} {segments 20 136}
    a4 e50b2d0 a4.patch {}
    a5 - a5.patch {attenuator 23}
    a6 - a6.patch {attenuator 23}
    a7 - {} {attenuator 23}
    a8 - a8.patch {attenuator 23}
}
set corners {typical slow fast}
set codes {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

proc fail {reason} {
    puts stderr "attempts: $reason"
    exit 1
}

proc run_in {folder args} {
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$args 2>@1} output]
    cd $here
    if {$status} {
        fail "[lindex $args 0] failed in $folder:\n$output"
    }
    return $output
}

proc is_number {word} {
    return [expr {[string is double -strict $word] && $word == $word && abs($word) < 1e300}]
}

# FIGURES OF ONE RUN
# A figure that a run does not give is returned as "no figure (reason)", never as a number.

proc bench_line {output bench corner} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp "^$bench (${corner}(?: \[^:\]*)?): (.*)\$" $line -> point text]} {
            if {$found ne ""} {
                error "signoff printed $bench at $corner twice"
            }
            set found [list $point $text]
        }
    }
    if {$found eq ""} {
        error "signoff printed no $bench line at $corner"
    }
    return $found
}

proc bench_figure {output bench corner name} {
    if {[catch {bench_line $output $bench $corner} found]} {
        return "no figure ($found)"
    }
    set text [lindex $found 1]
    foreach word [split $text ,] {
        if {[regexp {^\s*(\w+)=(\S+)$} $word -> key value] && $key eq $name} {
            if {![is_number $value]} {
                return "no figure ($name=$value)"
            }
            return $value
        }
    }
    return "no figure ($text)"
}

proc run_folder {output bench corner} {
    if {![regexp -line {; runs in (\S+)$} $output -> spec]} {
        error "signoff named no run folder"
    }
    set point [lindex [bench_line $output $bench $corner] 0]
    return [file join $spec $bench [regsub -all {[^\w.+-]} $point _]]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# settle_db of each code from the settle post script's own lines, in code order, with
# "none" for a code that has no line.
proc settle_by_code {output corner} {
    global codes
    set path [file join [run_folder $output settle $corner] post.log]
    if {![file isfile $path]} {
        error "no $path"
    }
    set found {}
    foreach line [split [read_text $path] \n] {
        if {![string match "settle: code *" $line]} {
            continue
        }
        if {![regexp {^settle: code (\d+) full .*, (\S+) dB$} $line -> code value]
                || $code ni $codes || ![is_number $value]} {
            error "cannot read '$line' in $path"
        }
        if {[dict exists $found $code]} {
            error "code $code twice in $path"
        }
        dict set found $code $value
    }
    set values {}
    foreach code $codes {
        lappend values [expr {[dict exists $found $code] ? [dict get $found $code] : "none"}]
    }
    return $values
}

# Least and largest rise of |C_M| from one code to the next, from the cm bench's table.
proc cm_steps {output corner} {
    global codes
    set path [file join [run_folder $output cm $corner] cm_codes.txt]
    if {![file isfile $path]} {
        error "no $path"
    }
    set c_m {}
    foreach line [split [read_text $path] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set code [lindex $fields 0]
        if {[llength $fields] != 9 || ![string is digit -strict $code] || [scan $code %d] > 15} {
            error "cannot read '$line' in $path"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "cannot read '$line' in $path"
            }
        }
        set code [scan $code %d]
        if {[dict exists $c_m $code]} {
            error "code $code twice in $path"
        }
        dict set c_m $code [expr {abs([lindex $fields 3])}]
    }
    foreach code $codes {
        if {![dict exists $c_m $code]} {
            error "no code $code in $path"
        }
    }
    set least {}
    set largest {}
    foreach code [lrange $codes 0 end-1] {
        set step [expr {[dict get $c_m [expr {$code + 1}]] - [dict get $c_m $code]}]
        if {$least eq "" || $step < [lindex $least 0]} {
            set least [list $step $code]
        }
        if {$largest eq "" || $step > [lindex $largest 0]} {
            set largest [list $step $code]
        }
    }
    return [list $least $largest]
}

proc report {name corner output} {
    set prefix "attempt $name $corner"
    if {[catch {settle_by_code $output $corner} values]} {
        puts "$prefix settle_db by code: no figure ($values)"
    } else {
        puts "$prefix settle_db by code: [join $values { }]"
    }
    set least [bench_figure $output settle $corner settle_db]
    set code [bench_figure $output settle $corner settle_code]
    if {[is_number $least]} {
        puts "$prefix settle_db least: $least at code $code"
    } else {
        puts "$prefix settle_db least: $least"
    }
    foreach {bench name} {cint c_int_eff_ff cint supply_ua loop loop_gain_max cm c_m_lowest_ff
            cm c_m_highest_ff} {
        puts "$prefix $name: [bench_figure $output $bench $corner $name]"
    }
    if {[catch {cm_steps $output $corner} steps]} {
        puts "$prefix |C_M| step: no figure ($steps)"
    } else {
        lassign $steps least largest
        puts [format "%s |C_M| step: least %.4g fF (code %d to %d), largest %.4g fF (code %d to %d)" $prefix \
            [lindex $least 0] [lindex $least 1] [expr {[lindex $least 1] + 1}] \
            [lindex $largest 0] [lindex $largest 1] [expr {[lindex $largest 1] + 1}]]
    }
}

# SAVED RUN
if {[lindex $argv 0] eq "--read"} {
    if {[llength $argv] != 4} {
        fail "--read takes NAME CORNER FILE"
    }
    lassign $argv - name corner path
    if {[catch {read_text $path} output]} {
        fail "cannot read $path"
    }
    report $name $corner $output
    exit 0
}

set wanted $argv
foreach name $wanted {
    if {$name ni [lmap {name base patch fit} $attempts {set name}]} {
        fail "there is no attempt $name (usage: tclsh sizing/attempts.tcl \[NAME ...\], or --read NAME CORNER FILE)"
    }
}
set root [pwd]
if {![file isfile $root/signoff/firn.toml]} {
    fail "run from the project's root"
}
set python $root/build/venv/bin/python
if {![file executable $python]} {
    fail "no $python (make build/venv/installed)"
}

# COPIES
# Every copy is made and patched, and a gain code fitted by attenuator.py is read once,
# before any bench runs, so a patch that no longer applies stops the script at once.
foreach {name base patch fit} $attempts {
    if {[llength $wanted] && $name ni $wanted} {
        continue
    }
    set copy $root/build/attempts/$name
    file delete -force $copy
    file mkdir $copy
    if {$base eq "-"} {
        foreach item [glob -directory $root -tails *] {
            if {$item ni {build}} {
                file copy $root/$item $copy/$item
            }
        }
    } else {
        if {[catch {exec git -C $root archive --format=tar $base | tar -x -C $copy} output]} {
            fail "cannot take the tree of $base:\n$output"
        }
    }
    file mkdir $copy/build
    if {$patch ne ""} {
        run_in $copy patch -p1 --forward --batch --fuzz=0 -i sizing/attempts/$patch
    }
    if {[lindex $fit 0] eq "attenuator"} {
        run_in $copy $python -c {import sys; sys.path.insert(0, "sizing"); import attenuator; attenuator.read_units(open("schematic/fe_core.spice").read())}
    }
}

# RUNS
foreach {name base patch fit} $attempts {
    if {[llength $wanted] && $name ni $wanted} {
        continue
    }
    set copy $root/build/attempts/$name
    switch [lindex $fit 0] {
        segments {
            set sizing [run_in $copy $python sizing/segments.py {*}[lrange $fit 1 end] --apply --cores 2]
            puts "attempt $name: [lindex [split [string trim $sizing] \n] end-15]"
        }
        attenuator {
            set sizing [run_in $copy $python sizing/attenuator.py [lindex $fit 1] --apply --cores 2]
            foreach line [split $sizing \n] {
                if {[string match "attenuator: final *" $line]} {
                    puts "attempt $name: $line"
                }
            }
        }
    }

    # A bench that gives no figure at a corner is part of the attempt's record, so signoff's
    # exit status is not treated as the script's failure here.
    foreach corner $corners {
        cd $copy
        catch {exec signoff sim signoff/firn.toml cint settle cm loop --schematic --corner $corner -j 2 \
            --out build/signoff/$corner 2>@1} output
        set channel [open build/signoff/$corner.txt w]
        puts -nonewline $channel $output
        close $channel
        report $name $corner $output
        cd $root
    }
}
