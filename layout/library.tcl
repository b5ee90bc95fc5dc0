# The layout library: every procedure file, in the order they need each other. Sourced by
# layout/build.tcl and by the tests' Magic scripts.
set _lib [file dirname [file normalize [info script]]]
foreach f {rules.tcl leaf.tcl row.tcl tile_pair.tcl tile_mirror.tcl tile_stack.tcl guard_ring.tcl chargepump.tcl caparray.tcl resistor.tcl varactor.tcl} {
    source [file join $_lib $f]
}
unset _lib
