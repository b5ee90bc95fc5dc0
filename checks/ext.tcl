# ext.tcl: a reader of Magic's extraction format (.ext), for the project's own checks
# (empty_lvs.tcl, layout_check.tcl). Plain Tcl: it runs in tclsh and inside Magic.
#
#   ext::read TEXT
#
# returns a dict:
#   nets     the names of the node and substrate lines, in file order;
#   devices  one dict a device or fet line: model, x y (the device's reference point, the
#            lower-left corner of one of its gate tiles, in the file's units), gate (its gate
#            net), terms (the nets of its other terminals: source and drain) and params (its
#            NAME=VALUE parameters, such as l and w in the file's units);
#   unit     the size of the file's unit of length in um, from its scale line (whose third
#            number is in centimicrons), or "" where it has none.
# It raises an error that names the line for a line it does not know or can't take apart,
# and for a text that is not an extraction.

namespace eval ext {
    # keywords of lines that describe no device and no net
    variable other {timestamp version tech style resistclasses parameters
        cap merge equiv killnode port use subcap attr resist distant}
}

# A device line after its keyword, type and model:
#   device KIND MODEL X1 Y1 X2 Y2 PARAM=VALUE... SUBSTRATE GATE LEN ATTRS [TERM LEN ATTRS]...
#   fet TYPE X1 Y1 X2 Y2 AREA PERIM SUBSTRATE GATE LEN ATTRS [TERM LEN ATTRS]...
# Returns the device's dict, or an error message in the form {error MESSAGE}.
proc ext::device {words} {
    set key [lindex $words 0]
    set params [dict create]
    if {$key eq "device"} {
        set model [lindex $words 2]
        set rest [lrange $words 3 end]
        set coords [lrange $rest 0 3]
        set rest [lrange $rest 4 end]
        while {[llength $rest] && [string first = [lindex $rest 0]] > 0} {
            set eq [string first = [lindex $rest 0]]
            dict set params [string range [lindex $rest 0] 0 $eq-1] \
                [string range [lindex $rest 0] $eq+1 end]
            set rest [lrange $rest 1 end]
        }
    } else {
        set model [lindex $words 1]
        set coords [lrange $words 2 5]
        set rest [lrange $words 8 end]
    }
    if {[llength $coords] != 4} { return [list error "a $key line too short"] }
    foreach c $coords {
        if {![string is integer -strict $c]} { return [list error "a $key line with a coordinate '$c'"] }
    }
    # substrate, then triples: gate first, then the other terminals
    set triples [lrange $rest 1 end]
    if {[llength $rest] < 7 || [llength $triples] % 3} {
        return [list error "a $key line whose terminals are not NAME LENGTH ATTRIBUTES"]
    }
    set nets {}
    foreach {name len attrs} $triples {
        if {![string is integer -strict $len]} {
            return [list error "a $key line with a terminal length '$len'"]
        }
        lappend nets $name
    }
    return [dict create model $model x [lindex $coords 0] y [lindex $coords 1] \
        gate [lindex $nets 0] terms [lrange $nets 1 end] params $params]
}

proc ext::read {text} {
    variable other
    set nets {}; set devices {}; set n 0; set unit ""
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq ""} continue
        set key [lindex [regexp -inline {^\S+} $line] 0]
        switch -- $key {
            node - substrate {
                if {![regexp {^\S+\s+"([^"]*)"} $line -> name]} {
                    return -code error "line $n: a $key line without a quoted name"
                }
                lappend nets $name
            }
            device - fet {
                if {[catch {set words [list {*}$line]}]} {
                    return -code error "line $n: a $key line that can't be split into words"
                }
                set d [ext::device $words]
                if {[lindex $d 0] eq "error"} { return -code error "line $n: [lindex $d 1]" }
                lappend devices $d
            }
            scale {
                set l [lindex [regexp -inline {^scale\s+\S+\s+\S+\s+(\S+)$} $line] 1]
                if {![string is double -strict $l] || $l <= 0} {
                    return -code error "line $n: a scale line without a length scale"
                }
                set unit [expr {$l * 0.01}]
            }
            default {
                if {$key ni $other} {
                    return -code error "line $n: unknown .ext line '[string range $line 0 40]'"
                }
            }
        }
    }
    if {$n < 2 || ![regexp -line {^tech } $text]} {
        return -code error "not a Magic .ext file"
    }
    return [dict create nets $nets devices $devices unit $unit]
}
