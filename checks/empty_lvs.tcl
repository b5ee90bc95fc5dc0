# empty_lvs.tcl: layout against schematic for a cell that holds no device, such as the
# guard ring alone, which signoff's lvs can't compare (it refuses a schematic with no
# device). The layout side is Magic's flat extraction (.ext) of the cell, the schematic side
# its SPICE subcircuit. The cell passes when
#   - neither side holds a device;
#   - every piece of conductor of the layout is a labelled net (no unlabelled node), and
#   - the layout's nets are the schematic's ports, by name.
#   tclsh checks/empty_lvs.tcl CELL EXTFILE SPICEFILE
# Prints `PASS cell` or `FAIL cell: reason`, then `N passed, N failed`; exits 1 on a fail,
# on a file it can't read, and on a line of the .ext it does not know.

namespace eval empty_lvs {}
source [file join [file dirname [file normalize [info script]]] ext.tcl]

# Nets and device count of a flat .ext text: dict nets (names) devices (count).
proc empty_lvs::read_ext {text} {
    set e [ext::read $text]
    return [dict create nets [dict get $e nets] devices [llength [dict get $e devices]]]
}

# Ports and device count of subcircuit cell in a SPICE text: dict ports devices.
proc empty_lvs::read_spice {text cell} {
    regsub -all {\n\+} $text { } text
    set inside 0; set ports {}; set devices 0; set found 0
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w] || [string match {\**} [lindex $w 0]]} continue
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} {
            if {[lindex $w 1] eq $cell} {
                set inside 1; set found 1
                foreach p [lrange $w 2 end] {
                    if {[string first = $p] >= 0} break
                    lappend ports $p
                }
            }
            continue
        }
        if {$k in {.ends .end}} { set inside 0; continue }
        if {$inside && [string index $k 0] ne "."} { incr devices }
    }
    if {!$found} { return -code error "no .subckt $cell" }
    return [dict create ports $ports devices $devices]
}

# "" when the two agree, else the reason.
proc empty_lvs::compare {ext sch} {
    if {[dict get $ext devices]} {
        return "the layout holds [dict get $ext devices] devices"
    }
    if {[dict get $sch devices]} {
        return "the schematic holds [dict get $sch devices] devices"
    }
    set nets [lsort -unique [dict get $ext nets]]
    foreach net $nets {
        if {[string match *#* $net]} { return "an unlabelled piece of conductor ($net)" }
    }
    set ports [lsort -unique [dict get $sch ports]]
    if {$nets ne $ports} {
        return "the layout's nets are {$nets}, the schematic's ports {$ports}"
    }
    return ""
}

proc empty_lvs::slurp {file} {
    set f [open $file]; set t [read $f]; close $f
    return $t
}

proc empty_lvs::check {cell extfile spicefile} {
    if {[catch {
        set ext [empty_lvs::read_ext [empty_lvs::slurp $extfile]]
        set sch [empty_lvs::read_spice [empty_lvs::slurp $spicefile] $cell]
    } msg]} {
        return $msg
    }
    return [empty_lvs::compare $ext $sch]
}

if {[info exists argv0] && [file tail $argv0] eq "empty_lvs.tcl"} {
    if {[llength $argv] != 3} {
        puts "usage: tclsh checks/empty_lvs.tcl CELL EXTFILE SPICEFILE"
        exit 1
    }
    lassign $argv cell extfile spicefile
    set why [empty_lvs::check $cell $extfile $spicefile]
    if {$why eq ""} {
        puts "PASS $cell"; puts "1 passed, 0 failed"; exit 0
    }
    puts "FAIL $cell: $why"; puts "0 passed, 1 failed"; exit 1
}
