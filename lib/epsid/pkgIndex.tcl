foreach {name file} {
    epsid::util      util.tcl
    epsid::kit       kit.tcl
    epsid::filekind  filekind.tcl
    epsid::trip      trip.tcl
    epsid::timing    timing.tcl
    epsid::netlist   netlist.tcl
    epsid::structure structure.tcl
    epsid::deck      deck.tcl
    epsid::cache     cache.tcl
    epsid::runner    runner.tcl
    epsid::reference reference.tcl
    epsid::vth       vth.tcl
    epsid::tables    tables.tcl
    epsid::logic     logic.tcl
    epsid::discovery discovery.tcl
    epsid::interp    interp.tcl
    epsid::history   history.tcl
    epsid::nldm      nldm.tcl
    epsid::liberty   liberty.tcl
    epsid::libread   libread.tcl
    epsid::arcset    arcset.tcl
    epsid::charlib   charlib.tcl
    epsid::pending   pending.tcl
    epsid::constraint constraint.tcl
    epsid::flow      flow.tcl
    epsid::command   command.tcl
} {
    package ifneeded $name 0.1 [list source [file join $dir $file]]
}
