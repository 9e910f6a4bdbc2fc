proc firn::ring_unlabelled {args} {
    firn::guard_ring
    box values -1.4um -1.9um 11.4um -1.3um
    erase labels
}
