proc firn::broken_tcl {args} {
    firn::rect m1 0 0 1 1
    error "drawing stopped half way"
}
