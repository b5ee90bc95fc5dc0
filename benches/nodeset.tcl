#!/usr/bin/env tclsh
# Nodesets from the power-up: runs a circuit's power-up bench on a netlist at each corner and
# a code until every node holds, and writes the end state as a .nodeset file under build/op/,
# which the op-based benches include to start Newton from it.

namespace eval nodeset {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # circuit -> its power-up bench; each circuit is a top level that benches share
    variable circuits {filter powerup ota powerup_ota}
    # a node holds when it stays within hold_v of its last value over the last window_s
    variable hold_v 1e-4
    variable window_s 0.05
    # or, where one does not, when Newton from the end state finds an op within near_v of it at
    # every node: then the op is the nodeset. At ss 0 C the start-up's kick chain and diode
    # string, off, carry currents under abstol and drift 0.1 to 0.16 mV over 50 ms at any
    # length of power-up (0.4 to 6.4 s), at reltol 1e-5 too; Newton leaves them near its start
    variable near_v 1e-3
    # each circuit's op bench, which starts from a nodeset file (-nodeset) and lists its op
    variable op_bench {filter op ota ota}
    # the power-up's lengths, tried in turn until every node holds
    variable horizons {0.4 0.8 1.6}
    variable jobs 2
}

# A netlist's name for its nodesets: its top subcircuit (the one no other instantiates) and a
# CRC of its subcircuits in name order, without comments, case or the names after .ends, so
# that signoff's copy of a schematic, which orders and heads the subcircuits its own way, gets
# the name of the schematic it copied. A capacitor's value moves no node at DC, so it is left
# out: a capacitor (C...) and an instance of the kit's MIM capacitors keep their nodes only.
proc nodeset::tag {netlist} {
    if {![file readable $netlist]} { error "nodeset: can't read the netlist $netlist" }
    set f [open $netlist]; set text [::read $f]; close $f
    set blocks [dict create]
    set outside {}
    set cur ""
    set used {}
    foreach line [split $text \n] {
        set line [string tolower [string trim $line]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set line [join [regexp -all -inline {\S+} $line] " "]
        if {[regexp {^\.subckt (\S+)} $line -> name]} { set cur $name; dict set blocks $cur $line; continue }
        if {[regexp {^\.ends\M} $line]} {
            if {$cur eq ""} { error "nodeset: $netlist has an .ends outside a subcircuit" }
            dict append blocks $cur "\n.ends"
            set cur ""
            continue
        }
        if {[string index $line 0] eq "x"} {
            set ws [split $line " "]
            foreach w [lrange $ws 1 end] { if {[string first = $w] < 0} { set model $w } }
            lappend used $model
            if {$model in {cap_cmim cap_rfcmim}} { set line [join [lmap w $ws { expr {[string first = $w] < 0 ? $w : [continue]} }] " "] }
        } elseif {[string index $line 0] eq "c"} {
            set line [join [lrange [split $line " "] 0 2] " "]
        }
        if {$cur eq ""} { lappend outside $line } else { dict append blocks $cur "\n$line" }
    }
    if {$cur ne ""} { error "nodeset: $netlist ends inside subcircuit $cur" }
    set tops [lsort [lmap n [dict keys $blocks] { expr {$n in $used ? [continue] : $n} }]]
    if {![llength $tops]} { error "nodeset: $netlist defines no subcircuit that is not used by another" }
    set norm [join $outside \n]
    foreach n [lsort [dict keys $blocks]] { append norm \n [dict get $blocks $n] }
    return [format "%s-%08x" [join $tops +] [zlib crc32 $norm]]
}

# A condition off the corner's own params, as -set NAME=VALUE pairs: "" for none, else a part
# of the files' names ("-vcm0.5-vctrl0.5").
proc nodeset::cond {sets} {
    set out ""
    foreach kv $sets {
        if {![regexp {^([a-z][a-z0-9_]*)=([-+0-9.eE]+)$} $kv -> k v] || ![string is double -strict $v]} {
            error "nodeset: a condition is NAME=NUMBER, not '$kv'"
        }
        append out -$k$v
    }
    return $out
}

proc nodeset::path {circuit netlist corner code {sets {}}} {
    variable root
    return [file join $root build op "$circuit-[nodeset::tag $netlist]-$corner[nodeset::cond $sets]-c$code.nodeset"]
}

# The corner's code in the calibration table (corner,code,fc_hz, a header line, comments '#').
proc nodeset::cal_code {file corner} {
    if {![file readable $file]} { error "no calibration table $file (make build writes it: benches/calibrate.tcl)" }
    set f [open $file]; set text [::read $f]; close $f
    set found ""
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#" || $line eq "corner,code,fc_hz"} continue
        set w [split $line ,]
        if {[llength $w] != 3 || ![string is integer -strict [lindex $w 1]] || [lindex $w 1] < 0 || [lindex $w 1] > 15 ||
            ![string is double -strict [lindex $w 2]]} {
            error "the calibration table $file line $n is not corner,code,fc_hz: $line"
        }
        if {[lindex $w 0] eq $corner} {
            if {$found ne ""} { error "the calibration table $file names $corner twice" }
            set found [lindex $w 1]
        }
    }
    if {$found eq ""} { error "the calibration table $file has no code for corner $corner" }
    return $found
}

# A nodeset file: a dict node -> volts. Errors name the file and the line.
proc nodeset::read {file} {
    if {![file readable $file]} { error "nodeset: no nodeset file $file" }
    set f [open $file]; set text [::read $f]; close $f
    set lines [split [string trimright $text \n] \n]
    if {![string match "* generated by benches/nodeset.tcl*" [lindex $lines 0]]} {
        error "nodeset: $file does not start with its generator's line"
    }
    set nodes [dict create]
    set n 0
    foreach line $lines {
        incr n
        if {$n == 1 || [string trim $line] eq ""} continue
        if {![regexp {^\.nodeset v\(([^()\s]+)\)=(\S+)$} $line -> node v] || ![string is double -strict $v]} {
            error "nodeset: $file line $n is not '.nodeset v(NODE)=VOLTS': $line"
        }
        if {[dict exists $nodes $node]} { error "nodeset: $file names $node twice" }
        dict set nodes $node $v
    }
    if {![dict size $nodes]} { error "nodeset: $file holds no node" }
    return $nodes
}

proc nodeset::write {file nodes first} {
    file mkdir [file dirname $file]
    set f [open $file.tmp w]
    puts $f "* generated by benches/nodeset.tcl $first"
    dict for {k v} $nodes { puts $f [format ".nodeset v(%s)=%.9g" $k $v] }
    close $f
    file rename -force $file.tmp $file
}

# ngspice's wrdata with wr_vecnames and wr_singlescale: a list {names rows}, names without the
# scale columns, the scale (time, or another) first in each row; nan and inf are no numbers.
proc nodeset::wrdata {file {scale time}} {
    if {![file readable $file]} { error "nodeset: no data file $file" }
    set f [open $file]; set text [::read $f]; close $f
    set lines [split [string trim $text] \n]
    set head [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $head 0] ne $scale} { error "nodeset: $file does not start with a $scale column" }
    set keep {}
    set names {}
    for {set i 1} {$i < [llength $head]} {incr i} {
        if {[lindex $head $i] eq $scale} continue
        lappend keep $i; lappend names [lindex $head $i]
    }
    set rows {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != [llength $head]} { error "nodeset: $file line $n has [llength $w] columns, not [llength $head]" }
        foreach x $w {
            if {![string is double -strict $x] || [regexp -nocase {nan|inf} $x]} { error "nodeset: $file line $n holds '$x', not a number" }
        }
        set row [list [lindex $w 0]]
        foreach i $keep { lappend row [lindex $w $i] }
        lappend rows $row
    }
    if {![llength $rows]} { error "nodeset: $file holds no row" }
    return [list $names $rows]
}

# The node that moves most over rows from time t0 on, against its value in the last row:
# {node volts}. Only node voltages count (names without '#').
proc nodeset::worst_move {names rows t0} {
    set last [lindex $rows end]
    set worst ""; set wv -1.0
    set seen 0
    foreach row $rows {
        if {[lindex $row 0] < $t0} continue
        incr seen
        set i 0
        foreach name $names {
            incr i
            if {[string first # $name] >= 0} continue
            set d [expr {abs([lindex $row $i] - [lindex $last $i])}]
            if {$d > $wv} { set wv $d; set worst $name }
        }
    }
    if {$seen < 2} { error "nodeset: fewer than two points from [format %g $t0] s on" }
    return [list $worst $wv]
}

# Newton's check of a power-up's end state: from the op bench's run {status figures output} in
# dir, {op far node}: the op's node voltages (those of the state), the largest distance from
# the state and its node; or {"" reason ""} when the run found no op.
proc nodeset::newton {run dir state} {
    lassign $run st figs text
    if {$st} { return [list "" "Newton from it found no op: [string trim [lindex [split [string trim $text] \n] end]]" ""] }
    if {[catch {nodeset::op_nodes [file join $dir op.nodes]} all]} { return [list "" "Newton's op can't be read: $all" ""] }
    set op [dict create]
    set far -1.0; set node ""
    dict for {k v} $state {
        if {![dict exists $all $k]} { return [list "" "Newton's op lists no node $k" ""] }
        set o [dict get $all $k]
        dict set op $k $o
        set d [expr {abs($o - $v)}]
        if {$d > $far} { set far $d; set node $k }
    }
    return [list $op $far $node]
}

# The node voltages of the last row, as a dict.
proc nodeset::last_state {names rows} {
    set last [lindex $rows end]
    set d [dict create]
    set i 0
    foreach name $names {
        incr i
        if {[string first # $name] >= 0} continue
        dict set d $name [lindex $last $i]
    }
    return $d
}

# ngspice's 'print all' of an op written to a file: a dict of its vectors, node voltages and
# branch currents (NAME#branch).
proc nodeset::op_nodes {file} {
    if {![file readable $file]} { error "nodeset: no op listing $file" }
    set f [open $file]; set text [::read $f]; close $f
    set d [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\S+) = (\S+)$} $line -> name v] || ![string is double -strict $v]} {
            error "nodeset: $file line $n is not 'NODE = VALUE': $line"
        }
        dict set d $name $v
    }
    if {![dict size $d]} { error "nodeset: $file lists no node" }
    return $d
}

# The nodes a nodeset misses and the ones it names that the circuit lacks: {missing extra},
# each sorted. Branch currents and a device's inner nodes (names with '#') are no nodes here.
proc nodeset::compare {nodeset circuit} {
    set missing {}; set extra {}
    foreach k [dict keys $circuit] {
        if {[string first # $k] < 0 && ![dict exists $nodeset $k]} { lappend missing $k }
    }
    foreach k [dict keys $nodeset] { if {![dict exists $circuit $k]} { lappend extra $k } }
    return [list [lsort $missing] [lsort $extra]]
}

# One line on what a comparison found, or "" when the lists agree.
proc nodeset::mismatch {missing extra} {
    set m {}
    if {[llength $missing]} { lappend m "misses [llength $missing] node(s) of the circuit ([join [lrange $missing 0 4] {, }])" }
    if {[llength $extra]} { lappend m "names [llength $extra] node(s) the circuit lacks ([join [lrange $extra 0 4] {, }])" }
    return [join $m "; "]
}

# The start of Newton at a code from the op of a neighbouring code (ngspice's listing of it):
# every node as there, but the code's levels (b0..b3) and their inverses in the DAC (bn_K) at
# the code's logic levels, and the nodes of each bit that switches (its unit's drain ubK and its
# inverter's stack inK_*) as those of a bit that already stands where it goes, when there is
# one. From code 7's op, Newton does not find code 6 when bn_0 starts on the wrong rail, and
# finds it in 16 iterations when it starts on the right one (tt); from code 3's op it finds
# code 2 only with the switched bit's own nodes moved too.
proc nodeset::compose {listing code vdd} {
    set op [nodeset::op_nodes $listing]
    set out [dict create]
    dict for {k v} $op { if {[string first # $k] < 0} { dict set out $k $v } }
    return [nodeset::compose_nodes $out $code $vdd $listing]
}

# The same from a dict node -> volts (a nodeset file's, say); what names its source in errors.
proc nodeset::compose_nodes {out code vdd what} {
    if {![string is integer -strict $code] || $code < 0 || $code > 15} { error "nodeset: code '$code' is not 0 to 15" }
    if {![string is double -strict $vdd] || $vdd <= 0} { error "nodeset: vdd '$vdd' is not a positive number" }
    foreach b {0 1 2 3} {
        if {![dict exists $out b$b]} { error "nodeset: $what names no node b$b" }
        set was($b) [expr {[dict get $out b$b] > $vdd / 2}]
        set now($b) [expr {($code >> $b) & 1}]
    }
    # the bit-owned nodes: NAME -> {bit prefix suffix} for ...bn_K, ...ubK, ...inK_rest
    set owned [dict create]
    foreach k [dict keys $out] {
        if {[regexp {^(.*(?:^|\.))(bn_|ub|in)([0-3])((?:_\S*)?)$} $k -> pre kind bit rest] && ($kind ne "in" || $rest ne "")} {
            dict set owned $k [list $bit $pre$kind $rest]
        }
    }
    foreach b {0 1 2 3} {
        if {![dict exists $out [lindex [lsearch -inline -glob [dict keys $owned] *bn_$b] 0]]} { error "nodeset: $what names no node bn_$b" }
    }
    set new $out
    dict for {k o} $owned {
        lassign $o bit head rest
        if {$was($bit) == $now($bit)} continue
        # a bit that already stands where this one goes lends its node
        set from ""
        foreach j {0 1 2 3} {
            if {$j != $bit && $was($j) == $now($bit) && [dict exists $out $head$j$rest]} { set from $head$j$rest; break }
        }
        if {$from ne ""} { dict set new $k [dict get $out $from] }
    }
    foreach b {0 1 2 3} {
        dict set new b$b [expr {$now($b) ? $vdd : 0}]
        foreach k [dict keys $owned] {
            if {[string match *bn_$b $k]} { dict set new $k [expr {$now($b) ? 0 : $vdd}] }
        }
    }
    return $new
}

# The corners whose power-up of a circuit signoff/pending lists as not holding, a row each
# `brief:nodeset:CIRCUIT:CORNER reason`.
proc nodeset::listed {circuit {file ""}} {
    variable root
    if {$file eq ""} { set file [file join $root signoff pending] }
    if {![file readable $file]} { error "nodeset: can't read $file" }
    set f [open $file]; set text [::read $f]; close $f
    set out {}
    foreach line [split $text \n] {
        if {[regexp "^brief:nodeset:$circuit:(\\S+)\\s+\\S" $line -> c]} { lappend out $c }
    }
    return $out
}

# The {corner code} pairs of corners and codes, a code "cal" being the corner's in cal/codes.csv.
proc nodeset::items {corners codes} {
    variable root
    set out {}
    foreach c $corners {
        foreach code $codes {
            if {$code eq "cal"} { set code [nodeset::cal_code [file join $root cal codes.csv] $c] }
            lappend out [list $c $code]
        }
    }
    return $out
}

# Power-ups at the corners: a list of {corner code status text} for the log, the nodeset files
# written. A code "cal" is the corner's in cal/codes.csv; sets, a condition off the corner's
# params (-set NAME=VALUE), goes to every run and into the files' names. A corner listed as not
# holding runs its first length only: PENDING when it does not hold there, a failure when it
# holds, until its row goes.
proc nodeset::generate {circuit netlist corners codes {sets {}}} {
    variable circuits; variable horizons; variable window_s; variable hold_v; variable near_v
    variable op_bench; variable root
    if {![dict exists $circuits $circuit]} { error "nodeset: no circuit '$circuit' (known: [join [dict keys $circuits] {, }])" }
    set bench [dict get $circuits $circuit]
    set tag [nodeset::tag $netlist]
    set listed [nodeset::listed $circuit]
    set todo [nodeset::items $corners $codes]
    set cond [nodeset::cond $sets]
    set setargs [concat {*}[lmap kv $sets { list -set $kv }]]
    set out {}
    set keep $prove::workdir
    set prove::workdir [file join $root build op run]
    foreach horizon $horizons {
        if {![llength $todo]} break
        set jobs {}
        foreach item $todo {
            lassign $item c code
            lappend jobs [prove::job $circuit-$tag-$c$cond-c$code $bench $c $netlist -code $code \
                -set tstop=$horizon -set tstart=[expr {$horizon - $window_s}] {*}$setargs]
        }
        set res [prove::runall $jobs]
        # the states whose window moves: Newton's op from each, all at once
        set checks {}
        set states [dict create]
        foreach item $todo {
            lassign $item c code
            set jt $circuit-$tag-$c$cond-c$code
            if {$c in $listed || [lindex [dict get $res $jt] 0]} continue
            if {[catch {nodeset::wrdata [file join $prove::workdir $jt state.dat]} data]} continue
            lassign $data names rows
            if {[lindex [nodeset::worst_move $names $rows [expr {$horizon - $window_s}]] 1] <= $hold_v} continue
            set state [nodeset::last_state $names $rows]
            dict set states $jt $state
            set sf [file join $prove::workdir $jt state.nodeset]
            nodeset::write $sf $state "the power-up's end state, for Newton's check"
            lappend checks [prove::job newton-$jt [dict get $op_bench $circuit] $c $netlist -code $code -nodeset $sf {*}$setargs]
        }
        set nres [expr {[llength $checks] ? [prove::runall $checks] : {}}]
        set next {}
        foreach item $todo {
            lassign $item c code
            set jt $circuit-$tag-$c$cond-c$code
            lassign [dict get $res $jt] st figs text
            set dir [file join $prove::workdir $jt]
            if {$st} {
                lappend out [list $c $code FAIL "the power-up to [expr {$horizon * 1e3}] ms failed: [string trim [lindex [split [string trim $text] \n] end]]"]
                continue
            }
            if {[catch {nodeset::wrdata [file join $dir state.dat]} data]} {
                lappend out [list $c $code FAIL $data]
                continue
            }
            lassign $data names rows
            lassign [nodeset::worst_move $names $rows [expr {$horizon - $window_s}]] node dv
            set moving [format "at %g ms %s still moves %.3g mV in the last %g ms" [expr {$horizon * 1e3}] $node [expr {$dv * 1e3}] [expr {$window_s * 1e3}]]
            if {$c in $listed} {
                if {$dv > $hold_v} {
                    lappend out [list $c $code PENDING "$moving (signoff/pending: brief:nodeset:$circuit:$c)"]
                } else {
                    lappend out [list $c $code FAIL "holds at [expr {$horizon * 1e3}] ms, but signoff/pending lists brief:nodeset:$circuit:$c: remove the row"]
                }
                continue
            }
            set file [nodeset::path $circuit $netlist $c $code $sets]
            set rel "[string map [list $root/ ""] [file normalize $netlist]][expr {[llength $sets] ? " ([join $sets {, }])" : ""}]"
            if {$dv > $hold_v} {
                lassign [nodeset::newton [dict get $nres newton-$jt] [file join $prove::workdir newton-$jt] [dict get $states $jt]] op far node
                if {$op eq ""} {
                    lappend next $item
                    lappend out [list $c $code MOVING "$moving; $far"]
                    continue
                }
                if {$far > $near_v} {
                    lappend next $item
                    lappend out [list $c $code MOVING [format "%s; Newton's op from it lies %.3g mV off at %s" $moving [expr {$far * 1e3}] $node]]
                    continue
                }
                nodeset::write $file $op \
                    "Newton's op from the power-up of circuit $circuit on $rel at $c, code $code, to [expr {$horizon * 1e3}] ms, within [format %.3g [expr {$far * 1e3}]] mV of its end state at every node; do not edit"
                lappend out [list $c $code HELD [format "%s: %d nodes, Newton's op from the end state (%s, the furthest node %s at %.3g mV)" \
                    [file tail $file] [dict size $op] $moving $node [expr {$far * 1e3}]]]
                continue
            }
            nodeset::write $file [nodeset::last_state $names $rows] \
                "from the power-up of circuit $circuit on $rel at $c, code $code, to [expr {$horizon * 1e3}] ms; do not edit"
            set points ?; set secs ?
            catch {
                set f [open [file join $dir $bench.out]]; set log [::read $f]; close $f
                regexp -line {^Transient timepoints = (\d+)} $log -> points
                regexp -line {^Total elapsed time \(seconds\) = (\S+)} $log -> secs
            }
            lappend out [list $c $code HELD [format "%s: %d nodes, the most moving %s by %.3g mV in the last %g ms of %g ms; %s points, %s s" \
                [file tail $file] [dict size [nodeset::last_state $names $rows]] $node [expr {$dv * 1e3}] [expr {$window_s * 1e3}] \
                [expr {$horizon * 1e3}] $points $secs]]
        }
        set todo $next
    }
    set prove::workdir $keep
    return $out
}

# The nodesets of a circuit at corners and a code, made where missing: a dict corner -> file,
# or an error naming the corners without one.
proc nodeset::ensure {circuit netlist corners code} {
    set files [dict create]
    set todo {}
    foreach c $corners {
        set f [nodeset::path $circuit $netlist $c $code]
        dict set files $c $f
        if {![file exists $f]} { lappend todo $c }
    }
    if {[llength $todo]} {
        set out [nodeset::generate $circuit $netlist $todo $code]
        foreach l $out { puts [format "NODESET %-18s c%-2s %-7s %s" {*}$l] }
        set bad [lmap c $todo { expr {[file exists [dict get $files $c]] || $c in [nodeset::listed $circuit] ? [continue] : $c} }]
        if {[llength $bad]} { error "nodeset: no nodeset of circuit $circuit at [join $bad {, }], code $code" }
    }
    return $files
}

proc nodeset::main {argv} {
    variable jobs; variable root
    set circuit filter
    set netlist [file join $root cells biquad.spice]
    set corners all
    set code 7
    set compose ""; set out ""; set vdd 1.2; set sets {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        set v [lindex $argv [incr i]]
        switch -- $a {
            -circuit { set circuit $v }
            -netlist { set netlist $v }
            -corners { set corners $v }
            -code {
                foreach k [split $v ,] {
                    if {$k ne "cal" && (![string is integer -strict $k] || $k < 0 || $k > 15)} {
                        puts stderr "nodeset: -code takes codes 0 to 15 or cal (the corner's in cal/codes.csv), comma-separated"; exit 1
                    }
                }
                set code $v
            }
            -set {
                if {[catch {nodeset::cond [list $v]}]} { puts stderr "nodeset: -set takes NAME=NUMBER, not '$v'"; exit 1 }
                lappend sets $v
            }
            -compose { set compose $v }
            -out { set out $v }
            -vdd { set vdd $v }
            -jobs {
                if {![string is integer -strict $v] || $v < 1} { puts stderr "nodeset: -jobs takes a count"; exit 1 }
                set jobs $v
            }
            default { puts stderr "usage: tclsh benches/nodeset.tcl ?-circuit C? ?-netlist FILE? ?-corners all|A,B? ?-code N,N..|cal? ?-set NAME=VALUE ...? ?-jobs N? | -compose LISTING -code N -vdd V -out FILE"; exit 1 }
        }
    }
    if {$compose ne ""} {
        if {[string first , $code] >= 0 || $code eq "cal"} { puts stderr "nodeset: -compose takes one code 0 to 15"; exit 1 }
        if {$out eq ""} { puts stderr "nodeset: -compose writes to -out FILE"; exit 1 }
        if {[catch {nodeset::compose $compose $code $vdd} d]} { puts stderr $d; exit 1 }
        nodeset::write $out $d "from the op listing [file tail $compose] with the levels of code $code (vdd $vdd V); do not edit"
        exit 0
    }
    set prove::jobs $jobs
    if {$corners eq "all"} { set corners [corner::names] } else { set corners [split $corners ,] }
    foreach c $corners {
        if {[catch {corner::get $c} msg]} { puts stderr $msg; exit 1 }
    }
    if {[catch {nodeset::items $corners [split $code ,]} items]} { puts stderr $items; exit 1 }
    if {[catch {nodeset::generate $circuit $netlist $corners [split $code ,] $sets} out]} { puts stderr $out; exit 1 }
    set bad 0
    foreach l $out {
        puts [format "NODESET %-18s c%-2s %-7s %s" {*}$l]
    }
    foreach item $items {
        lassign $item c k
        set final [lindex [lmap l $out { expr {[lindex $l 0] eq $c && [lindex $l 1] == $k ? $l : [continue]} }] end]
        if {[lindex $final 2] ni {HELD PENDING}} { incr bad; puts "NODESET $c c$k: no nodeset written" }
    }
    exit [expr {$bad ? 1 : 0}]
}

# the power-ups run as the proof's jobs do, each in its own folder
if {[info procs ::prove::runall] eq ""} { source [file join $nodeset::root benches prove.tcl] }

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    nodeset::main $argv
}
