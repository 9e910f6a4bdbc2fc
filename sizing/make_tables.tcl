#!/usr/bin/env tclsh
# Usage: tclsh sizing/make_tables.tcl OUTDIR RUNDIR [CORNER ...]
# Sweeps the kit's devices with ngspice and writes one CSV per corner.

set kit ihp-sg13g2
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set models $pdk_root/$kit/libs.tech/ngspice/models
set osdi $pdk_root/$kit/libs.tech/ngspice/osdi

# CORNERS
# name process vdd vpa temp passives; the crossings pair the passives with
# the transistor corner as the locked corners do.
set corners {
    typical    tt 1.20 1.50  27 typ
    slow       ss 1.08 1.35  85 wcs
    fast       ff 1.32 1.65 -40 bcs
    slow_cold  ss 1.08 1.35 -40 wcs
    fast_hot   ff 1.08 1.35  85 bcs
}
set lengths {diode {0.13 0.25 0.35 0.5} sat {0.13 0.25 0.35 0.5} lin {0.13}}
set start 0.2
set step 0.05
set mos_fields {ids gm gds vth cgg cgd cgdol cgsol cjd sid sfl}

proc fail {message} {
    puts stderr "make_tables: $message"
    exit 1
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs one deck in its own folder with one thread and returns the rows of
# the wrdata file it writes, header first.
proc run_deck {rundir name deck} {
    global osdi
    file mkdir $rundir/$name
    write_file $rundir/$name/.spiceinit \
        "set ngbehavior=hsa\nset num_threads=1\nosdi '$osdi/psp103.osdi'\nosdi '$osdi/r3_cmc.osdi'\n"
    write_file $rundir/$name/deck.sp $deck
    set here [pwd]
    cd $rundir/$name
    set status [catch {exec ngspice -b deck.sp >& ngspice.out} message opts]
    cd $here
    if {$status && [lindex [dict get $opts -errorcode] 0] ne "NONE"} {
        fail "ngspice failed on $name: $message (see $rundir/$name/ngspice.out)"
    }
    set out [open $rundir/$name/ngspice.out]
    set log [read $out]
    close $out
    if {[regexp -line {^(Error|.*error:|.*could not find).*$} $log line]} {
        fail "ngspice reported '$line' on $name"
    }
    if {![file exists $rundir/$name/data.txt]} {
        fail "ngspice wrote no data for $name"
    }
    set channel [open $rundir/$name/data.txt]
    set rows {}
    foreach line [split [string trim [read $channel]] \n] {
        lappend rows [regexp -all -inline {\S+} $line]
    }
    close $channel
    return $rows
}

proc header {process temp passives} {
    global models
    return [join [list \
        "* table sweep" \
        ".lib $models/cornerMOSlv.lib mos_$process" \
        ".lib $models/cornerHBT.lib hbt_$passives" \
        ".lib $models/cornerRES.lib res_$passives" \
        ".lib $models/cornerCAP.lib cap_$passives" \
        ".temp $temp" ""] \n]
}

# MOS
# Two 1 um fingers per instance, one instance per length on shared gate and
# drain sources; every op parameter but vth is halved to give a per-um value.
# The kit's model gives a single finger about a fifth more gate-drain overlap
# per um than the multi-finger devices that the layouts draw. The diode sweep (drain on gate)
# is the operating point of an inverter or a mirror, sat holds the drain at
# half the supply, and lin at 10 mV gives the switch conductance.
proc mos_rows {rundir corner process vdd temp passives device} {
    global lengths start step mos_fields
    set sign [expr {$device eq "pmos" ? -1 : 1}]
    set rows {}
    foreach mode {diode sat lin} {
        set deck [header $process $temp $passives]
        append deck "vg g 0 0\n"
        set drain d
        if {$mode eq "diode"} {
            set drain g
        } elseif {$mode eq "sat"} {
            append deck "vd d 0 [expr {$sign * $vdd / 2.0}]\n"
        } else {
            append deck "vd d 0 [expr {$sign * 0.01}]\n"
        }
        set vectors {}
        set index 0
        foreach l [dict get $lengths $mode] {
            incr index
            append deck "X$index $drain g 0 0 sg13_lv_$device w=2u l=${l}u ng=2\n"
            foreach field $mos_fields {
                lappend vectors "@n.x$index.nsg13_lv_$device\[$field\]"
            }
        }
        append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
        append deck "save [join $vectors]\n"
        append deck "dc vg [expr {$sign * $start}] [expr {$sign * ($vdd + 0.001)}] [expr {$sign * $step}]\n"
        append deck "wrdata data.txt [join $vectors]\n.endc\n.end\n"
        set data [run_deck $rundir ${corner}_${device}_$mode $deck]

        set names [lindex $data 0]
        set expected [expr {1 + [llength $vectors]}]
        foreach values [lrange $data 1 end] {
            if {[llength $values] != $expected} {
                fail "$corner $device $mode: a data row has [llength $values] columns, not $expected"
            }
            set vgs [expr {abs([lindex $values 0])}]
            set vds [expr {$mode eq "diode" ? $vgs : ($mode eq "sat" ? $vdd / 2.0 : 0.01)}]
            set index 0
            foreach l [dict get $lengths $mode] {
                set row [list $device $l $mode [format %.3f $vgs] [format %.3f $vds]]
                foreach field $mos_fields {
                    incr index
                    set value [lindex $values $index]
                    if {![string is double -strict $value]} {
                        fail "$corner $device $mode: '$value' in column $field is not a number"
                    }
                    if {$field ne "vth"} {
                        set value [expr {abs($value) / 2.0}]
                    }
                    lappend row [format %.4g $value]
                }
                lappend rows $row
            }
        }
    }
    return $rows
}

# NPN
# One npn13G2 (Nx 1) at V_CE 0.8 V, with the base swept.
proc npn_rows {rundir corner process temp passives} {
    set deck [header $process $temp $passives]
    append deck "vb b 0 0.7\nvc c 0 0.8\nXQ c b 0 0 npn13G2 Nx=1\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
    append deck "dc vb 0.5 1.0 0.01\nlet ic = -i(vc)\nlet ib = -i(vb)\nlet gm = deriv(ic)\n"
    append deck "wrdata data.txt ic ib gm\n.endc\n.end\n"
    set rows {}
    foreach values [lrange [run_deck $rundir ${corner}_npn $deck] 1 end] {
        if {[llength $values] != 4} {
            fail "$corner npn: a data row has [llength $values] columns, not 4"
        }
        lassign $values vbe ic ib gm
        lappend rows [list [format %.3f $vbe] [format %.4g $ic] [format %.4g $ib] [format %.4g $gm]]
    }
    return $rows
}

# PASSIVES
# A 1 um by 10 um rppd bar at 1 V and a 10 um by 10 um cap_cmim at 1 MHz.
proc passive_rows {rundir corner process temp passives} {
    set deck [header $process $temp $passives]
    append deck "vr r 0 1\nXR r 0 0 rppd w=1u l=10u b=0\n"
    append deck "vc c 0 dc 0 ac 1\nXC c 0 cap_cmim w=10u l=10u\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
    append deck "op\nlet r_rppd = 1 / (-i(vr))\n"
    append deck "ac lin 1 1meg 1meg\nlet c_cmim = mag(i(vc)) / (2 * 3.14159265 * 1e6)\n"
    append deck "wrdata data.txt c_cmim op1.r_rppd\n.endc\n.end\n"
    set data [run_deck $rundir ${corner}_passive $deck]
    set values [lindex $data 1]
    if {[llength $values] != 3} {
        fail "$corner passives: expected 3 columns, got '$values'"
    }
    lassign $values frequency cap res
    return [list [list rppd_1x10 [format %.5g $res]] [list cmim_10x10 [format %.5g $cap]]]
}

# MAIN
if {$argc < 2} {
    fail "usage: tclsh sizing/make_tables.tcl OUTDIR RUNDIR \[CORNER ...\]"
}
lassign $argv outdir rundir
set wanted [lrange $argv 2 end]
if {![file isdirectory $models]} {
    fail "no ngspice models for kit $kit under $pdk_root"
}
if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on PATH"
}
file mkdir $outdir $rundir
set rundir [file normalize $rundir]

foreach {corner process vdd vpa temp passives} $corners {
    if {[llength $wanted] && $corner ni $wanted} {
        continue
    }
    set text "# generated by sizing/make_tables.tcl from ngspice runs on the $kit models; do not edit\n"
    append text "# kit=$kit corner=$corner process=$process vdd=$vdd vpa=$vpa temp=$temp passives=$passives\n"
    append text "table,device,l_um,mode,vgs,vds,[join $mos_fields ,]\n"
    foreach device {nmos pmos} {
        foreach row [mos_rows $rundir $corner $process $vdd $temp $passives $device] {
            append text "mos,[join $row ,]\n"
        }
    }
    append text "table,vbe,ic,ib,gm\n"
    foreach row [npn_rows $rundir $corner $process $temp $passives] {
        append text "npn,[join $row ,]\n"
    }
    append text "table,item,value\n"
    foreach row [passive_rows $rundir $corner $process $temp $passives] {
        append text "passive,[join $row ,]\n"
    }
    write_file $outdir/$corner.csv $text
    puts "make_tables: wrote $outdir/$corner.csv"
}
