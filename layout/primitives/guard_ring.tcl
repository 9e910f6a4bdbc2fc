proc firn::guard_ring_defaults {} {
    return [list \
        [list x 0.0 -1e6 real] \
        [list y 0.0 -1e6 real] \
        [list width 10.0 1.0 real] \
        [list height 10.0 1.0 real] \
        [list space 0.6 0.4 real] \
        [list isolation 1 0 int]]
}

# Ring of width w whose outer edge is the box x1 y1 x2 y2.
proc firn::ring {layer x1 y1 x2 y2 w} {
    firn::rect $layer $x1 $y1 $x2 [expr {$y1 + $w}]
    firn::rect $layer $x1 [expr {$y2 - $w}] $x2 $y2
    firn::rect $layer $x1 $y1 [expr {$x1 + $w}] $y2
    firn::rect $layer [expr {$x2 - $w}] $y1 $x2 $y2
}

# Tap ring centred in a metal 1 ring of width 0.5. Contacts stop short of the
# corners, where Magic would cut overlapping contact tiles too close.
proc firn::tap_ring {tap x1 y1 x2 y2} {
    if {$tap eq "psd"} {
        set contact psc
    } else {
        set contact nsc
    }
    firn::ring m1 $x1 $y1 $x2 $y2 0.5
    firn::ring $tap [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}] 0.3
    set c1 [expr {$x1 + 0.17}]
    set c2 [expr {$x2 - 0.17}]
    set d1 [expr {$y1 + 0.17}]
    set d2 [expr {$y2 - 0.17}]
    firn::rect $contact [expr {$c1 + 0.4}] $d1 [expr {$c2 - 0.4}] [expr {$d1 + 0.16}]
    firn::rect $contact [expr {$c1 + 0.4}] [expr {$d2 - 0.16}] [expr {$c2 - 0.4}] $d2
    firn::rect $contact $c1 [expr {$d1 + 0.4}] [expr {$c1 + 0.16}] [expr {$d2 - 0.4}]
    firn::rect $contact [expr {$c2 - 0.16}] [expr {$d1 + 0.4}] $c2 [expr {$d2 - 0.4}]
}

# A p+ substrate ring (vss) around the box and, with isolation 1, an n-well
# ring (vdd) around that.
proc firn::guard_ring {args} {
    set p [firn::params guard_ring [firn::guard_ring_defaults] $args]
    dict with p {}

    set px1 [expr {$x - 0.5}]
    set py1 [expr {$y - 0.5}]
    set px2 [expr {$x + $width + 0.5}]
    set py2 [expr {$y + $height + 0.5}]
    firn::tap_ring psd $px1 $py1 $px2 $py2
    firn::pin vss m1 [expr {$px1 + 0.5}] $py1 [expr {$px2 - 0.5}] [expr {$py1 + 0.5}]
    if {!$isolation} {
        return
    }

    # The n+ tap sits 0.25 inside the well edge on both sides.
    set wx1 [expr {$px1 - $space - 1.0}]
    set wy1 [expr {$py1 - $space - 1.0}]
    set wx2 [expr {$px2 + $space + 1.0}]
    set wy2 [expr {$py2 + $space + 1.0}]
    firn::ring nwell $wx1 $wy1 $wx2 $wy2 1.0
    firn::tap_ring nsd [expr {$wx1 + 0.25}] [expr {$wy1 + 0.25}] [expr {$wx2 - 0.25}] [expr {$wy2 - 0.25}]
    firn::pin vdd m1 [expr {$wx1 + 0.75}] [expr {$wy1 + 0.25}] [expr {$wx2 - 0.75}] [expr {$wy1 + 0.75}]
}
