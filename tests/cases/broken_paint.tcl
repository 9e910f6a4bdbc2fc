# Paints a layer the kit does not have. Magic reports it on stderr without
# raising a Tcl error, so only the Makefile's stderr scan can catch it.
proc firn::broken_paint {args} {
    box values 0um 0um 1um 1um
    paint nolayer
    box values 0um 0um 1um 1um
    paint m1
}
