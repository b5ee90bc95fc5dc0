# The stand-in for signoff's lvs on the guard ring (signoff refuses a cell with no device):
# Magic's flat extraction of build/gds/guard_ring.gds against cells/guard_ring.spice, by
# checks/empty_lvs.tcl; and that check's planted cases.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root checks empty_lvs.tcl]

set cases [file join $::root tests cases empty_lvs]

proc extract {gds cell dir} {
    set out [magic_run checks/extract_flat.tcl \
        [dict create EXTRACT_GDS $gds EXTRACT_CELL $cell EXTRACT_DIR $dir]]
    if {![llength [tagged $out EXTRACTED]]} { return -code error "extraction: $out" }
    return [file join $dir ${cell}_flat.ext]
}

proc build_case {script cell} {
    set gds [file join $::testdir cases [file rootname [file tail $script]].gds]
    set out [magic_run tests/build_case.tcl \
        [dict create CASE_SCRIPT $script CASE_CELL $cell CASE_GDS $gds]]
    if {![llength [tagged $out CASE]] || [llength [tagged $out "CASE ERROR"]]} {
        return -code error "case: [string range $out end-400 end]"
    }
    return $gds
}

test lvs-guard_ring "the guard ring's extraction matches its schematic" -body {
    set ext [extract [file join $::root build gds guard_ring.gds] guard_ring \
        [file join $::testdir guard_ring]]
    empty_lvs::check guard_ring $ext [file join $::root cells guard_ring.spice]
} -result ""

test lvs-cmdline "the command line prints PASS and the count, exit 0" -body {
    set ext [file join $::testdir guard_ring guard_ring_flat.ext]
    exec tclsh [file join $::root checks empty_lvs.tcl] guard_ring $ext [file join $::root cells guard_ring.spice]
} -result "PASS guard_ring\n1 passed, 0 failed"

test lvs-two-pieces "a ring cut in two is still one net, joined through the substrate" -body {
    # Both pieces are ptap on the substrate, so the extraction has one net; that the ring
    # is one closed loop is the layout check's to find, not this one's.
    set gds [build_case [file join $cases ring_two_pieces.tcl] guard_ring]
    set ext [extract $gds guard_ring [file join $::testdir two_pieces]]
    empty_lvs::check guard_ring $ext [file join $::root cells guard_ring.spice]
} -result ""

test lvs-stray-metal "a stray unlabelled metal piece is found" -body {
    set gds [build_case [file join $cases ring_stray_metal.tcl] guard_ring]
    set ext [extract $gds guard_ring [file join $::testdir stray_metal]]
    empty_lvs::check guard_ring $ext [file join $::root cells guard_ring.spice]
} -match glob -result "an unlabelled piece of conductor*"

test lvs-device-in-layout "a device inside the ring is found" -body {
    set gds [build_case [file join $cases ring_with_device.tcl] guard_ring]
    set ext [extract $gds guard_ring [file join $::testdir with_device]]
    empty_lvs::check guard_ring $ext [file join $::root cells guard_ring.spice]
} -match glob -result "the layout holds * devices"

test lvs-device-in-schematic "a device in the schematic is found" -body {
    empty_lvs::check guard_ring [file join $::testdir guard_ring guard_ring_flat.ext] \
        [file join $cases schematic_with_device.spice]
} -result "the schematic holds 1 devices"

test lvs-port-name "a port of another name is a mismatch" -body {
    empty_lvs::check guard_ring [file join $::testdir guard_ring guard_ring_flat.ext] \
        [file join $cases schematic_wrong_port.spice]
} -result "the layout's nets are {VSS}, the schematic's ports {VDD}"

test lvs-garbled "an unknown line of the extraction fails" -body {
    empty_lvs::check guard_ring [file join $cases garbled.ext] [file join $::root cells guard_ring.spice]
} -match glob -result "line 4: unknown .ext line*"

test lvs-not-ext "a file that is no extraction fails" -body {
    empty_lvs::check guard_ring [file join $cases not_ext.ext] [file join $::root cells guard_ring.spice]
} -match glob -result "line 1: unknown .ext line*"

test lvs-missing "a missing extraction fails" -body {
    empty_lvs::check guard_ring [file join $::testdir nothing.ext] [file join $::root cells guard_ring.spice]
} -match glob -result "couldn't open*"

test lvs-no-subckt "a schematic without the cell's subcircuit fails" -body {
    empty_lvs::check guard_ring [file join $::testdir guard_ring guard_ring_flat.ext] \
        [file join $::root cells pair_id_n.spice]
} -result "no .subckt guard_ring"

test lvs-cmdline-fail "the command line exits 1 on a mismatch" -body {
    catch {exec tclsh [file join $::root checks empty_lvs.tcl] guard_ring \
        [file join $::testdir guard_ring guard_ring_flat.ext] [file join $cases schematic_wrong_port.spice]} out opts
    set code [dict get $opts -errorcode]
    list [lindex $code 0] [lindex $code 2] [lindex [split $out \n] 1]
} -result "CHILDSTATUS 1 {0 passed, 1 failed}"

cleanupTests
