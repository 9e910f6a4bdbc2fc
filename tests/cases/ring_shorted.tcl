proc firn::ring_shorted {args} {
    firn::guard_ring
    firn::rect m1 4.8 -1.6 5.2 -0.2
}
